* ==============================================================================
* div_tspc.spice   TSPC divide-by-2 stage with reset
* ==============================================================================

.subckt div_tspc vdd vss clk out outb rst_n

* ------------------------------------------------------------------------------
* Flip-flop, qb fed back as data
* ------------------------------------------------------------------------------

* Near-minimum devices divide from 0.2 to 2.5 GHz at every corner, so all four
* stages of the chain share this size.

* input stage, transparent while clk is low
XP1  n1   qb     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XP2  s1   clk    n1   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN1  s1   qb     vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* precharged stage
XP3  s2   clk    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN2  s2   s1     n2   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN3  n2   clk    vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* output stage, the rst_n device opens the pull-down
XP4  qb   s2     vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN4  qb   clk    n3   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN5  n3   s2     n4   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XN6  n4   rst_n  vss  vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* Holds qb high statically, so out stays low with the clock stopped at either level.
XP5  qb   rst_n  vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

XP6  out   qb   vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XN7  out   qb   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XP7  outb  out  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XN8  outb  out  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* wire loads, removed once drawn
Cw_qb    qb    vss  0.5f
Cw_out   out   vss  2f
Cw_outb  outb  vss  1f

.ends div_tspc
