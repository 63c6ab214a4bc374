* ==============================================================================
* mon_comp.spice   clocked comparator of the phase monitor
* ==============================================================================

.subckt mon_comp vdd vss inp inn clk out

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* At the 0.85 V input common mode a StrongARM input pair runs at a large
* overdrive and integrates only briefly, so its latch mismatch reached the
* input nearly undivided (about 3 mV sigma). This static stage carries the
* offset area and a gain of 5 to 9, and keeps the latch kickback off the filter.

* 96 um2 per device, 0.56 mV pair sigma for AVT 3.9 mV um
XMpin     prep   inn    psrc   vss   sg13_lv_nmos  w=64u  l=1.5u   ng=16
XMpip     pren   inp    psrc   vss   sg13_lv_nmos  w=64u  l=1.5u   ng=16

* resistor tail, as the block has no bias input
XRptail   psrc   vss    vss   rppd  w=0.5u  l=36u
XRprep    vdd    prep   vss   rppd  w=1.5u  l=168u
XRpren    vdd    pren   vss   rppd  w=1.5u  l=168u

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* weak tail, so the tail node falls slowly and the kick into the preamplifier stays small
XMtail    tail   clk    vss    vss   sg13_lv_nmos  w=1u   l=0.5u   ng=1

XMinp     midp   prep   tail   vss   sg13_lv_nmos  w=16u  l=0.5u   ng=8
XMinn     midn   pren   tail   vss   sg13_lv_nmos  w=16u  l=0.5u   ng=8

XMlatn1   decp   decn   midp   vss   sg13_lv_nmos  w=4u   l=0.5u   ng=2
XMlatn2   decn   decp   midn   vss   sg13_lv_nmos  w=4u   l=0.5u   ng=2
XMlatp1   decp   decn   vdd    vdd   sg13_lv_pmos  w=4u   l=0.5u   ng=2
XMlatp2   decn   decp   vdd    vdd   sg13_lv_pmos  w=4u   l=0.5u   ng=2

* reset
XMrstdp   decp   clk    vdd    vdd   sg13_lv_pmos  w=1u   l=0.26u  ng=1
XMrstdn   decn   clk    vdd    vdd   sg13_lv_pmos  w=1u   l=0.26u  ng=1
XMrstmp   midp   clk    vdd    vdd   sg13_lv_pmos  w=1u   l=0.26u  ng=1
XMrstmn   midn   clk    vdd    vdd   sg13_lv_pmos  w=1u   l=0.26u  ng=1

* ------------------------------------------------------------------------------
* Isolation inverters
* ------------------------------------------------------------------------------

* The latch loads its inputs differently in its two states, which turned into
* a decision-dependent offset of about 1 mV, so the decision nodes see only
* these two inverters, always in the same state during reset.
XMbpn     setp   decp   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XMbpp     setp   decp   vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMbnn     setn   decn   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XMbnp     setn   decn   vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u  ng=1

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* NOR pair, as the inverted decisions are active high; setp sets out
XMsp1     sy     setn   vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMsp2     out    outb   sy     vdd   sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMsn1     out    setn   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XMsn2     out    outb   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u  ng=1

XMrp1     ry     setp   vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMrp2     outb   out    ry     vdd   sg13_lv_pmos  w=1u   l=0.13u  ng=1
XMrn1     outb   setp   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u  ng=1
XMrn2     outb   out    vss    vss   sg13_lv_nmos  w=0.5u l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Wire loads, removed once drawn
* ------------------------------------------------------------------------------

Cw_prep   prep   vss   3f
Cw_pren   pren   vss   3f
Cw_decp   decp   vss   2f
Cw_decn   decn   vss   2f
Cw_out    out    vss   3f

.ends mon_comp
