mon_seq output for I leading and lagging Q, and its load on the LO taps
* ==============================================================================
* mon_seq.sp   sequence detector output, settling and input load
* ==============================================================================

.include corner.spice
.include circuits/mon_seq.spice
.include stdcells.spice

.param phase=90  en_start=0  ac_ip=0  ac_in=0  ac_qp=0  ac_qn=0
.param lo_cm={vdd-0.3}  lo_amp=0.29  lo_freq=2.6e9

* ------------------------------------------------------------------------------
* Supply, bias and enable
* ------------------------------------------------------------------------------

Vdd       vdd      0        {vdd}
Vseq      vdd      vdd_seq  0

Ibias     vdd      nbias    50u
XMbias    nbias    nbias    0  0  sg13_lv_nmos  w=2u  l=0.5u  ng=1

* en rises at 2 ns through two kit inverters, or is high from the start
Ven       en_src   0   pulse({en_start*vdd} {vdd} 2n 100p 100p 1 2)
Ren       en_src   en_in    100
Xen1      en_mid   en_in    vdd  0  sg13g2_inv_1
Xen2      en       en_mid   vdd  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* LO buffer outputs, I leading Q by phase
* ------------------------------------------------------------------------------

Vip       sip      0   dc {lo_cm} ac {ac_ip} sin({lo_cm} {lo_amp} {lo_freq} 0 0 0)
Vin       sin      0   dc {lo_cm} ac {ac_in} sin({lo_cm} {lo_amp} {lo_freq} 0 0 180)
Vqp       sqp      0   dc {lo_cm} ac {ac_qp} sin({lo_cm} {lo_amp} {lo_freq} 0 0 {-phase})
Vqn       sqn      0   dc {lo_cm} ac {ac_qn} sin({lo_cm} {lo_amp} {lo_freq} 0 0 {180-phase})
Rip       sip      ip       250
Rin       sin      in       250
Rqp       sqp      qp       250
Rqn       sqn      qn       250
Cmix_ip   ip       0        150f
Cmix_in   in       0        150f
Cmix_qp   qp       0        150f
Cmix_qn   qn       0        150f

* current probes at the block pins
Vpin_ip   ip       ip_pin   0
Vpin_in   in       in_pin   0
Vpin_qp   qp       qp_pin   0
Vpin_qn   qn       qn_pin   0

* ------------------------------------------------------------------------------
* Detector, loaded by a logic input
* ------------------------------------------------------------------------------

Xseq      vdd_seq  0  ip_pin in_pin qp_pin qn_pin seq en nbias  mon_seq
Xload     seq_load seq      vdd  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Leading, lagging and input capacitance
* ------------------------------------------------------------------------------

.control
let results = vector(5)
let cap_ff  = vector(4)
let pins    = 0

* I leading Q
alterparam phase = 90
reset
tran 5p 30n 0 5p
let half_vdd = v(vdd)[0] / 2
meas tran seq_lead find v(seq) at=30n
meas tran t_en when v(en)=half_vdd rise=1
meas tran t_seq when v(seq)=half_vdd cross=last
meas tran i_lead avg i(Vseq) from=20n to=30n
let const.results[0] = seq_lead / half_vdd / 2
let const.results[1] = 1e9 * (t_seq - t_en)
let const.results[2] = 1e3 * i_lead

* I lagging Q, seq must stay low from enable on
alterparam phase = -90
reset
tran 5p 30n 0 5p
let half_vdd = v(vdd)[0] / 2
meas tran seq_lag_max max v(seq) from=0 to=30n
meas tran i_off avg i(Vseq) from=0.5n to=1.9n
let const.results[3] = seq_lag_max / half_vdd / 2
let const.results[4] = 1e6 * i_off

* small-signal load at the LO common mode, one pin at a time
alterparam en_start = 1
while pins < 4
  alterparam ac_ip = 0
  alterparam ac_in = 0
  alterparam ac_qp = 0
  alterparam ac_qn = 0
  if pins = 0
    alterparam ac_ip = 1
  end
  if pins = 1
    alterparam ac_in = 1
  end
  if pins = 2
    alterparam ac_qp = 1
  end
  if pins = 3
    alterparam ac_qn = 1
  end
  reset
  ac lin 1 2.6e9 2.6e9
  if pins = 0
    let y = i(Vpin_ip) / v(ip)
  end
  if pins = 1
    let y = i(Vpin_in) / v(in)
  end
  if pins = 2
    let y = i(Vpin_qp) / v(qp)
  end
  if pins = 3
    let y = i(Vpin_qn) / v(qn)
  end
  let const.cap_ff[pins] = 1e15 * imag(y) / (2 * pi * 2.6e9)
  let const.pins = pins + 1
end

setplot const
let seq_lead_level = results[0]
let settle_ns      = results[1]
let seq_ma         = results[2]
let seq_lag_peak   = results[3]
let off_ua         = results[4]
let cap_ip_ff      = cap_ff[0]
let cap_in_ff      = cap_ff[1]
let cap_qp_ff      = cap_ff[2]
let cap_qn_ff      = cap_ff[3]
echo "seq_lead_level = $&seq_lead_level"
echo "seq_lag_peak = $&seq_lag_peak"
echo "settle_ns = $&settle_ns"
echo "seq_ma = $&seq_ma"
echo "off_ua = $&off_ua"
echo "cap_ip_ff = $&cap_ip_ff"
echo "cap_in_ff = $&cap_in_ff"
echo "cap_qp_ff = $&cap_qp_ff"
echo "cap_qn_ff = $&cap_qn_ff"
.endc

.end
