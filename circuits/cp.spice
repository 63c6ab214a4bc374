* ==============================================================================
* cp.spice   current-steering charge pump with V/R reference
* ==============================================================================

.subckt cp vdd vss up upb dn dnb out en icp0 icp1

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XIenp  enb  en  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XIenn  enb  en  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Amplifier bias, 5 uA units
* ------------------------------------------------------------------------------

XSb   rbias  enb    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1
XRb   rbias  nb     vss  rppd  w=0.5u  l=290u
XMb1  nb     nb     vss  vss  sg13_lv_nmos  w=2u  l=1u  ng=1
XMb2  pb     nb     vss  vss  sg13_lv_nmos  w=2u  l=1u  ng=1
XMb3  pb     pb     vdd  vdd  sg13_lv_pmos  w=4u  l=1u  ng=1
XSnb  nb     enb    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XSpb  pb     en     vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* V/R reference
* ------------------------------------------------------------------------------

* vx = vdd/4 from four equal units, so the pump current is a resistor ratio times vdd
XRx1  vdd   vx    vss  rppd  w=0.5u  l=345u
XRx2  vx    vxb   vss  rppd  w=0.5u  l=115u
XSx   vxb   en    vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=1

* PMOS pair, because vx sits near 0.3 V. The long loads sit near the output's
* level, which keeps the systematic offset under 5 mV.
XA1t  a1t   pb    vdd  vdd  sg13_lv_pmos  w=4u  l=1u  ng=1
XA1a  a1d   vx    a1t  vdd  sg13_lv_pmos  w=2u  l=1u  ng=1
XA1b  vrg   s     a1t  vdd  sg13_lv_pmos  w=2u  l=1u  ng=1
XA1c  a1d   a1d   vss  vss  sg13_lv_nmos  w=0.5u  l=3u  ng=1
XA1d  vrg   a1d   vss  vss  sg13_lv_nmos  w=0.5u  l=3u  ng=1
XSvr  vrg   enb   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* follower wide and near weak inversion, so its gate stays inside the
* amplifier's output range at slow
XMvr  pbias vrg   s    vss  sg13_lv_nmos  w=20u  l=0.5u  ng=2
XP0   pbias pbias vdd  vdd  sg13_lv_pmos  w=16u  l=0.5u  ng=2
XSpu  pbias en    vdd  vdd  sg13_lv_pmos  w=1u  l=0.13u  ng=1

* icp code sets the reference resistor: 3, 1 and 2 units of 3.2 uA, 12.9 uA at
* code 01. Equal lengths and switch widths in proportion keep the code steps a
* ratio. The unit is set with the extracted QVCO's Kvco for 1.4 to 2.6 MHz of
* bandwidth with 8 % of room at each limit. The detector's local gain, about 1.5
* to 1.7 times this current in charge a second of offset, is lowest at the
* window's low edge, so the unit is 0.72 of the 4.43 uA that the pump's current
* alone had asked.
XRr0  s     r0    vss  rppd  w=1.5u  l=179u
XSr0  r0    en    vss  vss  sg13_lv_nmos  w=6u  l=0.13u  ng=2
XRr1  s     r1    vss  rppd  w=0.5u  l=179u
XSr1  r1    icp0  vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1
XRr2  s     r2    vss  rppd  w=1u    l=179u
XSr2  r2    icp1  vss  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Pump, 20 times the reference
* ------------------------------------------------------------------------------

* Each switch has 20 fingers, so that the replica below is one finger of each.
* The switches steer into the dummy node vd while UP or DN is off.
XMp   sp    pbias  vdd  vdd  sg13_lv_pmos  w=320u  l=0.5u  ng=40
XSu   out   upb    sp   vdd  sg13_lv_pmos  w=14u  l=0.13u  ng=20
XSud  vd    up     sp   vdd  sg13_lv_pmos  w=14u  l=0.13u  ng=20

