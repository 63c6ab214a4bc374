* ==============================================================================
* qvco_core.spice   parallel-coupled PMOS LC QVCO, active part
* ==============================================================================

* ------------------------------------------------------------------------------
* One tank's active part
* ------------------------------------------------------------------------------

* The tank nodes p and n sit at 0 V through the coil's grounded centre tap, so
* every n+ junction here sees them only through a capacitor.

.subckt qvco_tank vdd vss p n gp gn sc vtune pb pt pbc vb1 vb2 vb3
+ boff0 boff1 boff2 bandb0 bandb1 bandb2 comp_en comp_enb

* core: 80 units, 4.0 mA, for 0.55 V peak differential on the 270 ohm loaded tank.
* The pair's 24 fingers keep each drain strip under Metal1's 0.3 mA at 125 C.
* The tank swings some 0.5 V below ground, so the pairs sit in wells on their own
* sources: on vdd their drain and gate junctions reached 1.8 V at fast.
XMtail   sx   pb   vdd  vdd  sg13_lv_pmos  w=480u  l=0.5u   ng=80
XMcore1  p    n    sx   sx   sg13_lv_pmos  w=64u   l=0.13u  ng=24
XMcore2  n    p    sx   sx   sg13_lv_pmos  w=64u   l=0.13u  ng=24

* coupling: 0.91 mA here plus the trim DAC's share, 1.38 mA in the pair at
* mid-code (m about 0.4). The tail sits on pt at about a quarter of the core's
* current density, so it stays saturated although sc rises to 0.9 V at slow.
XMctail  sc   pt   vdd  vdd  sg13_lv_pmos  w=403u  l=0.5u   ng=62
XMcpl1   p    gp   sc   sc   sg13_lv_pmos  w=16u   l=0.13u  ng=12
XMcpl2   n    gn   sc   sc   sg13_lv_pmos  w=16u   l=0.13u  ng=12

* compensation: a self-biased NMOS fed by its own 0.4 mA, reaching sc through
* Ccomp, so it acts at the second harmonic and takes no share of the coupling
* tail or of the trim DAC's steps. At 1.5 and 4 mA it raised the error of a
* coupling transistor four fingers wider by 6 to 17 % instead of lowering it,
* so the branch is the smallest that keeps the structure. Ccomp's bottom plate
* is on y, behind the switch.
XMcomps  x    pbc       vdd  vdd  sg13_lv_pmos  w=48u   l=0.5u   ng=8
XMcal    x    x         vss  vss  sg13_lv_nmos  w=6u    l=0.13u  ng=6
XCcomp   sc   y    cap_cmim  w=20u  l=20u
XMswn    y    comp_en   x    vss  sg13_lv_nmos  w=20u   l=0.13u  ng=4
XMswp    y    comp_enb  x    vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=4
* keeps y at x's level while the switch is open
XRy      y    x    vss  rppd  w=0.5u  l=40u

* ------------------------------------------------------------------------------
* Varactor sections
* ------------------------------------------------------------------------------

* three sections with gate biases 0.17 V apart spread the C-V step over the
* lock window; the channel sits on vtune, the gate on the tank through Cc.
* Cc and the varactor are scaled together, for 69 MHz of span over the window
* in band 0 at slow, so adjacent bands overlap by 20 MHz there. 100 um gate
* resistors with the gate's 1.25 pF filter the bias noise above 2.5 MHz.
XCc1p    p    g1p  cap_cmim  w=27.95u  l=27.95u
XCc1n    n    g1n  cap_cmim  w=27.95u  l=27.95u
XRb1p    g1p  vb1  vss  rppd  w=0.5u  l=100u
XRb1n    g1n  vb1  vss  rppd  w=0.5u  l=100u
XMv1p    vtune  g1p  vtune  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=20  rfmode=1
XMv1n    vtune  g1n  vtune  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=20  rfmode=1

