ampquadlo supply power, whole top level with the monitor on
* ==============================================================================
* power.sp   supply power of the whole IP
* ==============================================================================

.include circuits/ampquadlo.spice

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------

Vdd      vdd     0  {vdd}
Vrefsrc  refsrc  0  pulse(0 {vdd} 1n 100p 100p 6.054n 12.308n)
Rrefsrc  refsrc  refpad  50
Xrefinv1 refmid  refpad  vdd  0  sg13g2_inv_1
Xrefinv2 ref     refmid  vdd  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Top level in band 3 at mid trim, pump on, monitor on
* ------------------------------------------------------------------------------

* controls      en  vco cp  pre mon swap rst  band     trim           icp  comp
Xtop  vdd 0 ref vdd vdd vdd 0   vdd 0    vdd  vdd vdd 0  0 0 0 0 vdd  0 0  vdd
+     loip loin loqp loqn div_out in_window vt_low vt_high comp_out seq vtune  ampquadlo

.ic v(xtop.ip)=0.05 v(xtop.in)=-0.05 v(vtune)=0.575

* A picoamp path from every node to ground lets source stepping find the operating
* point, which it missed once the pump's units were raised (failure note 7.11). It
* adds a few nanoamps to the supply current.
.options rshunt=1e12

.control
set num_threads=1
tran 7p 30n 0 7p
meas tran isupply avg i(Vdd) from=15n to=30n
meas tran vsupply avg v(vdd) from=15n to=30n
let power_mw = -isupply * vsupply * 1000
echo "total_mw = $&power_mw"
.endc
.end
