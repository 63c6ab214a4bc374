* ==============================================================================
* mon_xor.spice   port-symmetric CML XOR of the I/Q phase monitor
* ==============================================================================

.subckt mon_xor vdd vss ap an bp bn outp outn nbias

* ------------------------------------------------------------------------------
* Shared loads
* ------------------------------------------------------------------------------

* The common resistor lowers the output common mode to about 0.85 V without
* changing the swing, which leaves the comparator's preamplifier its headroom.
* Load mismatch appears directly as output offset, hence the large loads.
XRcm      vdd    loadcm vss   rppd  w=4u  l=5u
XRoutp    loadcm outp   vss   rppd  w=4u  l=14u
XRoutn    loadcm outn   vss   rppd  w=4u  l=14u

* ------------------------------------------------------------------------------
* Lower pair level shift
* ------------------------------------------------------------------------------

* A source follower drops about 0.55 V, which leaves no room for the lower pair
* and its tail, so each lower input is taken through a resistor carrying a
* 25 uA sink (about 0.1 V drop), bypassed by a cap_cmim for the LO band. The
* lower pairs work nearly linearly, so an offset here averages out.
XRsap     ap     ap_low  vss  rppd  w=0.5u  l=7.5u
XRsan     an     an_low  vss  rppd  w=0.5u  l=7.5u
XRsbp     bp     bp_low  vss  rppd  w=0.5u  l=7.5u
XRsbn     bn     bn_low  vss  rppd  w=0.5u  l=7.5u

XCsap     ap     ap_low  cap_cmim  w=10u  l=10u
XCsan     an     an_low  cap_cmim  w=10u  l=10u
XCsbp     bp     bp_low  cap_cmim  w=10u  l=10u
XCsbn     bn     bn_low  cap_cmim  w=10u  l=10u

XMsap     ap_low  nbias  vss   vss   sg13_lv_nmos  w=1u   l=0.5u   ng=1
XMsan     an_low  nbias  vss   vss   sg13_lv_nmos  w=1u   l=0.5u   ng=1
XMsbp     bp_low  nbias  vss   vss   sg13_lv_nmos  w=1u   l=0.5u   ng=1
XMsbn     bn_low  nbias  vss   vss   sg13_lv_nmos  w=1u   l=0.5u   ng=1

* ------------------------------------------------------------------------------
* Cell 1, A on the upper quad, B on the lower pair
* ------------------------------------------------------------------------------

XM1t      tail1  nbias  vss    vss   sg13_lv_nmos  w=10u  l=0.5u   ng=5
XM1bp     x1p    bp_low tail1  vss   sg13_lv_nmos  w=8u   l=0.13u  ng=4
XM1bn     x1n    bn_low tail1  vss   sg13_lv_nmos  w=8u   l=0.13u  ng=4

* The offset between the two upper pairs of a cell sets the output offset
* (0.2 mV per mV), so they are four times the area of the lower pairs.
XM1pp     outp   ap     x1p    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8
XM1pn     outn   an     x1p    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8
XM1np     outn   ap     x1n    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8
XM1nn     outp   an     x1n    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8

* ------------------------------------------------------------------------------
* Cell 2, B on the upper quad, A on the lower pair
* ------------------------------------------------------------------------------

XM2t      tail2  nbias  vss    vss   sg13_lv_nmos  w=10u  l=0.5u   ng=5
XM2bp     x2p    ap_low tail2  vss   sg13_lv_nmos  w=8u   l=0.13u  ng=4
XM2bn     x2n    an_low tail2  vss   sg13_lv_nmos  w=8u   l=0.13u  ng=4

XM2pp     outp   bp     x2p    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8
XM2pn     outn   bn     x2p    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8
XM2np     outn   bp     x2n    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8
XM2nn     outp   bn     x2n    vss   sg13_lv_nmos  w=16u  l=0.26u  ng=8

* ------------------------------------------------------------------------------
* Wire loads, removed once drawn
* ------------------------------------------------------------------------------

Cw_outp   outp   vss   4f
Cw_outn   outn   vss   4f

.ends mon_xor