XCc2p    p    g2p  cap_cmim  w=27.95u  l=27.95u
XCc2n    n    g2n  cap_cmim  w=27.95u  l=27.95u
XRb2p    g2p  vb2  vss  rppd  w=0.5u  l=100u
XRb2n    g2n  vb2  vss  rppd  w=0.5u  l=100u
XMv2p    vtune  g2p  vtune  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=20  rfmode=1
XMv2n    vtune  g2n  vtune  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=20  rfmode=1

XCc3p    p    g3p  cap_cmim  w=27.95u  l=27.95u
XCc3n    n    g3n  cap_cmim  w=27.95u  l=27.95u
XRb3p    g3p  vb3  vss  rppd  w=0.5u  l=100u
XRb3n    g3n  vb3  vss  rppd  w=0.5u  l=100u
XMv3p    vtune  g3p  vtune  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=20  rfmode=1
XMv3n    vtune  g3n  vtune  vss  sg13_lv_nmos  w=40u  l=0.5u  ng=20  rfmode=1

* ------------------------------------------------------------------------------
* Fixed capacitance and bank
* ------------------------------------------------------------------------------

* sets band 7 at the window's top to 2.71 GHz at slow with the rails' wiring
* counted; one bottom plate on each side, so p and n carry the same plate
* capacitance to the substrate
XCfix1   p    n    cap_cmim  w=16.20u  l=16.20u
XCfix2   n    p    cap_cmim  w=16.20u  l=16.20u

* A bank bit at 0 switches its pair in. When off, the switch's drains are
* pulled to vbank through the bias resistors, so its junctions stay reversed
* and its gate sees vbank plus 0.86 of the tank's swing, under the kit's
* 1.6 V, where vdd plus that swing reached 1.65 V at fast.
* Binary steps of 39 to 60 MHz at slow stay under the varactor span, sized with
* each switch drawn under its pair, whose wiring made bit 0 8 % too large. The
* switches are 1.9 times the width that the caps alone ask, which lifts band 0's
* swing at slow from 0.29 to 0.32 V.
XCb0p    p    a0   cap_cmim  w=11.04u  l=11.04u
XCb0n    n    c0   cap_cmim  w=11.04u  l=11.04u
XRa0     a0   boff0  vss  rppd  w=0.5u  l=40u
XRc0     c0   boff0  vss  rppd  w=0.5u  l=40u
XMsw0    a0   bandb0  c0  vss  sg13_lv_nmos  w=45u   l=0.13u  ng=15

XCb1p    p    a1   cap_cmim  w=15.49u  l=15.49u
XCb1n    n    c1   cap_cmim  w=15.49u  l=15.49u
XRa1     a1   boff1  vss  rppd  w=0.5u  l=40u
XRc1     c1   boff1  vss  rppd  w=0.5u  l=40u
XMsw1    a1   bandb1  c1  vss  sg13_lv_nmos  w=90u   l=0.13u  ng=30

XCb2p    p    a2   cap_cmim  w=21.64u  l=21.64u
XCb2n    n    c2   cap_cmim  w=21.64u  l=21.64u
XRa2     a2   boff2  vss  rppd  w=0.5u  l=40u
XRc2     c2   boff2  vss  rppd  w=0.5u  l=40u
XMsw2    a2   bandb2  c2  vss  sg13_lv_nmos  w=180u  l=0.13u  ng=60


.ends qvco_tank

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt qvco_core vdd vss ip in qp qn vtune band0 band1 band2
+ trim0 trim1 trim2 trim3 trim4 comp_en en pbias

* enable and gated bias
XMeni    enb   en    vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMenp    enb   en    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMpbn    pbias en    pb   vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2
XMpbp    pbias enb   pb   vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2
XMpboff  pb    en    vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1

XMcei    comp_enb  comp_en  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMcep    comp_enb  comp_en  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMpcn    pb    comp_en   pbc  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=1
XMpcp    pb    comp_enb  pbc  vdd  sg13_lv_pmos  w=4u  l=0.13u  ng=1
XMpcoff  pbc   comp_en   vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  ng=1

