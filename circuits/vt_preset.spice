* ==============================================================================
* vt_preset.spice   vtune preset ladder and window comparators
* ==============================================================================

.subckt vt_preset vdd vss vtune preset clk vt_low vt_high en

* ------------------------------------------------------------------------------
* Ladder, 48 units of 2.5 kOhm: taps at 12, 18 and 24 units (0.30, 0.45, 0.60 V)
* ------------------------------------------------------------------------------

* bottom unit shortened by the enable switch's resistance
XRl1  tlow   lbot   vss  rppd  w=0.5u  l=57.9u
XRl2  tmid   tlow   vss  rppd  w=0.5u  l=29.18u
XRl3  thigh  tmid   vss  rppd  w=0.5u  l=29.18u
XRl4  vdd    thigh  vss  rppd  w=0.5u  l=116.7u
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
* High comparator, NMOS StrongARM, evaluates while clk is low
* ------------------------------------------------------------------------------

XIcp  clkb  clk  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
XIcn  clkb  clk  vss  vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1

XHt   htail  clkb   vss    vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XH1   hx1    vtf    htail  vss  sg13_lv_nmos  w=1u    l=0.26u  ng=1
XH2   hx2    thigh  htail  vss  sg13_lv_nmos  w=1u    l=0.26u  ng=1
XH3   ho1    ho2    hx1    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XH4   ho2    ho1    hx2    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XH5   ho1    ho2    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XH6   ho2    ho1    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XH7   ho1    clkb   vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XH8   ho2    clkb   vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XH9   hx1    clkb   vdd    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1
XH10  hx2    clkb   vdd    vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1

* Inverters keep the latch's state-dependent load off the StrongARM outputs,
* which would otherwise give the comparator about 30 mV of hysteresis.
XHi1  hs       ho1  vdd vss  vtp_inv
XHi2  hr       ho2  vdd vss  vtp_inv
XHa   vt_high  hr   hq       vdd vss  vtp_nor2
XHb   hq       hs   vt_high  vdd vss  vtp_nor2

* ------------------------------------------------------------------------------
* Low comparator, PMOS StrongARM, evaluates while clk is low
* ------------------------------------------------------------------------------

XLt   ltail  clk    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XL1   lx1    vtf    ltail  vdd  sg13_lv_pmos  w=2u    l=0.26u  ng=1
XL2   lx2    tlow   ltail  vdd  sg13_lv_pmos  w=2u    l=0.26u  ng=1
XL3   lo1    lo2    lx1    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XL4   lo2    lo1    lx2    vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XL5   lo1    lo2    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XL6   lo2    lo1    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XL7   lo1    clk    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XL8   lo2    clk    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XL9   lx1    clk    vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
XL10  lx2    clk    vss    vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

XLi1  ls      lo1  vdd vss  vtp_inv
XLi2  lr      lo2  vdd vss  vtp_inv
XLa   vt_low  ls   lq      vdd vss  vtp_nand2
XLb   lq      lr   vt_low  vdd vss  vtp_nand2

.ends vt_preset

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
