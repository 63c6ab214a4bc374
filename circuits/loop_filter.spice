* ==============================================================================
* loop_filter.spice   series R-C1 and shunt C2 on vtune
* ==============================================================================

.subckt loop_filter vtune vss

* ------------------------------------------------------------------------------
* Zero resistor, 7.0 kOhm
* ------------------------------------------------------------------------------

XR1  vtune  zero  vss  rppd  w=2u  l=53.9u

* ------------------------------------------------------------------------------
* C1, 52 pF in eight 6.5 pF units
* ------------------------------------------------------------------------------

XC1  zero  vss  cap_cmim  w=65.77u  l=65.77u
XC2  zero  vss  cap_cmim  w=65.77u  l=65.77u
XC3  zero  vss  cap_cmim  w=65.77u  l=65.77u
XC4  zero  vss  cap_cmim  w=65.77u  l=65.77u
XC5  zero  vss  cap_cmim  w=65.77u  l=65.77u
XC6  zero  vss  cap_cmim  w=65.77u  l=65.77u
XC7  zero  vss  cap_cmim  w=65.77u  l=65.77u
XC8  zero  vss  cap_cmim  w=65.77u  l=65.77u

* ------------------------------------------------------------------------------
* C2, 1.60 pF
* ------------------------------------------------------------------------------

* The loop needs 2.6 pF in total on vtune, and about 1 pF of that is the QVCO's
* varactors, so this unit is trimmed once the QVCO's vtune load is measured.
XC9  vtune  vss  cap_cmim  w=32.61u  l=32.61u

.ends loop_filter
