* ==============================================================================
* mon_seq.spice   I/Q phase sequence detector
* ==============================================================================

.subckt mon_seq vdd vss ip in qp qn seq en nbias

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XMenbn    enb     en      vss     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMenbp    enb     en      vdd     vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMbpass   bias_on en      nbias   vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMboff    bias_on enb     vss     vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Clock level shift
* ------------------------------------------------------------------------------

* 25 uA through 6 kOhm puts the clock pairs 0.15 V below the data pairs
XRsip     ip      ip_low  vss   rppd  w=0.5u  l=11.5u
XRsin     in      in_low  vss   rppd  w=0.5u  l=11.5u
XRsqp     qp      qp_low  vss   rppd  w=0.5u  l=11.5u
XRsqn     qn      qn_low  vss   rppd  w=0.5u  l=11.5u

XCsip     ip      ip_low  cap_cmim  w=6u  l=6u
XCsin     in      in_low  cap_cmim  w=6u  l=6u
XCsqp     qp      qp_low  cap_cmim  w=6u  l=6u
XCsqn     qn      qn_low  cap_cmim  w=6u  l=6u

XMsip     ip_low  bias_on vss     vss   sg13_lv_nmos  w=1u    l=0.5u   ng=1
XMsin     in_low  bias_on vss     vss   sg13_lv_nmos  w=1u    l=0.5u   ng=1
XMsqp     qp_low  bias_on vss     vss   sg13_lv_nmos  w=1u    l=0.5u   ng=1
XMsqn     qn_low  bias_on vss     vss   sg13_lv_nmos  w=1u    l=0.5u   ng=1

* ------------------------------------------------------------------------------
* Latch 1, Q sampled on the rising edge of I
* ------------------------------------------------------------------------------

XRl1p     vdd     l1p     vss   rppd  w=1u    l=15u
XRl1n     vdd     l1n     vss   rppd  w=1u    l=15u

XM1t      t1      bias_on vss     vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2
XM1trk    c1trk   in_low  t1      vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XM1hld    c1hld   ip_low  t1      vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2

XM1dp     l1n     qp      c1trk   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XM1dn     l1p     qn      c1trk   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XM1hp     l1n     l1p     c1hld   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XM1hn     l1p     l1n     c1hld   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Latch 2, I sampled on the rising edge of Q
* ------------------------------------------------------------------------------

XRl2p     vdd     l2p     vss   rppd  w=1u    l=15u
XRl2n     vdd     l2n     vss   rppd  w=1u    l=15u

XM2t      t2      bias_on vss     vss   sg13_lv_nmos  w=4u    l=0.5u   ng=2
XM2trk    c2trk   qn_low  t2      vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XM2hld    c2hld   qp_low  t2      vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2

XM2dp     l2n     ip      c2trk   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XM2dn     l2p     in      c2trk   vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XM2hp     l2n     l2p     c2hld   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1
XM2hn     l2p     l2n     c2hld   vss   sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Combine and filter
* ------------------------------------------------------------------------------

* With I leading, latch 1 holds Q low and latch 2 holds I high, so the held
* halves add in sump - sumn and the tracked halves average out.
XRc2p     l2p     sump    vss   rppd  w=0.5u  l=38u
XRc1n     l1n     sump    vss   rppd  w=0.5u  l=38u
XRc2n     l2n     sumn    vss   rppd  w=0.5u  l=38u
XRc1p     l1p     sumn    vss   rppd  w=0.5u  l=38u

XCsump    sump    vss     cap_cmim  w=12u  l=12u
XCsumn    sumn    vss     cap_cmim  w=12u  l=12u

* ------------------------------------------------------------------------------
* Static output
* ------------------------------------------------------------------------------

XMot      ot      bias_on vss     vss   sg13_lv_nmos  w=1u    l=0.5u   ng=1
XMo1      omir    sumn    ot      vss   sg13_lv_nmos  w=2u    l=0.5u   ng=1
XMo2      oamp    sump    ot      vss   sg13_lv_nmos  w=2u    l=0.5u   ng=1
XMop1     omir    omir    vdd     vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2
XMop2     oamp    omir    vdd     vdd   sg13_lv_pmos  w=4u    l=0.5u   ng=2

* holds seq at 0 while disabled
XMoff     oamp    en      vdd     vdd   sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* oamp falls only to the pair's source (about 0.5 V), so the threshold is
* skewed up with a long NMOS
XMinvn    seq     oamp    vss     vss   sg13_lv_nmos  w=0.5u  l=0.5u   ng=1
XMinvp    seq     oamp    vdd     vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Wire loads, removed once drawn
* ------------------------------------------------------------------------------

Cw_l1p    l1p     vss   3f
Cw_l1n    l1n     vss   3f
Cw_l2p    l2p     vss   3f
Cw_l2n    l2n     vss   3f
Cw_seq    seq     vss   3f

.ends mon_seq
