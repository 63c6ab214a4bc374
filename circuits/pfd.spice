* ==============================================================================
* pfd.spice   NAND phase-frequency detector with lock-window flag
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt pfd_inv y a vdd vss wn=0.5u wp=0.8u
XP  y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
XN  y  a  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
.ends pfd_inv

.subckt pfd_nand2 y a b vdd vss
XPA  y   a  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XPB  y   b  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XNA  y   a  n1   vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XNB  n1  b  vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
.ends pfd_nand2

.subckt pfd_nand3 y a b c vdd vss
XPA  y   a  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XPB  y   b  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XPC  y   c  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XNA  y   a  n1   vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
XNB  n1  b  n2   vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
XNC  n2  c  vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
.ends pfd_nand3

.subckt pfd_nand4 y a b c d vdd vss
XPA  y   a  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XPB  y   b  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XPC  y   c  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XPD  y   d  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XNA  y   a  n1   vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
XNB  n1  b  n2   vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
XNC  n2  c  n3   vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
XND  n3  d  vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
.ends pfd_nand4

.subckt pfd_nor2 y a b vdd vss
XPA  p1  a  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XPB  y   b  p1   vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
XNA  y   a  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XNB  y   b  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
.ends pfd_nor2

* exclusive OR of two signals given in both polarities
.subckt pfd_xor2 y a an b bn vdd vss
XPA  y   a   p1   vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XPB  y   b   p1   vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XPC  p1  an  vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XPD  p1  bn  vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XNA  y   a   n1   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XNB  n1  b   vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XNC  y   an  n2   vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
XND  n2  bn  vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u  ng=1
.ends pfd_xor2

* weak inverter that holds a node between writes
.subckt pfd_keeper y a vdd vss
XP  y  a  vdd  vdd  sg13_lv_pmos  w=0.3u  l=1u  ng=1
XN  y  a  vss  vss  sg13_lv_nmos  w=0.3u  l=1u  ng=1
.ends pfd_keeper

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------

.subckt pfd vdd vss ref div up upb dn dnb in_window

* input inverters, so the detector acts on rising edges
Xiref  refn  ref  vdd vss  pfd_inv
Xidiv  divn  div  vdd vss  pfd_inv

* reference side, upn is the active-low up state
Xua   ua   refn  upn        vdd vss  pfd_nand2
Xub   ub   ua    uc         vdd vss  pfd_nand2
Xuc   uc   ub    rstd       vdd vss  pfd_nand2
Xuo   upn  ua    ub   rstd  vdd vss  pfd_nand3

* divider side
Xda   da   divn  dnn        vdd vss  pfd_nand2
Xdb   db   da    dc         vdd vss  pfd_nand2
Xdc   dc   db    rstd       vdd vss  pfd_nand2
Xdo   dnn  da    db   rstd  vdd vss  pfd_nand3

* ------------------------------------------------------------------------------
* Reset with delay
* ------------------------------------------------------------------------------

Xrst  rst  ua  ub  da  db  vdd vss  pfd_nand4

* The RC stretches the reset pulse to at least 150 ps at the fast corner. It
* spreads less over the corners than the same delay made of gates.
XRd   rst   rdly  vss  rppd  w=0.5u  l=10.5u
XCd   rdly  vss   cap_cmim  w=1.5u  l=1.5u
Xrd1  rdlyn  rdly   vdd vss  pfd_inv
Xrd2  rstd   rdlyn  vdd vss  pfd_inv  wn=1u  wp=1.6u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* The transmission gates drive the pump's output switches, in step with the
* inverters that drive its dummy switches. Those inverters are skewed, so that a
* dummy switch turns off after its output switch turns on and back on before it
* turns off, which keeps the pump's source nodes still.
Xua1   upa   upn   vdd vss  pfd_inv  wn=1u  wp=1.6u
Xua2   upx   upa   vdd vss  pfd_inv  wn=2.5u  wp=4u
XubP   upb   vss   upx  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1
XubN   upb   vdd   upx  vss  sg13_lv_nmos  w=1.2u  l=0.13u  ng=1
Xup    up    upx   vdd vss  pfd_inv  wn=5u  wp=1.2u

Xdn1   dnx   dnn   vdd vss  pfd_inv  wn=1.3u  wp=2.8u
XdnP   dn    vss   dnx  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XdnN   dn    vdd   dnx  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
Xdnb   dnb   dnx   vdd vss  pfd_inv  wn=0.4u  wp=3u

* ------------------------------------------------------------------------------
* Lock window
* ------------------------------------------------------------------------------

* The window is sampled about 1 ns after the first of UP and DN rises, so it is
* sampled once every cycle whatever the offset. A clock taken from the input
* levels never rose while the two inputs' high phases covered the whole cycle.

* idle is high when neither pulse is on
Xwi   idle  up  dn  vdd vss  pfd_nor2
Xwb   busy  idle    vdd vss  pfd_inv

* toggle flop, TSPC as in the divider, with a keeper for the long low phase of busy
XTP1  tp1  tb    vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XTP2  tx1  busy  tp1  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XTN1  tx1  tb    vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XTP3  tx2  busy  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XTN2  tx2  tx1   tn1  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
XTN3  tn1  busy  vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1
XTP4  tb   tx2   vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.13u  ng=1
XTN4  tb   busy  tn2  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XTN5  tn2  tx2   vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
Xtq   tq   tb    vdd vss  pfd_inv  wn=0.5u  wp=1.2u
Xtk   tb   tq    vdd vss  pfd_keeper
Xtqn  tqn  tq    vdd vss  pfd_inv  wn=0.5u  wp=1.2u

* a pulse after every toggle, as wide as the first delay
XRp   tq     pr     vss  rppd  w=0.5u  l=40u
XCp   pr     vss    cap_cmim  w=5u  l=5u
Xpa   pn     pr     vdd vss  pfd_inv  wn=0.3u  wp=0.5u
Xpb   pd     pn     vdd vss  pfd_inv
Xpx   pulse  tq  tqn  pd  pn  vdd vss  pfd_xor2

* The sampling clock is the pulse's rising edge delayed, so every cycle's
* sample goes through the same edge of the same RC.
XRs   pulse  sr     vss  rppd  w=0.5u  l=20u
XCs   sr     vss    cap_cmim  w=5u  l=5u
Xsa   srn    sr     vdd vss  pfd_inv  wn=0.3u  wp=0.5u
Xsb   wclk   srn    vdd vss  pfd_inv

* TSPC flip-flop, wq holds the inverse of idle from the sampling edge
XWP1  w1   idle  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XWP2  ws1  wclk  w1   vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XWN1  ws1  idle  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XWP3  ws2  wclk  vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XWN2  ws2  ws1   w2   vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XWN3  w2   wclk  vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XWP4  wq   ws2   vdd  vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1
XWN4  wq   wclk  w3   vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
XWN5  w3   ws2   vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1
Xwo   in_window  wq  vdd vss  pfd_inv
Xwk   wq   in_window  vdd vss  pfd_keeper

* wire loads, removed once drawn
Cw_up   up   vss  3f
Cw_upb  upb  vss  3f
Cw_dn   dn   vss  3f
Cw_dnb  dnb  vss  3f

.ends pfd
