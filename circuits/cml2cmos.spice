* ==============================================================================
* cml2cmos.spice   CML to rail-to-rail converter for the divider chain
* ==============================================================================

.subckt cml2cmos vdd vss inp inn out nbias

* ------------------------------------------------------------------------------
* Differential to single-ended, 2 units
* ------------------------------------------------------------------------------

XMin_p      mirror   inp      tail     vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMin_n      amp      inn      tail     vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XMmir_d     mirror   mirror   vdd      vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMmir_o     amp      mirror   vdd      vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
XMtail      tail     nbias    vss      vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2

* ------------------------------------------------------------------------------
* Self-biased inverter
* ------------------------------------------------------------------------------

* The resistor holds the input at the inverter's own threshold, so the edges
* cross it at half period whatever the amplifier's output level.
XCcouple    amp      slice_in cap_cmim  w=6u   l=6u
XRself      slice_in slice    vss      rppd  w=0.5u  l=60u
XMslice_n   slice    slice_in vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMslice_p   slice    slice_in slice_src vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Shutdown
* ------------------------------------------------------------------------------

* With nbias at vss the slice stage becomes a NOR held low, which parks both
* ends of the bias resistor at vss. A self-biased inverter would otherwise sit
* at its threshold and draw 40-80 uA with the chip disabled.
XMidle_pu   idle     vss      vdd      vdd   sg13_lv_pmos  w=0.5u  l=8u     ng=1
XMidle_pd   idle     nbias    vss      vss   sg13_lv_nmos  w=1u    l=0.5u   ng=1
XMgate_p    slice_src idle    vdd      vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2
XMgate_n    slice    idle     vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

XMbuf_n     drive    slice    vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMbuf_p     drive    slice    vdd      vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMout_n     out      drive    vss      vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMout_p     out      drive    vdd      vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1

* wire loads, removed once drawn
Cw_amp      amp      vss      2f
Cw_out      out      vss      3f

.ends cml2cmos
