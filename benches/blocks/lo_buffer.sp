lo_buffer block: swing, gain, input capacitance and current at 2.6 GHz
* ==============================================================================
* lo_buffer.sp   LO buffer block bench
* ==============================================================================

.include corner.spice
.include circuits/bias.spice
.include circuits/lo_buffer.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vsense   vdd      vdd_buf  0
Ven      en       0        {vdd}
Ven_buf  en_buf   0        {vdd}
Xbias    vdd 0 en en pbias nbias nbias_mon vcm  bias

* ------------------------------------------------------------------------------
* Tank drive, 160 Ohm per side
* ------------------------------------------------------------------------------

Vtank_p  src_p    0        dc 0  sin(0  0.35 2.6g)  ac  0.5
Vtank_n  src_n    0        dc 0  sin(0 -0.35 2.6g)  ac -0.5
Rtank_p  src_p    tank_p   160
Rtank_n  src_n    tank_n   160
Viin_p   tank_p   inp      0
Viin_n   tank_n   inn      0

Xdut     vdd_buf 0 inp inn outp outn en_buf nbias vcm  lo_buffer

* ------------------------------------------------------------------------------
* Mixer gates and monitor loads
* ------------------------------------------------------------------------------

XCmix_p  outp     0        cap_cmim  w=10u    l=10u
XCmix_n  outn     0        cap_cmim  w=10u    l=10u
XCmon_p  outp     0        cap_cmim  w=4.47u  l=4.47u
XCmon_n  outn     0        cap_cmim  w=4.47u  l=4.47u

.control
set num_threads=1

* small-signal input admittance per side
ac lin 1 2.6g 2.6g
let y_in     = i(Viin_p) / v(inp)
let cin_ff   = imag(y_in) / (2 * pi * 2.6e9) * 1e15
let rin_kohm = 1 / real(y_in) / 1e3
let gain_ac  = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
echo "gain_ac = $&gain_ac"

* large signal
tran 5p 12n 0 5p
let out_diff = v(outp) - v(outn)
let in_diff  = v(inp) - v(inn)
let out_max  = 0
let in_max   = 0
let supply   = 0
meas tran out_max max out_diff from=8n to=12n
meas tran out_min min out_diff from=8n to=12n
meas tran in_max max in_diff from=8n to=12n
meas tran in_min min in_diff from=8n to=12n
meas tran out_cm avg v(outp) from=8n to=12n
meas tran out_low min v(outp) from=8n to=12n
meas tran supply avg i(Vsense) from=8n to=12n

* fundamental of tank voltage and current over 10 input cycles
let omega = 2 * pi * 2.6e9
let in_vc = v(inp) * cos(omega * time)
let in_vs = v(inp) * sin(omega * time)
let in_ic = i(Viin_p) * cos(omega * time)
let in_is = i(Viin_p) * sin(omega * time)
meas tran a_vc integ in_vc from=8n to=11.846154n
meas tran a_vs integ in_vs from=8n to=11.846154n
meas tran a_ic integ in_ic from=8n to=11.846154n
meas tran a_is integ in_is from=8n to=11.846154n
if out_max > 0 & in_max > 0 & supply > 0
  let swing_pk_diff  = (out_max - out_min) / 2
  let gain_large     = (out_max - out_min) / (in_max - in_min)
  let supply_ma      = supply * 1e3
  let cin_large_ff   = (a_ic * a_vs - a_is * a_vc) / (a_vc^2 + a_vs^2) / omega * 1e15
  let rin_large_kohm = (a_vc^2 + a_vs^2) / (a_ic * a_vc + a_is * a_vs) / 1e3
  echo "swing_pk_diff = $&swing_pk_diff"
  echo "gain_large = $&gain_large"
  echo "out_cm = $&out_cm"
  echo "out_low = $&out_low"
  echo "supply_ma = $&supply_ma"
  echo "cin_large_ff = $&cin_large_ff"
  echo "rin_large_kohm = $&rin_large_kohm"
end

* disabled
alter Ven_buf dc = 0
op
let off_supply_ua = i(Vsense) * 1e6
echo "off_supply_ua = $&off_supply_ua"
.endc

.end
