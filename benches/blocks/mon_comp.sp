mon_comp decisions, threshold and hysteresis behind mon_filter
* ==============================================================================
* mon_comp.sp   comparator decisions on small steps and a slow ramp
* ==============================================================================

.include corner.spice
.include circuits/mon_filter.spice
.include circuits/mon_comp.spice
.include stdcells.spice

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vdd       vdd      0        {vdd}
Vcomp     vdd      vdd_cmp  0

* ------------------------------------------------------------------------------
* Reference clock
* ------------------------------------------------------------------------------

Vref      ref_src  0   pulse(0 {vdd} 1n 100p 100p 6.054n 12.3077n)
Rref      ref_src  ref_in   50
Xclk1     ref_mid  ref_in   vdd  0  sg13g2_inv_1
Xclk2     clk      ref_mid  vdd  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Input: XOR output common mode and a differential pattern
* ------------------------------------------------------------------------------

* +0.5 -0.5 +2 -2 -0.5 +0.5 -2 +2 mV for four cycles each, changed in the
* reset phase, then a ramp of 0.125 mV a cycle from -3 to +3 mV and back
Vcm       cm       0        {vdd-0.35}
Vdifp     srcp     cm   pwl(
+ 0.000n 0.25m  46.231n 0.25m  46.331n -0.25m  95.462n -0.25m  95.562n 1m
+ 144.692n 1m  144.792n -1m  193.923n -1m  194.023n -0.25m  243.154n -0.25m
+ 243.254n 0.25m  292.385n 0.25m  292.485n -1m  341.616n -1m  341.716n 1m
+ 390.846n 1m  390.946n -1.5m  981.616n 1.5m  1572.386n -1.5m )
Edifn     cm       srcn     srcp  cm  1

* the XOR load resistance
Rxorp     srcp     xorp     1k
Rxorn     srcn     xorn     1k

Xfilter   xorp xorn fltp fltn 0                     mon_filter
Xcomp     vdd_cmp  0  fltp fltn clk comp_out        mon_comp

* ------------------------------------------------------------------------------
* Decisions and threshold
* ------------------------------------------------------------------------------

.control
let levels = vector(8)
let levels[0] = 0.5
let levels[1] = -0.5
let levels[2] = 2
let levels[3] = -2
let levels[4] = -0.5
let levels[5] = 0.5
let levels[6] = -2
let levels[7] = 2
let decisions = vector(8)
let period = 12.3077e-9

tran 20p 1.5724u 0 40p
let half_vdd = v(vdd)[0] / 2

* the fourth decision after each change, read late in its evaluation phase
let j = 0
while j < 8
  let t_read = 1e-9 + (4 * j + 3) * period + 5.5e-9
  meas tran decision find v(comp_out) at=$&t_read
  let const.decisions[j] = decision gt half_vdd
  let j = j + 1
end
let expected = levels gt 0
let errors = 8 * mean(abs(decisions - expected))

* threshold from the ramp, each crossing read at the input of that cycle
let vin = v(srcp) - v(srcn)
meas tran t_up when v(comp_out)=half_vdd rise=1 td=407n
meas tran t_down when v(comp_out)=half_vdd fall=1 td=990n
meas tran vth_up find vin at=t_up
meas tran vth_down find vin at=t_down
let offset_mv = 1e3 * (vth_up + vth_down) / 2
let hysteresis_mv = 1e3 * (vth_up - vth_down)

* decision time after the clock edge, from the -2 to +2 mV step
meas tran t_out when v(comp_out)=half_vdd rise=1 td=342n
let t_edge_search = t_out - 5e-9
meas tran t_clk when v(clk)=half_vdd rise=1 td=t_edge_search
let decision_ns = 1e9 * (t_out - t_clk)

meas tran i_comp avg i(Vcomp) from=13.3n to=1.5724u
let comp_ua = 1e6 * i_comp

echo "decisions: $&decisions"
echo "decision_errors = $&errors"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_ns = $&decision_ns"
echo "comp_ua = $&comp_ua"
.endc

.end
