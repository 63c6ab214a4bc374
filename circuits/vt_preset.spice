* ==============================================================================
* vt_preset.spice   vtune preset ladder and window comparators
* ==============================================================================

.subckt vt_preset vdd vss vtune preset clk vt_low vt_high en

* ------------------------------------------------------------------------------
* Ladder, 48 units of 2.5 kOhm: taps at 12, 18 and 24 units (0.30, 0.45, 0.60 V)
* ------------------------------------------------------------------------------

* 1 um wide, because at 0.5 um the taps moved by 1.0 mV sigma under mismatch.
* The bottom unit is shortened by the enable switch's resistance.
XRl1  tlow   lbot   vss  rppd  w=1u  l=115.8u
XRl2  tmid   tlow   vss  rppd  w=1u  l=58.36u
XRl3  thigh  tmid   vss  rppd  w=1u  l=58.36u
XRl4  vdd    thigh  vss  rppd  w=1u  l=233.4u
XSl   lbot   en     vss  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1

* hold the reference taps against comparator kickback
XCtl  tlow   vss  cap_cmim  w=25.8u  l=25.8u
XCth  thigh  vss  cap_cmim  w=25.8u  l=25.8u

* ------------------------------------------------------------------------------
* vtune to the comparators
* ------------------------------------------------------------------------------

* The comparators see vtune through a 200 ns low-pass, so their kickback, which
* comes every reference cycle, reaches vtune attenuated about a hundred times.
XRf   vtune  vtf   vss  rppd  w=0.5u  l=195u
XCf   vtf    vss   cap_cmim  w=36.4u  l=36.4u

* ------------------------------------------------------------------------------
* Preset
* ------------------------------------------------------------------------------

XIpp  presetb  preset  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XIpn  presetb  preset  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

* A second divider of the same 30:18 ratio carries 60 uA while preset is high,
* because the ladder alone would take several microseconds to charge vtune's 61 pF.
XSbt  btop   presetb  vdd  vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XRbt  btop   tmid     vss  rppd  w=2u  l=96.5u
XRbb  tmid   bbot     vss  rppd  w=2u  l=57.9u
XSbb  bbot   preset   vss  vss  sg13_lv_nmos  w=1.6u  l=0.13u  ng=1

XTn   vtune  preset   tmid  vss  sg13_lv_nmos  w=3u  l=0.13u  ng=1
XTp   vtune  presetb  tmid  vdd  sg13_lv_pmos  w=6u  l=0.13u  ng=2

* ------------------------------------------------------------------------------
* Window comparators, evaluate while clk is low
* ------------------------------------------------------------------------------

* vt_high goes high when vtune lies above thigh, vt_low when it lies below tlow.
* The preamplifiers are off with en low, as the ladder is.
XCh   vdd vss vtf   thigh clk en vt_high  vtp_comp_n
XCl   vdd vss tlow  vtf   clk en vt_low   vtp_comp_p

.ends vt_preset

* ------------------------------------------------------------------------------
* High comparator: NMOS preamplifier and StrongARM, out high when inp > inn
* ------------------------------------------------------------------------------

* StrongARMs with 8 um2 input pairs kicked the taps by 17 and 33 mV each cycle, and
* their trips still spread by 3.7 and 6.9 mV sigma at slow. A static preamplifier
* now carries the offset area and a gain of 5 to 7, and keeps the kick off the taps.

.subckt vtp_comp_n vdd vss inp inn clk en out

* 48 um2 a device, 0.80 mV pair sigma for the kit's 3.9 mV um, and wide
* enough to run in weak inversion at 5 uA
XPa   pa    inp   ps    vss  sg13_lv_nmos  w=48u   l=1u     ng=16
XPb   pb    inn   ps    vss  sg13_lv_nmos  w=48u   l=1u     ng=16

* Resistor tail and loads, as the block has no bias input. The tail carries
* about 10 uA and the loads drop about 0.5 V at slow.
XRps  ps    pe    vss   rppd  w=2u  l=123u
XSp   pe    en    vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
XRpa  vdd   pa    vss   rppd  w=1u  l=195u
XRpb  vdd   pb    vss   rppd  w=1u  l=195u

XIc1  clkb  clk   vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XIc2  clkb  clk   vss   vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

* 0.5 um long, as this pair's offset was the largest left behind the preamplifier
XT    tail  clkb  vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2
X1    x1    pb    tail  vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2
X2    x2    pa    tail  vss  sg13_lv_nmos  w=4u    l=0.5u   ng=2
X3    o1    o2    x1    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
X4    o2    o1    x2    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
X5    o1    o2    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
X6    o2    o1    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
X7    o1    clkb  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
X8    o2    clkb  vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
X9    x1    clkb  vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
X10   x2    clkb  vdd   vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

* Inverters keep the latch's state-dependent load off the StrongARM outputs,
* which would otherwise give the comparator about 30 mV of hysteresis.
XI1   s     o1    vdd vss  vtp_inv
XI2   r     o2    vdd vss  vtp_inv
XNa   out   r     q     vdd vss  vtp_nor2
XNb   q     s     out   vdd vss  vtp_nor2

.ends vtp_comp_n

* ------------------------------------------------------------------------------
* Low comparator: PMOS preamplifier and StrongARM, out high when inp > inn
* ------------------------------------------------------------------------------

.subckt vtp_comp_p vdd vss inp inn clk en out

* 24 um2 a device, 0.64 mV pair sigma for the kit's 2.2 mV um. At 8u/1.5u the
* pair ran in strong inversion with a gain of 2.9.
XQa   qa    inp   qs    vdd  sg13_lv_pmos  w=24u   l=1u     ng=8
XQb   qb    inn   qs    vdd  sg13_lv_pmos  w=24u   l=1u     ng=8

* The tail carries about 16 uA, and the loads hold the outputs near 0.4 V at slow,
* so the pair stays in saturation.
XIe   enb   en    vdd vss  vtp_inv
XSq   qe    enb   vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4
XRqs  qe    qs    vss   rppd  w=1u  l=80u
XRqa  qa    vss   vss   rppd  w=1u  l=180u
XRqb  qb    vss   vss   rppd  w=1u  l=180u

XT    tail  clk   vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
X1    x1    qa    tail  vdd  sg13_lv_pmos  w=4u    l=0.26u  ng=2
X2    x2    qb    tail  vdd  sg13_lv_pmos  w=4u    l=0.26u  ng=2
X3    o1    o2    x1    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
X4    o2    o1    x2    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
X5    o1    o2    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
X6    o2    o1    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
X7    o1    clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
X8    o2    clk   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
X9    x1    clk   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
X10   x2    clk   vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

XI1   s     o1    vdd vss  vtp_inv
XI2   r     o2    vdd vss  vtp_inv
XNa   out   s     q     vdd vss  vtp_nand2
XNb   q     r     out   vdd vss  vtp_nand2

.ends vtp_comp_p

* ------------------------------------------------------------------------------
* Latch gates
* ------------------------------------------------------------------------------

.subckt vtp_inv y a vdd vss
XP  y  a  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XN  y  a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
.ends vtp_inv

.subckt vtp_nand2 y a b vdd vss
XPA  y   a  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XPB  y   b  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XNA  y   a  n1   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XNB  n1  b  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
.ends vtp_nand2

.subckt vtp_nor2 y a b vdd vss
XPA  p1  a  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XPB  y   b  p1   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XNA  y   a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XNB  y   b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
.ends vtp_nor2
