* ==============================================================================
* lo_buffer.spice   AC-coupled CML buffer from one QVCO tank
* ==============================================================================

.subckt lo_buffer vdd vss inp inn outp outn en nbias vcm

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

* 216 fF against about 80 fF of gate keeps 70 % of the tank swing at the gates
XCin_p      inp      gate_p   cap_cmim  w=12u  l=12u
XCin_n      inn      gate_n   cap_cmim  w=12u  l=12u
XRin_p      gate_p   vcm      vss      rppd  w=0.5u  l=24u
XRin_n      gate_n   vcm      vss      rppd  w=0.5u  l=24u

* ------------------------------------------------------------------------------
* Differential pair and loads
* ------------------------------------------------------------------------------

* wide pair keeps the tail node near 0.17 V with the gates at vcm = 0.8 V
XMin_p      outn     gate_p   tail     vss   sg13_lv_nmos  w=40u   l=0.13u  ng=20
XMin_n      outp     gate_n   tail     vss   sg13_lv_nmos  w=40u   l=0.13u  ng=20

* about 310 Ohm, 0.58 V peak differential into 180 fF per side at 2.6 GHz
XRload_p    outp     vdd      vss      rppd  w=3u    l=3.5u
XRload_n    outn     vdd      vss      rppd  w=3u    l=3.5u

* ------------------------------------------------------------------------------
* Tail, 50 units
* ------------------------------------------------------------------------------

* runs with 0.15-0.2 V across it, so it delivers about 2.2 mA of the 2.5 mA
XMtail      tail     tail_gate vss     vss   sg13_lv_nmos  w=100u  l=0.5u   ng=50

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XMen_n      enb      en       vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMen_p      enb      en       vdd      vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1

* The pass gate is wide because the tail's Cgd kicks the tail gate when the
* tank swing starts, and a 1u gate at slow_cold took 20 ns to bleed it back.
XMpass_n    tail_gate en      nbias    vss   sg13_lv_nmos  w=10u   l=0.13u  ng=5
XMpass_p    tail_gate enb     nbias    vdd   sg13_lv_pmos  w=10u   l=0.13u  ng=5
XMoff       tail_gate enb     vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* wire loads, removed once drawn
Cw_outp     outp     vss      5f
Cw_outn     outn     vss      5f
Cw_tail     tail     vss      3f

.ends lo_buffer
