* ==============================================================================
* mon_select.spice   CML port selector of the I/Q phase monitor
* ==============================================================================

.subckt mon_select vdd vss ip in qp qn swap ap an bp bn nbias

* ------------------------------------------------------------------------------
* Tail gate steering
* ------------------------------------------------------------------------------

* Each input pair has its own tail, and swap moves nbias between the two tail
* gate nets. A series select switch under the pairs would not fit below the
* 0.9 V input common mode, so the tails are gated instead.
XMinvn    swapb      swap   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XMinvp    swapb      swap   vdd    vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1

* normal state (A = I, B = Q)
XMnorn    tail_norm  swapb  nbias  vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMnorp    tail_norm  swap   nbias  vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
XMnoroff  tail_norm  swap   vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* swapped state (A = Q inverted, B = I)
XMswpn    tail_swap  swap   nbias  vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMswpp    tail_swap  swapb  nbias  vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
XMswpoff  tail_swap  swapb  vss    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Selector A
* ------------------------------------------------------------------------------

* The pair that is off still couples its input into the outputs through Cgd.
* That input is in quadrature, so the swing and the XOR slope come out about
* 10 % higher in the normal state than swapped. The zero crossing is unaffected.

XRap      vdd    ap     vss   rppd  w=2u  l=6u
XRan      vdd    an     vss   rppd  w=2u  l=6u

* I pair, on in the normal state
XMai1     an     ip     sa_i   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMai2     ap     in     sa_i   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMait     sa_i   tail_norm  vss  vss   sg13_lv_nmos  w=24u    l=0.5u   ng=12

* Q pair crossed for Q inverted, on in the swapped state
XMaq1     ap     qp     sa_q   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMaq2     an     qn     sa_q   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMaqt     sa_q   tail_swap  vss  vss   sg13_lv_nmos  w=24u    l=0.5u   ng=12

* ------------------------------------------------------------------------------
* Selector B
* ------------------------------------------------------------------------------

XRbp      vdd    bp     vss   rppd  w=2u  l=6u
XRbn      vdd    bn     vss   rppd  w=2u  l=6u

* Q pair, on in the normal state
XMbq1     bn     qp     sb_q   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMbq2     bp     qn     sb_q   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMbqt     sb_q   tail_norm  vss  vss   sg13_lv_nmos  w=24u    l=0.5u   ng=12

* I pair, on in the swapped state
XMbi1     bn     ip     sb_i   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMbi2     bp     in     sb_i   vss   sg13_lv_nmos  w=8u     l=0.13u  ng=4
XMbit     sb_i   tail_swap  vss  vss   sg13_lv_nmos  w=24u    l=0.5u   ng=12

* ------------------------------------------------------------------------------
* Wire loads, removed once drawn
* ------------------------------------------------------------------------------

Cw_ap     ap     vss   5f
Cw_an     an     vss   5f
Cw_bp     bp     vss   5f
Cw_bn     bn     vss   5f

.ends mon_select
