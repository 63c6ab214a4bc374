cml2cmos block: duty cycle, edges and current behind div_cml at 2.6 GHz
* ==============================================================================
* cml2cmos.sp   CML to CMOS converter block bench
* ==============================================================================

.include corner.spice
.include circuits/bias.spice
.include circuits/div_cml.spice
.include circuits/cml2cmos.spice
.include circuits/div_tspc.spice

.csparam vdd_value = {vdd}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vsense   vdd      vdd_conv 0
Ven      en       0        {vdd}
Xbias    vdd 0 en en pbias nbias nbias_mon vcm  bias

* ------------------------------------------------------------------------------
* Tanks and divider
* ------------------------------------------------------------------------------

Vtank_ip src_ip   0        sin(0  0.35 2.6g 0 0   0)
Vtank_in src_in   0        sin(0 -0.35 2.6g 0 0   0)
Vtank_qp src_qp   0        sin(0  0.35 2.6g 0 0 -90)
Vtank_qn src_qn   0        sin(0 -0.35 2.6g 0 0 -90)
Rtank_ip src_ip   ip       160
Rtank_in src_in   in       160
Rtank_qp src_qp   qp       160
Rtank_qn src_qn   qn       160

Xdiv     vdd 0 ip in qp qn d2p d2n en nbias vcm  div_cml

* ------------------------------------------------------------------------------
* Converter and first TSPC stage as load
* ------------------------------------------------------------------------------

Xdut     vdd_conv 0 d2p d2n clk nbias  cml2cmos
Xtspc    vdd 0 clk div4 div4b vdd  div_tspc

.control
set num_threads=1

tran 5p 20n 0 5p
let v_mid  = vdd_value / 2
let v_low  = vdd_value * 0.1
let v_high = vdd_value * 0.9
let t_rise    = 0
let t_next    = 0
let t_fall    = 0
let rise_time = 0
let fall_time = 0
let supply    = 0
meas tran t_rise trig at=0 targ v(clk) val=$&v_mid rise=12
meas tran t_next trig at=0 targ v(clk) val=$&v_mid rise=22
meas tran t_fall trig at=0 targ v(clk) val=$&v_mid fall=1 td=$&t_rise
let t_before_rise = t_rise - 150p
let t_before_fall = t_fall - 150p
meas tran rise_time trig v(clk) val=$&v_low rise=1 td=$&t_before_rise targ v(clk) val=$&v_high rise=1 td=$&t_before_rise
meas tran fall_time trig v(clk) val=$&v_high fall=1 td=$&t_before_fall targ v(clk) val=$&v_low fall=1 td=$&t_before_fall
meas tran clk_max max v(clk) from=10n to=20n
meas tran clk_min min v(clk) from=10n to=20n
meas tran supply avg i(Vsense) from=10n to=20n
if t_rise > 0 & t_next > t_rise & t_fall > t_rise & rise_time > 0 & fall_time > 0 & supply > 0
  let period    = (t_next - t_rise) / 10
  let fout_ghz  = 1 / period / 1e9
  let duty_pct  = (t_fall - t_rise) / period * 100
  let rise_ps   = rise_time * 1e12
  let fall_ps   = fall_time * 1e12
  let supply_ua = supply * 1e6
  echo "fout_ghz = $&fout_ghz"
  echo "duty_pct = $&duty_pct"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "clk_max = $&clk_max"
  echo "clk_min = $&clk_min"
  echo "supply_ua = $&supply_ua"
end

* chip disabled, bias off
alter Ven dc = 0
op
let off_supply_ua = i(Vsense) * 1e6
let off_clk_v     = v(clk)
echo "off_supply_ua = $&off_supply_ua"
echo "off_clk_v = $&off_clk_v"
.endc

.end
