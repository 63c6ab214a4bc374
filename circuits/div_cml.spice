* ==============================================================================
* div_cml.spice   CML divide-by-2 on the I tank, dummy input on Q
* ==============================================================================

* ------------------------------------------------------------------------------
* One latch
* ------------------------------------------------------------------------------

* track when clk_track is high, hold when clk_hold is high
.subckt div_cml_latch vdd vss dp dn qp qn clk_track clk_hold tail_gate

* 2 kOhm at 0.25 mA, about 0.4 V peak differential, and a latch ring that
* self-oscillates near 2.2 GHz, so that 0.15 V of tank swing still divides
XRload_p    qp       vdd      vss      rppd  w=1u    l=7.6u
XRload_n    qn       vdd      vss      rppd  w=1u    l=7.6u

* wide for gm R above 2, below which the pair never regenerates
XMtrack_p   qn       dp       track    vss   sg13_lv_nmos  w=10u   l=0.13u  ng=5
XMtrack_n   qp       dn       track    vss   sg13_lv_nmos  w=10u   l=0.13u  ng=5
XMhold_p    qn       qp       hold     vss   sg13_lv_nmos  w=10u   l=0.13u  ng=5
XMhold_n    qp       qn       hold     vss   sg13_lv_nmos  w=10u   l=0.13u  ng=5

XMclk_t     track    clk_track tail    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XMclk_h     hold     clk_hold tail     vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2

* 5 units
XMtail      tail     tail_gate vss     vss   sg13_lv_nmos  w=10u   l=0.5u   ng=5

Cw_qp       qp       vss      3f
Cw_qn       qn       vss      3f

.ends div_cml_latch

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------

.subckt div_cml vdd vss ip in qp qn outp outn en nbias vcm

* clock coupling from the I tank
XCclk_p     ip       clk_p    cap_cmim  w=7u   l=7u
XCclk_n     in       clk_n    cap_cmim  w=7u   l=7u
XRclk_p     clk_p    vcm      vss      rppd  w=0.5u  l=24u
XRclk_n     clk_n    vcm      vss      rppd  w=0.5u  l=24u

* master and slave, slave output fed back inverted
Xmaster     vdd vss outn outp mid_p mid_n clk_p clk_n tail_gate  div_cml_latch
Xslave      vdd vss mid_p mid_n outp outn clk_n clk_p tail_gate  div_cml_latch

* ------------------------------------------------------------------------------
* Dummy input on the Q tank
* ------------------------------------------------------------------------------

* The two clock pairs of the divider are merged into one pair of twice the
* fingers. Each drain sits on a diode to vdd that holds it near the voltage of
* a latch's clock drain. Its width (8u) sets the I and Q tank loads equal
* within 1.5 % at tt, slow and fast.
XCdum_p     qp       dum_p    cap_cmim  w=7u   l=7u
XCdum_n     qn       dum_n    cap_cmim  w=7u   l=7u
XRdum_p     dum_p    vcm      vss      rppd  w=0.5u  l=24u
XRdum_n     dum_n    vcm      vss      rppd  w=0.5u  l=24u

XMdum_ckp   dum_dp   dum_p    dum_tail vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4
XMdum_ckn   dum_dn   dum_n    dum_tail vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4
XMdum_ldp   vdd      vdd      dum_dp   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4
XMdum_ldn   vdd      vdd      dum_dn   vss   sg13_lv_nmos  w=8u    l=0.13u  ng=4
XMdum_tail  dum_tail tail_gate vss     vss   sg13_lv_nmos  w=20u   l=0.5u   ng=10

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XMen_n      enb      en       vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMen_p      enb      en       vdd      vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1

* The pass gate is wide because the tails' Cgd kicks the tail gate when the
* tank swing starts, and a 1u gate at slow_cold took 20 ns to bleed it back.
XMpass_n    tail_gate en      nbias    vss   sg13_lv_nmos  w=4u    l=0.13u  ng=2
XMpass_p    tail_gate enb     nbias    vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=2
XMoff       tail_gate enb     vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

.ends div_cml
