charge pump currents, matching and ripple
* ==============================================================================
* cp.sp   charge pump currents, servo step and ripple
* ==============================================================================

.include corner.spice
.include stdcells.spice
.include circuits/cp.spice
.include circuits/pfd.spice
.include circuits/loop_filter.spice

.param tref = 12.3077n

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd    0  {vdd}
Vidle    vddi   0  {vdd}
Vhigh    high   0  {vdd}
Vcode0   code0  0  {vdd}
Vcode1   code1  0  0
Ven      en     0  {vdd}

* ------------------------------------------------------------------------------
* DC: UP held on, DN held on, and both off
* ------------------------------------------------------------------------------

Vout     vout   0  0.575
Vup      vout   outu  0
Vdn      vout   outd  0
Vidl     vout   outi  0
Xup    vdd  0  high 0    0    high  outu  high  code0 code1  cp
Xdn    vdd  0  0    high high 0     outd  high  code0 code1  cp
Xidle  vddi 0  0    high 0    high  outi  en    code0 code1  cp

* ------------------------------------------------------------------------------
* Servo step: DN held on while out steps up by 20 mV
* ------------------------------------------------------------------------------

Vstep  vstep  0  pulse(0.45 0.47 20n 1n 1n 1 2)
Xstep  vdd 0  0    high high 0     vstep high  code0 code1  cp

* ------------------------------------------------------------------------------
* Transient: detector at zero offset into the loop filter, code 01
* ------------------------------------------------------------------------------

Vclk   clksrc 0  pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
Rref   clksrc refs  50
Rdiv   clksrc divs  50
Xref1  refm  refs  vdd 0  sg13g2_inv_1
Xref2  ref   refm  vdd 0  sg13g2_inv_1
Xdiv1  divm  divs  vdd 0  sg13g2_inv_1
Xdiv2  div   divm  vdd 0  sg13g2_inv_1
Xpfd   vdd 0  ref div  up upb dn dnb  in_window  pfd
Xcp    vdd 0  up upb dn dnb  pump  high  high 0  cp
Vpump  pump   vtune  0
Xlf    vtune  0  loop_filter

* QVCO varactors on vtune
XCvar  vtune  0  cap_cmim  w=25.8u  l=25.8u

.ic v(vtune)=0.575 v(xlf.zero)=0.575

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* UP and DN currents over the vtune range, code 01
dc Vout 0.25 0.9 0.325
let iup = -i(Vup)
let idn = i(Vdn)
let mismatch = 200 * (iup - idn) / (iup + idn)
let iup_ua_025 = iup[0] * 1e6
let idn_ua_025 = idn[0] * 1e6
let mismatch_pct_025 = mismatch[0]
let iup_ua_0575 = iup[1] * 1e6
let idn_ua_0575 = idn[1] * 1e6
let mismatch_pct_0575 = mismatch[1]
let iup_ua_090 = iup[2] * 1e6
let idn_ua_090 = idn[2] * 1e6
let mismatch_pct_090 = mismatch[2]
echo "iup_ua_025 = $&iup_ua_025"
echo "idn_ua_025 = $&idn_ua_025"
echo "mismatch_pct_025 = $&mismatch_pct_025"
echo "iup_ua_0575 = $&iup_ua_0575"
echo "idn_ua_0575 = $&idn_ua_0575"
echo "mismatch_pct_0575 = $&mismatch_pct_0575"
echo "iup_ua_090 = $&iup_ua_090"
echo "idn_ua_090 = $&idn_ua_090"
echo "mismatch_pct_090 = $&mismatch_pct_090"

* supply current with both switches on the dummy, and less the pump current
op
let supply_ma = -i(Vidle) * 1e3
let bias_ma = supply_ma - (i(Vdn) - i(Vup)) / 2 * 1e3
echo "supply_ma = $&supply_ma"
echo "bias_ma = $&bias_ma"

* pump current at each icp code, mean of UP and DN at 0.575 V
foreach code 00 01 10 11
  if $code = 00
    alter Vcode0 dc = 0
    alter Vcode1 dc = 0
  end
  if $code = 01
    alter Vcode0 dc = $&v(high)
    alter Vcode1 dc = 0
  end
  if $code = 10
    alter Vcode0 dc = 0
    alter Vcode1 dc = $&v(high)
  end
  if $code = 11
    alter Vcode0 dc = $&v(high)
    alter Vcode1 dc = $&v(high)
  end
  op
  let icp_ua = (i(Vdn) - i(Vup)) / 2 * 1e6
  let code_mismatch = 100 * (-i(Vup) - i(Vdn)) / icp_ua * 1e6
  echo "icp_ua_$code = $&icp_ua"
  echo "mismatch_pct_code$code = $&code_mismatch"
end
alter Vcode0 dc = $&v(high)
alter Vcode1 dc = 0

* leakage into out with the pump disabled
alter Ven dc = 0
op
let off_na = i(Vidl) * 1e9
echo "off_na = $&off_na"
alter Ven dc = $&v(high)

* The replica node follows out through the servo, so its overshoot and the ringing
* left 280 ns after the step show the servo's damping.
tran 0.1n 400n 0 0.5n
meas tran xr_before  find  v(xstep.xr)  at=19n
meas tran xr_final   avg   v(xstep.xr)  from=300n to=400n
meas tran xr_peak    max   v(xstep.xr)  from=20n to=300n
meas tran xr_ring    pp    v(xstep.xr)  from=300n to=400n
let step_overshoot_pct = 100 * (xr_peak - xr_final) / (xr_final - xr_before)
let step_ring_mv = xr_ring * 1e3
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_ring_mv = $&step_ring_mv"

* ripple and net charge per reference cycle after 60 ns of settling, and the
* widths of the signals on the output switches (upb low, dn high)
tran 2p 90n 0 10p
meas tran q_cycle  integ i(Vpump)  from=75.846n to=88.154n
meas tran vt_pp    pp    v(vtune)  from=75.846n to=88.154n
meas tran vt_start find  v(vtune)  at=75.846n
meas tran vt_end   find  v(vtune)  at=88.154n
let vhalf = mean(v(high)) / 2
meas tran t_up     when  v(upb)=$&vhalf  fall=1  td=75.846n
meas tran t_upe    when  v(upb)=$&vhalf  rise=1  td=$&t_up
meas tran t_dn     when  v(dn)=$&vhalf  rise=1  td=75.846n
meas tran t_dne    when  v(dn)=$&vhalf  fall=1  td=$&t_dn

* fref part of the ripple, with the drift of the unbalanced charge taken out
let tref = 12.3077e-9
let vt_ramp = v(vtune) - vt_start - (vt_end - vt_start) * (time - 75.846e-9) / tref
let wt = 2 * pi * time / tref
let vt_cos = vt_ramp * cos(wt)
let vt_sin = vt_ramp * sin(wt)
meas tran a_cos integ vt_cos from=75.846n to=88.154n
meas tran a_sin integ vt_sin from=75.846n to=88.154n

if t_upe > t_up
  let q_fc = q_cycle * 1e15
  let ripple_pp_mv = vt_pp * 1e3
  let ripple_fref_mv = 2 / tref * sqrt(a_cos^2 + a_sin^2) * 1e3
  let up_ps = (t_upe - t_up) * 1e12
  let dn_ps = (t_dne - t_dn) * 1e12
  echo "charge_fc = $&q_fc"
  echo "ripple_pp_mv = $&ripple_pp_mv"
  echo "ripple_fref_mv = $&ripple_fref_mv"
  echo "up_ps = $&up_ps"
  echo "dn_ps = $&dn_ps"
end
.endc
.end
