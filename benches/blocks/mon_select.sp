mon_select port routing in both swap states and its load on the LO taps
* ==============================================================================
* mon_select.sp   selector delays and input load in both swap states
* ==============================================================================

.include corner.spice
.include circuits/mon_select.spice
.include circuits/mon_xor.spice

.param swap=0  ac_ip=0  ac_in=0  ac_qp=0  ac_qn=0
.param lo_cm={vdd-0.3}  lo_amp=0.29  lo_freq=2.6e9

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd       vdd      0        {vdd}
Vsel      vdd      vdd_sel  0

Ibias     vdd      nbias    50u
XMbias    nbias    nbias    0  0  sg13_lv_nmos  w=2u  l=0.5u  ng=1

Vswap     swap     0        {swap*vdd}

* ------------------------------------------------------------------------------
* LO buffer outputs, I leading Q by 90 deg
* ------------------------------------------------------------------------------

Vip       sip      0   dc {lo_cm} ac {ac_ip} sin({lo_cm} {lo_amp} {lo_freq} 0 0 0)
Vin       sin      0   dc {lo_cm} ac {ac_in} sin({lo_cm} {lo_amp} {lo_freq} 0 0 180)
Vqp       sqp      0   dc {lo_cm} ac {ac_qp} sin({lo_cm} {lo_amp} {lo_freq} 0 0 -90)
Vqn       sqn      0   dc {lo_cm} ac {ac_qn} sin({lo_cm} {lo_amp} {lo_freq} 0 0 90)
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
* Selector, loaded by the XOR
* ------------------------------------------------------------------------------

Xsel      vdd_sel  0  ip_pin in_pin qp_pin qn_pin swap ap an bp bn nbias  mon_select
Xxor      vdd      0  ap an bp bn xorp xorn nbias                        mon_xor

* ------------------------------------------------------------------------------
* Delays and input capacitance in both states
* ------------------------------------------------------------------------------

.control
let delay_ps = vector(4)
let swing_v  = vector(2)
let sel_ma   = vector(2)
let cap_ff   = vector(8)
let s    = 0
let pins = 0

while s < 2
  let sw = s
  alterparam swap = $&sw
  alterparam ac_ip = 0
  alterparam ac_in = 0
  alterparam ac_qp = 0
  alterparam ac_qn = 0
  reset
  tran 5p 12n 0 5p
  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let va = v(ap) - v(an)
  let vb = v(bp) - v(bn)

  * A follows I and B follows Q, or A follows Q inverted and B follows I
  meas tran t_i when vi=0 rise=1 td=10n
  meas tran t_q when vq=0 rise=1 td=10n
  meas tran t_qbar when vq=0 fall=1 td=10n
  meas tran t_a when va=0 rise=1 td=t_i
  meas tran t_b when vb=0 rise=1 td=t_q
  meas tran t_a_swap when va=0 rise=1 td=t_qbar
  meas tran t_b_swap when vb=0 rise=1 td=t_i
  meas tran a_peak max va from=10n to=12n
  meas tran i_sel avg i(Vsel) from=10n to=12n
  if s = 0
    let const.delay_ps[0] = 1e12 * (t_a - t_i)
    let const.delay_ps[1] = 1e12 * (t_b - t_q)
  else
    let const.delay_ps[2] = 1e12 * (t_a_swap - t_qbar)
    let const.delay_ps[3] = 1e12 * (t_b_swap - t_i)
  end
  let const.swing_v[s] = a_peak
  let const.sel_ma[s]  = 1e3 * i_sel

  * small-signal load at the LO common mode, one pin at a time
  let const.pins = 0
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
    let const.cap_ff[4 * s + pins] = 1e15 * imag(y) / (2 * pi * 2.6e9)
    let const.pins = pins + 1
  end
  let const.s = s + 1
end

setplot const
let delay_a_normal_ps = delay_ps[0]
let delay_b_normal_ps = delay_ps[1]
let delay_a_swap_ps   = delay_ps[2]
let delay_b_swap_ps   = delay_ps[3]
let swing_normal_v    = swing_v[0]
let swing_swap_v      = swing_v[1]
let select_ma         = sel_ma[0]
let cap_ip_normal_ff  = cap_ff[0]
let cap_in_normal_ff  = cap_ff[1]
let cap_qp_normal_ff  = cap_ff[2]
let cap_qn_normal_ff  = cap_ff[3]
let cap_ip_swap_ff    = cap_ff[4]
let cap_in_swap_ff    = cap_ff[5]
let cap_qp_swap_ff    = cap_ff[6]
let cap_qn_swap_ff    = cap_ff[7]
echo "delay_a_normal_ps = $&delay_a_normal_ps"
echo "delay_b_normal_ps = $&delay_b_normal_ps"
echo "delay_a_swap_ps = $&delay_a_swap_ps"
echo "delay_b_swap_ps = $&delay_b_swap_ps"
echo "swing_normal_v = $&swing_normal_v"
echo "swing_swap_v = $&swing_swap_v"
echo "select_ma = $&select_ma"
echo "cap_ip_normal_ff = $&cap_ip_normal_ff"
echo "cap_in_normal_ff = $&cap_in_normal_ff"
echo "cap_qp_normal_ff = $&cap_qp_normal_ff"
echo "cap_qn_normal_ff = $&cap_qn_normal_ff"
echo "cap_ip_swap_ff = $&cap_ip_swap_ff"
echo "cap_in_swap_ff = $&cap_in_swap_ff"
echo "cap_qp_swap_ff = $&cap_qp_swap_ff"
echo "cap_qn_swap_ff = $&cap_qn_swap_ff"
.endc

.end
