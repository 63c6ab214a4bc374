* ==============================================================================
* bias.spice   constant-gm bias, start-up and CML common mode
* ==============================================================================

.subckt bias vdd vss en mon_en pbias nbias nbias_mon vcm

* ------------------------------------------------------------------------------
* Enable inverters
* ------------------------------------------------------------------------------

XMen_n      enb      en       vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMen_p      enb      en       vdd      vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1
XMmon_n     mon_enb  mon_en   vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XMmon_p     mon_enb  mon_en   vdd      vdd   sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* XM1 and XM3 are the nbias and pbias unit devices themselves, so the taps hold
* the unit definition wherever the loop settles
XM1         nbias    nbias    vss      vss   sg13_lv_nmos  w=2u    l=0.5u   ng=1
XM2         pbias    nbias    nsrc     vss   sg13_lv_nmos  w=8u    l=0.5u   ng=4
XM3         pbias    pbias    vdd      vdd   sg13_lv_pmos  w=6u    l=0.5u   ng=2
XM4         nbias    pbias    vdd      vdd   sg13_lv_pmos  w=6u    l=0.5u   ng=2

* 2.6 kOhm sets 50 uA at tt with XM2 four times XM1
XRset       nsrc     vss      vss      rppd  w=2u    l=20u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* long weak pull-up, overpowered by XMst_sense once the core carries current
XMst_pull   start    enb      vdd      vdd   sg13_lv_pmos  w=0.5u  l=8u     ng=1
XMst_sense  start    nbias    vss      vss   sg13_lv_nmos  w=2u    l=0.5u   ng=1
XMst_kick   pbias    start    nbias    vss   sg13_lv_nmos  w=1u    l=0.5u   ng=1
XMst_off    start    enb      vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Shutdown clamps
* ------------------------------------------------------------------------------

XMoff_n     nbias    enb      vss      vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMoff_p     pbias    en       vdd      vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Monitor tap
* ------------------------------------------------------------------------------

XMmon_src   mon_drain pbias   vdd      vdd   sg13_lv_pmos  w=6u    l=0.5u   ng=2
XMmon_sw    nbias_mon mon_enb mon_drain vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2
XMmon_diode nbias_mon nbias_mon vss    vss   sg13_lv_nmos  w=2u    l=0.5u   ng=1
XMmon_off   nbias_mon mon_enb vss      vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
XMmon_en    nbias_mon enb     vss      vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ------------------------------------------------------------------------------
* Common mode divider
* ------------------------------------------------------------------------------

* three 20 kOhm sections give 2/3 vdd at 20 uA, the top one shortened by the
* switch's resistance
XMcm_sw     cm_top   enb      vdd      vdd   sg13_lv_pmos  w=4u    l=0.13u  ng=1
XRcm_top    cm_top   vcm      vss      rppd  w=0.5u  l=37u
XRcm_mid    vcm      cm_low   vss      rppd  w=0.5u  l=38u
XRcm_bot    cm_low   vss      vss      rppd  w=0.5u  l=38u

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------

XCnbias     nbias    vss      cap_cmim  w=30u  l=30u

* pbias is decoupled to vdd, so that supply steps move gate and source together
XCpbias     vdd      pbias    cap_cmim  w=20u  l=20u
XCmon       nbias_mon vss     cap_cmim  w=20u  l=20u
XCvcm       vcm      vss      cap_cmim  w=20u  l=20u

.ends bias
