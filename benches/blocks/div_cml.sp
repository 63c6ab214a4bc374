div_cml block: division, swing, current and tank loading at 2.3 to 2.9 GHz
* ==============================================================================
* div_cml.sp   CML divide-by-2 block bench
* ==============================================================================

.include corner.spice
.include circuits/bias.spice
.include circuits/div_cml.spice
.include circuits/cml2cmos.spice
.include circuits/div_tspc.spice

.param fin_mhz=2600

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vsense   vdd      vdd_div  0
Ven      en       0        {vdd}
Ven_div  en_div   0        {vdd}
Xbias    vdd 0 en en pbias nbias nbias_mon vcm  bias

* ------------------------------------------------------------------------------
* I and Q tanks, 160 Ohm per side, Q 90 degrees later
* ------------------------------------------------------------------------------

Vtank_ip src_ip   0        dc 0  sin(0  0.35 {fin_mhz*1e6} 0 0   0)  ac  0.5
Vtank_in src_in   0        dc 0  sin(0 -0.35 {fin_mhz*1e6} 0 0   0)  ac -0.5
Vtank_qp src_qp   0        dc 0  sin(0  0.35 {fin_mhz*1e6} 0 0 -90)  ac  0.5
Vtank_qn src_qn   0        dc 0  sin(0 -0.35 {fin_mhz*1e6} 0 0 -90)  ac -0.5
Rtank_ip src_ip   tank_ip  160
Rtank_in src_in   tank_in  160
Rtank_qp src_qp   tank_qp  160
Rtank_qn src_qn   tank_qn  160
Viin_ip  tank_ip  ip       0
Viin_qp  tank_qp  qp       0
Vdc_in   tank_in  in       0
Vdc_qn   tank_qn  qn       0

Xdut     vdd_div 0 ip in qp qn outp outn en_div nbias vcm  div_cml

* ------------------------------------------------------------------------------
* Converter and first TSPC stage as load
* ------------------------------------------------------------------------------

Xconv    vdd 0 outp outn clk nbias  cml2cmos
Xtspc    vdd 0 clk div4 div4b vdd  div_tspc

.control
set num_threads=1

* small-signal tank loading, I against Q
ac lin 1 2.6g 2.6g
let y_i           = i(Viin_ip) / v(ip)
let y_q           = i(Viin_qp) / v(qp)
let cin_i_ff      = imag(y_i) / (2 * pi * 2.6e9) * 1e15
let cin_q_ff      = imag(y_q) / (2 * pi * 2.6e9) * 1e15
let cin_match_pct = (cin_q_ff / cin_i_ff - 1) * 100
let rin_i_kohm    = 1 / real(y_i) / 1e3
let rin_q_kohm    = 1 / real(y_q) / 1e3
echo "cin_i_ff = $&cin_i_ff"
echo "cin_q_ff = $&cin_q_ff"
echo "cin_match_pct = $&cin_match_pct"
echo "rin_i_kohm = $&rin_i_kohm"
echo "rin_q_kohm = $&rin_q_kohm"

* large signal at the band edges and centre
foreach fin 2300 2600 2900
  alterparam fin_mhz = $fin
  reset
  tran 5p 20n 0 5p
  let out_diff = v(outp) - v(outn)
  let t_first  = 0
  let t_last   = 0
  let out_max  = 0
  let supply   = 0
  meas tran t_first trig at=0 targ out_diff val=0 rise=10
  meas tran t_last trig at=0 targ out_diff val=0 rise=22
  meas tran out_max max out_diff from=12n to=20n
  meas tran out_min min out_diff from=12n to=20n
  meas tran out_low min v(outp) from=12n to=20n
  meas tran supply avg i(Vsense) from=12n to=20n

  * fundamental of tank voltage and current over whole input cycles
  let omega = 2 * pi * $fin * 1e6
  let span  = floor(8n * $fin * 1e6) / ($fin * 1e6)
  let t_end = 12n + span
  let ip_vc = v(ip) * cos(omega * time)
  let ip_vs = v(ip) * sin(omega * time)
  let ip_ic = i(Viin_ip) * cos(omega * time)
  let ip_is = i(Viin_ip) * sin(omega * time)
  let qp_vc = v(qp) * cos(omega * time)
  let qp_vs = v(qp) * sin(omega * time)
  let qp_ic = i(Viin_qp) * cos(omega * time)
  let qp_is = i(Viin_qp) * sin(omega * time)
  meas tran a_vc integ ip_vc from=12n to=$&t_end
  meas tran a_vs integ ip_vs from=12n to=$&t_end
  meas tran a_ic integ ip_ic from=12n to=$&t_end
  meas tran a_is integ ip_is from=12n to=$&t_end
  meas tran b_vc integ qp_vc from=12n to=$&t_end
  meas tran b_vs integ qp_vs from=12n to=$&t_end
  meas tran b_ic integ qp_ic from=12n to=$&t_end
  meas tran b_is integ qp_is from=12n to=$&t_end

  if t_first > 0 & t_last > t_first & out_max > 0 & supply > 0
    let ratio           = $fin * 1e6 * (t_last - t_first) / 12
    let swing           = (out_max - out_min) / 2
    let supply_ma       = supply * 1e3
    let large_i_ff      = (a_ic * a_vs - a_is * a_vc) / (a_vc^2 + a_vs^2) / omega * 1e15
    let large_q_ff      = (b_ic * b_vs - b_is * b_vc) / (b_vc^2 + b_vs^2) / omega * 1e15
    let large_match_pct = (large_q_ff / large_i_ff - 1) * 100
    echo "ratio_$fin = $&ratio"
    echo "swing_pk_diff_$fin = $&swing"
    echo "out_low_$fin = $&out_low"
    echo "supply_ma_$fin = $&supply_ma"
    echo "cin_i_large_ff_$fin = $&large_i_ff"
    echo "cin_q_large_ff_$fin = $&large_q_ff"
    echo "cin_large_match_pct_$fin = $&large_match_pct"
  end
end

* disabled
alter Ven_div dc = 0
op
let off_supply_ua = i(Vsense) * 1e6
echo "off_supply_ua = $&off_supply_ua"
.endc

.end
