* ==============================================================================
* ampquadlo.spice   quadrature LO PLL, analog top level
* ==============================================================================

* The control logic is not part of this netlist. Its controls are ports, and
* its inputs (div_out, in_window, vt_low, vt_high, comp_out, seq) are outputs.

.subckt ampquadlo vdd vss ref en vco_en cp_en preset mon_en mon_swap div_rst_n
+ band0 band1 band2 trim0 trim1 trim2 trim3 trim4 icp0 icp1 comp_en
+ loip loin loqp loqn div_out in_window vt_low vt_high comp_out seq vtune

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Xbias     vdd vss en mon_en pbias nbias nbias_mon vcm  bias

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

Xqvco     vdd vss ip in qp qn vtune band0 band1 band2
+         trim0 trim1 trim2 trim3 trim4 comp_en vco_en pbias  qvco_core
Xcoili    ip in vss vss  coil
Xcoilq    qp qn vss vss  coil

* ------------------------------------------------------------------------------
* LO buffers and mixer loads
* ------------------------------------------------------------------------------

Xbufi     vdd vss ip in loip loin vco_en nbias vcm  lo_buffer
Xbufq     vdd vss qp qn loqp loqn vco_en nbias vcm  lo_buffer

* mixer switch gates, 150 fF on each output node
Xmixip    loip  vss  cap_cmim  w=10u  l=10u
Xmixin    loin  vss  cap_cmim  w=10u  l=10u
Xmixqp    loqp  vss  cap_cmim  w=10u  l=10u
Xmixqn    loqn  vss  cap_cmim  w=10u  l=10u

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

Xdivcml   vdd vss ip in qp qn d2p d2n vco_en nbias vcm  div_cml
Xconv     vdd vss d2p d2n d2 nbias  cml2cmos
Xdiv4     vdd vss d2  d4  d4b  div_rst_n  div_tspc
Xdiv8     vdd vss d4  d8  d8b  div_rst_n  div_tspc
Xdiv16    vdd vss d8  d16 d16b div_rst_n  div_tspc
Xdiv32    vdd vss d16 div_out d32b div_rst_n  div_tspc

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------

Xpfd      vdd vss ref div_out up upb dn dnb in_window  pfd
Xcp       vdd vss up upb dn dnb vtune cp_en icp0 icp1  cp
Xfilter   vtune vss  loop_filter
Xpreset   vdd vss vtune preset ref vt_low vt_high en  vt_preset

* ------------------------------------------------------------------------------
* Quadrature monitor
* ------------------------------------------------------------------------------

Xmonsel   vdd vss loip loin loqp loqn mon_swap ap an bp bn nbias_mon  mon_select
Xmonxor   vdd vss ap an bp bn xp xn nbias_mon  mon_xor
Xmonflt   xp xn fp fn vss  mon_filter
Xmoncmp   vdd vss fn fp ref comp_out  mon_comp
Xmonseq   vdd vss loip loin loqp loqn seq mon_en nbias  mon_seq

.ends ampquadlo
