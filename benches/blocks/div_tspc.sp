TSPC divider chain at 1.3 GHz
* ==============================================================================
* div_tspc.sp   four div_tspc stages clocked at 1.3 GHz
* ==============================================================================

.include corner.spice
.include stdcells.spice
.include circuits/div_tspc.spice
.include circuits/pfd.spice

.param fclk = 1.3g

* ------------------------------------------------------------------------------
* Supplies, reset and clock
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vload  vddl   0  {vdd}
Vrst   rst_n  0  pwl(0 0 6n 0 6.1n {vdd})
Vclk   clksrc 0  pulse(0 {vdd} 1n 60p 60p {0.5/fclk-60p} {1/fclk})
Rclk   clksrc clk  100

* ------------------------------------------------------------------------------
* Chain and its loads
* ------------------------------------------------------------------------------

X1  vdd 0  clk  d1       d1b  rst_n  div_tspc
X2  vdd 0  d1   d2       d2b  rst_n  div_tspc
X3  vdd 0  d2   d3       d3b  rst_n  div_tspc
X4  vdd 0  d3   div_out  d4b  rst_n  div_tspc

* pfd div input and the divider-edge counter's first flip-flop
Xpfd   vddl 0  0  div_out  up upb dn dnb in_window  pfd
Xcount count div_out count rst_n vddl 0  sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 2p 75n 0 10p

meas tran vdd_v      avg  v(vdd)      from=0 to=1n
let vh = vdd_v / 2

* outputs while rst_n is low and the clock runs
meas tran reset_max  max  v(div_out)  from=2n to=6n
meas tran d1_max     max  v(d1)       from=2n to=6n
meas tran d3_max     max  v(d3)       from=2n to=6n
meas tran d4b_min    min  v(d4b)      from=2n to=6n

* division ratio over three output periods
meas tran t_a  when v(div_out)=$&vh  rise=2
meas tran t_b  when v(div_out)=$&vh  rise=5

* stage delays, input rising edge to either output edge, two edges each
meas tran c1   when v(clk)=$&vh  rise=40
meas tran o1a  when v(d1)=$&vh   cross=1  td=$&c1
meas tran c1b  when v(clk)=$&vh  rise=41
meas tran o1b  when v(d1)=$&vh   cross=1  td=$&c1b
meas tran c2   when v(d1)=$&vh   rise=1   td=$&c1
meas tran o2a  when v(d2)=$&vh   cross=1  td=$&c2
meas tran c2b  when v(d1)=$&vh   rise=1   td=$&o2a
meas tran o2b  when v(d2)=$&vh   cross=1  td=$&c2b
meas tran c3   when v(d2)=$&vh   rise=1   td=$&c1
meas tran o3a  when v(d3)=$&vh   cross=1  td=$&c3
meas tran c3b  when v(d2)=$&vh   rise=1   td=$&o3a
meas tran o3b  when v(d3)=$&vh   cross=1  td=$&c3b
meas tran c4   when v(d3)=$&vh   rise=1   td=$&c1
meas tran o4a  when v(div_out)=$&vh  cross=1  td=$&c4
meas tran c4b  when v(d3)=$&vh   rise=1   td=$&o4a
meas tran o4b  when v(div_out)=$&vh  cross=1  td=$&c4b

meas tran i_avg  avg  i(Vdd)  from=$&t_a to=$&t_b

if t_b > t_a
  let ratio = (t_b - t_a) / 3 * 1.3e9
  let reset_holds = (reset_max lt 0.1) * (d1_max lt 0.1) * (d3_max lt 0.1) * (d4b_min gt vdd_v - 0.1)
  let delay1_ps = ((o1a - c1) + (o1b - c1b)) / 2 * 1e12
  let delay2_ps = ((o2a - c2) + (o2b - c2b)) / 2 * 1e12
  let delay3_ps = ((o3a - c3) + (o3b - c3b)) / 2 * 1e12
  let delay4_ps = ((o4a - c4) + (o4b - c4b)) / 2 * 1e12
  let current_ma = -i_avg * 1e3
  echo "ratio = $&ratio"
  echo "reset_holds = $&reset_holds"
  echo "delay1_ps = $&delay1_ps"
  echo "delay2_ps = $&delay2_ps"
  echo "delay3_ps = $&delay3_ps"
  echo "delay4_ps = $&delay4_ps"
  echo "current_ma = $&current_ma"
end
.endc
.end
