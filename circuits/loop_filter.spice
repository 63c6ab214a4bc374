* ==============================================================================
* loop_filter.spice   series R-C1 and shunt C2 on vtune
* ==============================================================================

.subckt loop_filter vtune vss

* ------------------------------------------------------------------------------
* Zero resistor, 6.0 kOhm
* ------------------------------------------------------------------------------

XR1  vtune  zero  vss  rppd  w=2u  l=46.2u

* ------------------------------------------------------------------------------
* C1, 60 pF in eight 7.5 pF units
* ------------------------------------------------------------------------------

XC1  zero  vss  cap_cmim  w=70.65u  l=70.65u
XC2  zero  vss  cap_cmim  w=70.65u  l=70.65u
XC3  zero  vss  cap_cmim  w=70.65u  l=70.65u
XC4  zero  vss  cap_cmim  w=70.65u  l=70.65u
XC5  zero  vss  cap_cmim  w=70.65u  l=70.65u
XC6  zero  vss  cap_cmim  w=70.65u  l=70.65u
XC7  zero  vss  cap_cmim  w=70.65u  l=70.65u
XC8  zero  vss  cap_cmim  w=70.65u  l=70.65u

* ------------------------------------------------------------------------------
* C2, 0.60 pF
* ------------------------------------------------------------------------------

* The QVCO's varactors add 1.1 to 3.2 pF on vtune over the lock window, more than
* this unit, so C2 is kept small and the loop is designed on the measured total.
XC9  vtune  vss  cap_cmim  w=19.97u  l=19.97u

.ends loop_filter
