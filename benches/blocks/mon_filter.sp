mon_filter response between the XOR load and the comparator input
* ==============================================================================
* mon_filter.sp   filter bandwidth, LO rejection and step settling
* ==============================================================================

.include corner.spice
.include circuits/mon_filter.spice
.include circuits/mon_comp.spice

* ------------------------------------------------------------------------------
* Supply and source
* ------------------------------------------------------------------------------

Vdd       vdd      0        {vdd}
Vclk      clk      0        0

* 10 mV differential step at 1 ns on the XOR output common mode
Vsrcp     srcp     0   dc {vdd-0.35} ac 0.5
+ pwl(0 {vdd-0.35} 1n {vdd-0.35} 1.01n {vdd-0.345})
Vsrcn     srcn     0   dc {vdd-0.35} ac 0.5 180
+ pwl(0 {vdd-0.35} 1n {vdd-0.35} 1.01n {vdd-0.355})

* the XOR load resistance
Rxorp     srcp     xorp     1k
Rxorn     srcn     xorn     1k

* ------------------------------------------------------------------------------
* Filter, loaded by the comparator
* ------------------------------------------------------------------------------

Xfilter   xorp xorn fltp fltn 0                 mon_filter
Xcomp     vdd  0  fltp fltn clk comp_out        mon_comp

* ------------------------------------------------------------------------------
* Response
* ------------------------------------------------------------------------------

.control
ac dec 50 1e6 1e10
let gain_db = db(v(fltp) - v(fltn))
meas ac dc_db find gain_db at=1e6
meas ac f3db when gain_db=-3.0103
meas ac lo_db find gain_db at=2.6e9
meas ac lo2_db find gain_db at=5.2e9
let f3db_mhz = f3db / 1e6
echo "dc_gain_db = $&dc_db"
echo "f3db_mhz = $&f3db_mhz"
echo "rejection_2g6_db = $&lo_db"
echo "rejection_5g2_db = $&lo2_db"

tran 20p 80n
let step = (v(fltp) - v(fltn)) / 10m
meas tran t63 when step=0.632 rise=1
meas tran t99 when step=0.99 rise=1
meas tran t999 when step=0.999 rise=1

let t63_ns   = 1e9 * (t63 - 1e-9)
let t99_ns   = 1e9 * (t99 - 1e-9)
let t999_ns  = 1e9 * (t999 - 1e-9)
echo "step_63_ns = $&t63_ns"
echo "step_99_ns = $&t99_ns"
echo "step_999_ns = $&t999_ns"
.endc

.end