* The DN source is 3 um long and its switches 8 um wide, so that the one-finger
* replica matches within about 1.5 % rms with mismatch (4 % at 0.5 um).
XMn   sn    nbias  vss  vss  sg13_lv_nmos  w=200u  l=3u    ng=20
XSd   out   dn     sn   vss  sg13_lv_nmos  w=8u  l=0.13u  ng=20
XSdd  vd    dnb    sn   vss  sg13_lv_nmos  w=8u  l=0.13u  ng=20
XSnd  nbias enb    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Replica and DN servo
* ------------------------------------------------------------------------------

* One twentieth of the pump with its switches on. The servo moves nbias until xr
* sits at out, where the replica's UP and DN currents are equal, so the pump's are
* too at every vtune.
XPr   xp    pbias  vdd  vdd  sg13_lv_pmos  w=16u  l=0.5u  ng=2
XSur  xr    vss    xp   vdd  sg13_lv_pmos  w=0.7u  l=0.13u  ng=1
XSdr  xr    vdd    xn   vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1
XNr   xn    nbias  vss  vss  sg13_lv_nmos  w=10u  l=3u  ng=1

* rail-to-rail transconductor with both pairs summed into one output
XA2tn  a2tn  nb    vss  vss  sg13_lv_nmos  w=4u  l=1u  ng=2
XA2tp  a2tp  pb    vdd  vdd  sg13_lv_pmos  w=8u  l=1u  ng=2
XA2n1  a21   xr    a2tn vss  sg13_lv_nmos  w=4u  l=0.5u  ng=1
XA2n2  a22   out   a2tn vss  sg13_lv_nmos  w=4u  l=0.5u  ng=1
XA2p1  b21   xr    a2tp vdd  sg13_lv_pmos  w=8u  l=0.5u  ng=1
XA2p2  b22   out   a2tp vdd  sg13_lv_pmos  w=8u  l=0.5u  ng=1
XA2d1  a21   a21   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=1
XA2d2  a22   a22   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=1
XA2d3  b21   b21   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=1
XA2d4  b22   b22   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=1
XA2x1  b21   a22   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=1
XA2x2  a21   b22   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=1
XA2o1  nbias a21   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=1
XA2o2  nbias b21   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=1

* sets the servo's dominant pole
XCn   nbias  vss  cap_cmim  w=58u  l=58u

* Without these the replica's gain of about 60 left its own pole near 15 MHz
* inside the crossover, and the servo crossed over at 20 to 50 MHz with 10 deg of
* margin or less. Above the zero of Rz and Cc, near 0.8 MHz, Rz ties nbias to the
* replica node and lowers that gain, so nbias stays the one pole through the
* crossover of 3 to 23 MHz. Cc's bottom plate sits on nz, away from the replica
* node.
XRz   nbias  nz    vss  rppd  w=0.5u  l=100u
XCc   xr     nz    cap_cmim  w=50u  l=50u

* ------------------------------------------------------------------------------
* Dummy branch follower
* ------------------------------------------------------------------------------

XA3tn  a3tn  nb    vss  vss  sg13_lv_nmos  w=4u  l=1u  ng=2
XA3tp  a3tp  pb    vdd  vdd  sg13_lv_pmos  w=8u  l=1u  ng=2
XA3n1  a31   out   a3tn vss  sg13_lv_nmos  w=4u  l=0.5u  ng=1
XA3n2  vd    vd    a3tn vss  sg13_lv_nmos  w=4u  l=0.5u  ng=1
XA3n3  a31   a31   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=1
XA3n4  vd    a31   vdd  vdd  sg13_lv_pmos  w=4u  l=0.5u  ng=1
XA3p1  b31   out   a3tp vdd  sg13_lv_pmos  w=8u  l=0.5u  ng=1
XA3p2  vd    vd    a3tp vdd  sg13_lv_pmos  w=8u  l=0.5u  ng=1
XA3p3  b31   b31   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=1
XA3p4  vd    b31   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=1
XCd    vd    vss   cap_cmim  w=36u  l=36u

* wire loads, removed once drawn
Cw_out  out  vss  10f
Cw_sp   sp   vss  5f
Cw_sn   sn   vss  5f
Cw_vd   vd   vss  5f

.ends cp
