qvco coupling source impedance
* ==============================================================================
* qvco_source.sp   impedance at the I tank's coupling source node sc, comp_en
*                  high and low, at the QVCO's operating point
* ==============================================================================

* The compensation acts on the second harmonic that mismatch leaves at sc, so
* the figure is |Z| at 2 x 2.6 GHz. At the operating point the tanks rest and
* the coupling pair shares its current, as it does at the swing's crossings.

.include corner.spice
.include circuits/bias.spice
.include circuits/coil.spice
.include circuits/qvco_core.spice

.param comp = 1

Vdd      vdd    0  {vdd}
Vtune    vtune  0  0.45
Vcomp    comp_en  0  {comp * vdd}
Xbias    vdd 0 vdd vdd pbias nbias nbias_mon vcm  bias
* band 4, trim at mid-code 16
Xqvco    vdd 0 ip in qp qn vtune 0 0 vdd 0 0 0 0 vdd comp_en vdd pbias  qvco_core
Xcoili   ip in 0 0  coil
Xcoilq   qp qn 0 0  coil
Iinj     0  xqvco.sci  dc 0  ac 1

.control
set num_threads=1
ac lin 1 1e9 1e9
let z_on_1g = mag(v(xqvco.sci))
set z_on_1g = "$&z_on_1g"
ac lin 1 5.2e9 5.2e9
let z_on_2f0 = mag(v(xqvco.sci))
set z_on_2f0 = "$&z_on_2f0"
op
let idd_on = -1000 * i(vdd)
set idd_on = "$&idd_on"
alterparam comp = 0
reset
ac lin 1 1e9 1e9
let z_off_1g = mag(v(xqvco.sci))
set z_off_1g = "$&z_off_1g"
ac lin 1 5.2e9 5.2e9
let z_off_2f0 = mag(v(xqvco.sci))
set z_off_2f0 = "$&z_off_2f0"
op
let idd_off = -1000 * i(vdd)
set idd_off = "$&idd_off"
let lower_pct = 100 * (1 - $z_on_2f0 / $z_off_2f0)
echo "z_on_2f0_ohm = $z_on_2f0"
echo "z_off_2f0_ohm = $z_off_2f0"
echo "z_on_1g_ohm = $z_on_1g"
echo "z_off_1g_ohm = $z_off_1g"
echo "lower_pct = $&lower_pct"
echo "idd_on_ma = $idd_on"
echo "idd_off_ma = $idd_off"
.endc
.end