* bank controls
XMb0n    bandb0  band0  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMb0p    bandb0  band0  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMb1n    bandb1  band1  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMb1p    bandb1  band1  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMb2n    bandb2  band2  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMb2p    bandb2  band2  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* off-state level of the bank's switch nodes, 0.6 vdd, 12 uA while enabled
XMbken   bktop   enb    vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XRbk1    bktop   vbank  vss  rppd  w=0.5u  l=75u
XRbk2    vbank   vss    vss  rppd  w=0.5u  l=113u

* A driver's pull-up sources from vbank, so an off bit holds its switch nodes
* there. It only charges the bias resistors, so a weak device serves.
XMd0n    boff0   bandb0  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMd0p    boff0   bandb0  vbank  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMd1n    boff1   bandb1  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMd1p    boff1   bandb1  vbank  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMd2n    boff2   bandb2  vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMd2p    boff2   bandb2  vbank  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Varactor bias
* ------------------------------------------------------------------------------

* A shunt regulator holds its drain at a multiple of its replica's Vgs plus a
* chain drop. The replica is built from the varactor's own 2 um fingers, so
* the taps follow the varactor threshold over temperature and process instead
* of vdd. The chain current is Vgs over rhigh, whose falling resistance
* cancels part of the fall of Vgs. Both regulators draw from pb, so en cuts
* them.

* The replica's finger count sets the taps' slope, about -0.63 mV/K at tt with
* 22 fingers, which leaves +3.0 MHz of held-band drift at the preset vtune of
* 0.45 V with the present varactors. 40 fingers gave -1.0 mV/K and +13 MHz of
* drift there with varactors a quarter smaller.

* vb1 and vb2
XMvp12   vb2r  pb    vdd  vdd  sg13_lv_pmos   w=4u   l=0.5u  ng=1
XMvr12   vb2r  vg12  vss  vss  sg13_lv_nmos   w=44u  l=0.5u  ng=22  rfmode=1
XRvb12   vg12  vss   vss  rhigh  w=0.5u  l=8.1u
XRva12   vg12  vm12  vss  rppd   w=0.5u  l=21.73u
XRv1     vm12  vb1r  vss  rppd   w=0.5u  l=60.92u
XRv2     vb1r  vb2r  vss  rppd   w=0.5u  l=34.59u

* vb3 has a regulator of its own, because its source leaves saturation within
* 0.2 V of vdd and a shared one would pass that supply dependence on to vb1 and
* vb2. 5 um still leaves 9 uA in its replica at 1.14 V, ss and -40 C.
XMvp3    vb3r  pb    vdd  vdd  sg13_lv_pmos   w=5u   l=0.5u  ng=1
XMvr3    vb3r  vg3   vss  vss  sg13_lv_nmos   w=44u  l=0.5u  ng=22  rfmode=1
XRvb3    vg3   vss   vss  rhigh  w=0.5u  l=8.1u
XRva3    vg3   vm3   vss  rppd   w=0.5u  l=22.22u
XRv3     vm3   vb3r  vss  rppd   w=0.5u  l=128.86u

* Each tap reaches the gate resistors through a 660 kHz low-pass. A capacitor
* straight on a regulator output raises the noise near 1 MHz instead, because
* the shunt loop's output impedance rises with frequency there.
XRf1     vb1r  vb1   vss  rhigh  w=0.5u  l=36.8u
XRf2     vb2r  vb2   vss  rhigh  w=0.5u  l=36.8u
XRf3     vb3r  vb3   vss  rhigh  w=0.5u  l=36.8u
XCv1     vb1   vss   cap_cmim  w=40u  l=40u
XCv2     vb2   vss   cap_cmim  w=40u  l=40u
XCv3     vb3   vss   cap_cmim  w=40u  l=40u

* ------------------------------------------------------------------------------
* Tanks and coupling
* ------------------------------------------------------------------------------

