vtune preset and window comparators
* ==============================================================================
* vt_preset.sp   trip points, preset tap and ladder current
* ==============================================================================

.include corner.spice
.include stdcells.spice
.include circuits/vt_preset.spice
.include circuits/loop_filter.spice

.param tref = 12.3077n

* ------------------------------------------------------------------------------
* Supplies, controls and reference clock
* ------------------------------------------------------------------------------

Vdd     vdd     0  {vdd}
Vdd2    vdd2    0  {vdd}
Vhigh   high    0  {vdd}
Vlow    low     0  0
Vclk    clksrc  0  pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
Rclk    clksrc  clks  50
Xclk1   clkm    clks  vdd 0  sg13g2_inv_1
Xclk2   clk     clkm  vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Comparators on a slow vtune ramp, 0.5 mV per ns
* ------------------------------------------------------------------------------

* The trip points are read on the comparators' own filtered copy of vtune (vtf),
* which lags this ramp by about 100 mV and equals vtune when vtune is still.

Vramp   vramp   0  pwl(0 0.2 100n 0.2 1.7u 1.0)
Xramp   vdd 0  vramp  low  clk  vt_low vt_high  high  vt_preset
Clogic1 vt_low   0  5f
Clogic2 vt_high  0  5f
.ic v(vt_low)={vdd} v(xramp.lq)=0 v(vt_high)=0 v(xramp.hq)={vdd}

* ------------------------------------------------------------------------------
* Preset into the loop filter from 0 V, released at 4 us
* ------------------------------------------------------------------------------

Vpre    preset  0  pwl(0 0 100n 0 100.1n {vdd} 4u {vdd} 4.0001u 0)
Xpre    vdd2 0  vtune  preset  clk  low2 high2  high  vt_preset
Xlf     vtune  0  loop_filter
XCvar   vtune  0  cap_cmim  w=25.8u  l=25.8u
.ic v(vtune)=0 v(xlf.zero)=0 v(low2)={vdd} v(xpre.lq)=0 v(high2)=0 v(xpre.hq)={vdd}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1

tran 20p 4.3u 0 20p

* taps and ladder current at the start, comparators in reset
let vdd_v = v(high)[0]
let tap_low_v = v(xramp.tlow)[0]
let tap_mid_v = v(xramp.tmid)[0]
let tap_high_v = v(xramp.thigh)[0]
let tap_low_ratio = tap_low_v / vdd_v
let tap_mid_ratio = tap_mid_v / vdd_v
let tap_high_ratio = tap_high_v / vdd_v
let ladder_ua = -i(Vdd)[0] * 1e6
echo "tap_low_v = $&tap_low_v"
echo "tap_mid_v = $&tap_mid_v"
echo "tap_high_v = $&tap_high_v"
echo "tap_low_ratio = $&tap_low_ratio"
echo "tap_mid_ratio = $&tap_mid_ratio"
echo "tap_high_ratio = $&tap_high_ratio"
echo "ladder_ua = $&ladder_ua"

* trip points once the comparators run
let vh = vdd_v / 2
set vh = $&vh
meas tran t_low   when v(vt_low)=$vh   fall=1  td=50n
meas tran t_high  when v(vt_high)=$vh  rise=1  td=50n
meas tran trip_low_v   find v(xramp.vtf)  at=$&t_low
meas tran trip_high_v  find v(xramp.vtf)  at=$&t_high
meas tran i_vdd   avg  i(Vdd)  from=1.5u to=1.7u

* preset: vtune at the end, time to come within 10 mV of the tap, and the
* ripple left on vtune by the comparators after release
meas tran preset_v   find v(vtune)  at=3.99u
let target = tap_mid_v - 0.01
meas tran t_settle   when v(vtune)=$&target  rise=1
meas tran i_preset   avg  i(Vdd2)  from=3.5u to=3.9u
meas tran kick_pp    pp  v(vtune)  from=4.1u to=4.3u

if t_high > t_low
  let supply_ua = -i_vdd * 1e6
  let preset_error_mv = (preset_v - tap_mid_v) * 1e3
  let trip_low_error_mv = (trip_low_v - tap_low_v) * 1e3
  let trip_high_error_mv = (trip_high_v - tap_high_v) * 1e3
  let preset_ua = -i_preset * 1e6
  let settle_us = (t_settle - 100n) * 1e6
  let kickback_uv = kick_pp * 1e6
  echo "trip_low_error_mv = $&trip_low_error_mv"
  echo "trip_high_error_mv = $&trip_high_error_mv"
  echo "supply_ua = $&supply_ua"
  echo "preset_ua = $&preset_ua"
  echo "preset_error_mv = $&preset_error_mv"
  echo "settle_us = $&settle_us"
  echo "kickback_uv = $&kickback_uv"
end
.endc
.end
