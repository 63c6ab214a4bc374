* ==============================================================================
* mon_filter.spice   two-pole RC filter of the phase monitor
* ==============================================================================

.subckt mon_filter inp inn outp outn vss

* ------------------------------------------------------------------------------
* First section
* ------------------------------------------------------------------------------

* 0.5 kOhm plus the 1 kOhm XOR load. The differential cap is split in two with
* opposite plates, so each side carries the same bottom-plate parasitic.
XR1p      inp    midp   vss   rppd  w=2u    l=3.5u
XR1n      inn    midn   vss   rppd  w=2u    l=3.5u
XC1a      midp   midn   cap_cmim  w=15u  l=15u
XC1b      midn   midp   cap_cmim  w=15u  l=15u

* ------------------------------------------------------------------------------
* Second section
* ------------------------------------------------------------------------------

* the comparator input adds about 0.35 pF to each side
XR2p      midp   outp   vss   rppd  w=0.5u  l=10u
XR2n      midn   outn   vss   rppd  w=0.5u  l=10u
XC2p      outp   vss    cap_cmim  w=10u  l=10u
XC2n      outn   vss    cap_cmim  w=10u  l=10u

.ends mon_filter