* I takes Q direct and Q takes I inverted. The RC lag at the coupling gates
* leaves the I-leading mode as the only one with spare gain.
XRl1     qp    gip   vss  rppd  w=1u  l=3u
XRl2     qn    gin   vss  rppd  w=1u  l=3u
XRl3     in    gqp   vss  rppd  w=1u  l=3u
XRl4     ip    gqn   vss  rppd  w=1u  l=3u

Xtanki   vdd vss ip in gip gin sci vtune pb pt pbc vb1 vb2 vb3
+        boff0 boff1 boff2 bandb0 bandb1 bandb2 comp_en comp_enb  qvco_tank
Xtankq   vdd vss qp qn gqp gqn scq vtune pb pt pbc vb1 vb2 vb3
+        boff0 boff1 boff2 bandb0 bandb1 bandb2 comp_en comp_enb  qvco_tank

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* Offset binary: each cell steers 2^k * 31 uA to the I coupling tail when its
* bit is 1 and to the Q tail when 0, so mid-code 15.5 balances the tanks.

* The cells and both coupling tails take their gate from pt, a 54 uA diode at
* 2.25 uA/um instead of pb's 8.3 uA/um. On pb they were in triode at slow,
* with 0.14 V across the MSB cell and an MSB to LSB ratio of 12.9.
XMtref   tn    pb    vdd  vdd  sg13_lv_pmos  w=6.48u  l=0.5u   ng=2
XMtdn    tn    tn    vss  vss  sg13_lv_nmos  w=2u     l=0.5u   ng=1
XMtsink  pt    tn    vss  vss  sg13_lv_nmos  w=2u     l=0.5u   ng=1
XMtdp    pt    pt    vdd  vdd  sg13_lv_pmos  w=24u    l=0.5u   ng=4
XMptoff  pt    en    vdd  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1

* 31 uA an LSB. On the drawn core 21.6 uA gave 0.30 deg a code at slow, where
* the coupling pair's wells on sc and its 12 fingers lower the phase that a
* step of current buys, and +4.6 deg from code 16 against the 6 deg asked.
* Each cell is three 2-finger units of the common-centroid array.
XMt0     t0    pt    vdd  vdd  sg13_lv_pmos  w=13.8u  l=0.5u   ng=6
XMt1     t1    pt    vdd  vdd  sg13_lv_pmos  w=27.6u  l=0.5u   ng=12
XMt2     t2    pt    vdd  vdd  sg13_lv_pmos  w=55.2u  l=0.5u   ng=24
XMt3     t3    pt    vdd  vdd  sg13_lv_pmos  w=110.4u l=0.5u   ng=48
XMt4     t4    pt    vdd  vdd  sg13_lv_pmos  w=220.8u l=0.5u   ng=96

* switches sized for 50 mV at slow, which leaves the cells 0.19 V
XMt0i    sci   trimb0  t0  vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMt0q    scq   trim0   t0  vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=1
XMt1i    sci   trimb1  t1  vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=2
XMt1q    scq   trim1   t1  vdd  sg13_lv_pmos  w=4u   l=0.13u  ng=2
XMt2i    sci   trimb2  t2  vdd  sg13_lv_pmos  w=8u   l=0.13u  ng=4
XMt2q    scq   trim2   t2  vdd  sg13_lv_pmos  w=8u   l=0.13u  ng=4
XMt3i    sci   trimb3  t3  vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=8
XMt3q    scq   trim3   t3  vdd  sg13_lv_pmos  w=16u  l=0.13u  ng=8
XMt4i    sci   trimb4  t4  vdd  sg13_lv_pmos  w=32u  l=0.13u  ng=16
XMt4q    scq   trim4   t4  vdd  sg13_lv_pmos  w=32u  l=0.13u  ng=16

XMtb0n   trimb0  trim0  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtb0p   trimb0  trim0  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMtb1n   trimb1  trim1  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtb1p   trimb1  trim1  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMtb2n   trimb2  trim2  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtb2p   trimb2  trim2  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMtb3n   trimb3  trim3  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtb3p   trimb3  trim3  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMtb4n   trimb4  trim4  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMtb4p   trimb4  trim4  vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1


.ends qvco_core
