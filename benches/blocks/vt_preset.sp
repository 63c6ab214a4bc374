vtune preset and window comparators
* ==============================================================================
* vt_preset.sp   taps, comparator delay, kickback, preset and current
* ==============================================================================

.include corner.spice
.include stdcells.spice
.include circuits/vt_preset.spice
.include circuits/loop_filter.spice

.param tref = 12.3077n
.param overdrive = 10m

* ------------------------------------------------------------------------------
* Supplies, controls and reference clock
* ------------------------------------------------------------------------------

Vdd     vdd     0  {vdd}
Vdd2    vdd2    0  {vdd}
Vdd3    vdd3    0  {vdd}
Vhigh   high    0  {vdd}
Vlow    low     0  0
Vclk    clksrc  0  pulse({vdd} 0 2n 100p 100p {tref/2-100p} {tref})
Rclk    clksrc  clks  50
Xclk1   clkm    clks  vdd 0  sg13g2_inv_1
Xclk2   clk     clkm  vdd 0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Comparators 10 mV past their taps, each output starting in the other state
* ------------------------------------------------------------------------------

* The trip points themselves are read on a slow ramp by the window bench. Here
* vtune follows each instance's own tap, so the overdrive holds at any corner.
Bhr     vhr   0  v = v(xhr.thigh) + overdrive
Bhf     vhf   0  v = v(xhf.thigh) - overdrive
Blr     vlr   0  v = v(xlr.tlow) - overdrive
Blf     vlf   0  v = v(xlf.tlow) + overdrive
Xhr     vdd3 0  vhr  low  clk  nc1     hr      high  vt_preset
Xhf     vdd  0  vhf  low  clk  nc2     hf      high  vt_preset
Xlr     vdd  0  vlr  low  clk  lr      nc3     high  vt_preset
Xlf     vdd  0  vlf  low  clk  lf      nc4     high  vt_preset
Chr     hr   0  5f
Chf     hf   0  5f
Clr     lr   0  5f
Clf     lf   0  5f
.ic v(hr)=0 v(hf)={vdd} v(lr)=0 v(lf)={vdd} v(nc1)=0 v(nc2)=0 v(nc3)=0 v(nc4)=0

* ------------------------------------------------------------------------------
* Preset into the loop filter from 0 V, released at 4 us
* ------------------------------------------------------------------------------

Vpre    preset  0  pwl(0 0 100n 0 100.1n {vdd} 4u {vdd} 4.0001u 0)
Xpre    vdd2 0  vtune  preset  clk  low2 high2  high  vt_preset
Xlf     vtune  0  loop_filter
XCvar   vtune  0  cap_cmim  w=25.8u  l=25.8u
.ic v(vtune)=0 v(xlf.zero)=0 v(low2)=0 v(high2)=0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1

tran 20p 4.3u 0 50p

* taps, and the ladder's and preamplifiers' current at the start, comparators in reset
let vdd_v = v(high)[0]
let tap_low_v = v(xhr.tlow)[0]
let tap_mid_v = v(xhr.tmid)[0]
let tap_high_v = v(xhr.thigh)[0]
let tap_low_ratio = tap_low_v / vdd_v
let tap_mid_ratio = tap_mid_v / vdd_v
let tap_high_ratio = tap_high_v / vdd_v
let static_ua = -i(Vdd3)[0] * 1e6
echo "tap_low_v = $&tap_low_v"
echo "tap_mid_v = $&tap_mid_v"
echo "tap_high_v = $&tap_high_v"
echo "tap_low_ratio = $&tap_low_ratio"
echo "tap_mid_ratio = $&tap_mid_ratio"
echo "tap_high_ratio = $&tap_high_ratio"
echo "static_ua = $&static_ua"

* clock to output on the first evaluation, which must end before clk rises
let vh = vdd_v / 2
set vh = $&vh
meas tran t_clk   when v(clk)=$vh  fall=1
meas tran t_clk2  when v(clk)=$vh  fall=2
let period = t_clk2 - t_clk
meas tran t_hr    when v(hr)=$vh   rise=1
meas tran t_hf    when v(hf)=$vh   fall=1
meas tran t_lr    when v(lr)=$vh   rise=1
meas tran t_lf    when v(lf)=$vh   fall=1
let delay_high_rise_ns = (t_hr - t_clk) * 1e9
let delay_high_fall_ns = (t_hf - t_clk) * 1e9
let delay_low_rise_ns = (t_lr - t_clk) * 1e9
let delay_low_fall_ns = (t_lf - t_clk) * 1e9
let half_ns = period / 2 * 1e9
if delay_high_rise_ns > half_ns | delay_high_fall_ns > half_ns
  echo "error: the high comparator did not resolve in the first low phase"
end
if delay_low_rise_ns > half_ns | delay_low_fall_ns > half_ns
  echo "error: the low comparator did not resolve in the first low phase"
end
echo "delay_high_rise_ns = $&delay_high_rise_ns"
echo "delay_high_fall_ns = $&delay_high_fall_ns"
echo "delay_low_rise_ns = $&delay_low_rise_ns"
echo "delay_low_fall_ns = $&delay_low_fall_ns"

* kickback on the taps and on the comparators' filtered vtune over two cycles,
* and the current that clocking adds over ten
let t_kick = t_clk + 8 * period
let t_kick_end = t_kick + 2 * period
meas tran kick_tap_low   pp  v(xhr.tlow)   from=$&t_kick  to=$&t_kick_end
meas tran kick_tap_high  pp  v(xhr.thigh)  from=$&t_kick  to=$&t_kick_end
meas tran kick_vtf       pp  v(xhr.vtf)    from=$&t_kick  to=$&t_kick_end
let t_current_end = t_clk + 10 * period
meas tran i_vdd3  avg  i(Vdd3)  from=$&t_clk  to=$&t_current_end
let kick_tap_low_mv = kick_tap_low * 1e3
let kick_tap_high_mv = kick_tap_high * 1e3
let kick_vtf_mv = kick_vtf * 1e3
let clocked_ua = -i_vdd3 * 1e6 - static_ua
echo "kick_tap_low_mv = $&kick_tap_low_mv"
echo "kick_tap_high_mv = $&kick_tap_high_mv"
echo "kick_vtf_mv = $&kick_vtf_mv"
echo "clocked_ua = $&clocked_ua"

* preset: vtune at the end, time to come within 10 mV of the tap, and the
* ripple left on vtune by the comparators after release
meas tran preset_v   find v(vtune)  at=3.99u
let target = tap_mid_v - 0.01
meas tran t_settle   when v(vtune)=$&target  rise=1
meas tran i_preset   avg  i(Vdd2)  from=3.5u to=3.9u
meas tran kick_pp    pp  v(vtune)  from=4.1u to=4.3u
let preset_ua = -i_preset * 1e6
let preset_error_mv = (preset_v - tap_mid_v) * 1e3
let settle_us = (t_settle - 100n) * 1e6
let kickback_uv = kick_pp * 1e6
echo "preset_ua = $&preset_ua"
echo "preset_error_mv = $&preset_error_mv"
echo "settle_us = $&settle_us"
echo "kickback_uv = $&kickback_uv"
.endc
.end
