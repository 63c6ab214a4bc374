bias block: unit currents, vcm, supply current and start-up
* ==============================================================================
* bias.sp   constant-gm bias block bench
* ==============================================================================

.include corner.spice
.include circuits/bias.spice

.csparam vdd_value = {vdd}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vunit    vdd_unit 0        {vdd}
Ven      en_src   0        dc {vdd}  pulse(0 {vdd} 20n 100p 100p 1 2)
Ren      en_src   en       100
Vmon     mon_src  0        {vdd}
Rmon     mon_src  mon_en   100

Xbias    vdd 0 en mon_en pbias nbias nbias_mon vcm  bias

* ------------------------------------------------------------------------------
* Unit devices into 0.6 V
* ------------------------------------------------------------------------------

Vload_n  load_n   0        0.6
Vload_p  load_p   0        0.6
Vload_m  load_m   0        0.6
XMunit_n load_n   nbias     0        0         sg13_lv_nmos  w=2u  l=0.5u  ng=1
XMunit_p load_p   pbias     vdd_unit vdd_unit  sg13_lv_pmos  w=6u  l=0.5u  ng=2
XMunit_m load_m   nbias_mon 0        0         sg13_lv_nmos  w=2u  l=0.5u  ng=1

.control
set num_threads=1

* on
op
let unit_n_ua    = -i(Vload_n) * 1e6
let unit_p_ua    = i(Vload_p) * 1e6
let unit_mon_ua  = -i(Vload_m) * 1e6
let supply_ua    = -i(Vdd) * 1e6
let nbias_v      = v(nbias)
let pbias_v      = v(pbias)
let vcm_v        = v(vcm)
let start_gate_v = v(xbias.start)
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "unit_mon_ua = $&unit_mon_ua"
echo "nbias_v = $&nbias_v"
echo "pbias_v = $&pbias_v"
echo "vcm_v = $&vcm_v"
echo "supply_ua = $&supply_ua"
echo "start_gate_v = $&start_gate_v"

* monitor tap off
alter Vmon dc = 0
op
let mon_off_v = v(nbias_mon)
echo "mon_off_v = $&mon_off_v"
alter Vmon dc = $&vdd_value

* everything off
alter Ven dc = 0
op
let off_supply_ua = -i(Vdd) * 1e6
let off_unit_n_ua = -(i(Vload_n) + i(Vload_m)) * 1e6
let off_unit_p_ua = i(Vload_p) * 1e6
echo "off_supply_ua = $&off_supply_ua"
echo "off_unit_n_ua = $&off_unit_n_ua"
echo "off_unit_p_ua = $&off_unit_p_ua"

* start-up from en rising at 20 ns
tran 50p 500n
let unit_n      = -i(Vload_n)
let start_final = 0
let start_90    = 0
meas tran start_final avg unit_n from=450n to=500n
let threshold = 0.9 * start_final
meas tran start_90 trig at=20n targ unit_n val=$&threshold rise=1
if start_final > 0 & start_90 > 0
  let start_ns       = start_90 * 1e9
  let start_final_ua = start_final * 1e6
  echo "start_ns = $&start_ns"
  echo "start_final_ua = $&start_final_ua"
end
.endc

.end
