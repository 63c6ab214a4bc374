mon_xor phase slope and offset through mon_select and mon_filter
* ==============================================================================
* mon_xor.sp   XOR phase slope and offset in both swap states
* ==============================================================================

.include corner.spice
.include circuits/mon_select.spice
.include circuits/mon_xor.spice
.include circuits/mon_filter.spice
.include circuits/mon_comp.spice
.include stdcells.spice

.param phase=90  swap=0  swap_to=0  t_swap=1
.param lo_cm={vdd-0.3}  lo_amp=0.29  lo_freq=2.6e9

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

Vdd       vdd      0        {vdd}
Vsel      vdd      vdd_sel  0
Vxor      vdd      vdd_xor  0

* nbias from a unit diode fed with 50 uA
Ibias     vdd      nbias    50u
XMbias    nbias    nbias    0  0  sg13_lv_nmos  w=2u  l=0.5u  ng=1

* swap changes to swap_to at t_swap with a 100 ps edge
Vswap     swap     0   pwl(0 {swap*vdd} {t_swap} {swap*vdd} {t_swap+0.1n} {swap_to*vdd})

* ------------------------------------------------------------------------------
* LO buffer outputs, I leading Q by phase
* ------------------------------------------------------------------------------

* 250 Ohm source and the 150 fF mixer load on every node
Vip       sip      0   sin({lo_cm} {lo_amp} {lo_freq} 0 0 0)
Vin       sin      0   sin({lo_cm} {lo_amp} {lo_freq} 0 0 180)
Vqp       sqp      0   sin({lo_cm} {lo_amp} {lo_freq} 0 0 {-phase})
Vqn       sqn      0   sin({lo_cm} {lo_amp} {lo_freq} 0 0 {180-phase})
Rip       sip      ip       250
Rin       sin      in       250
Rqp       sqp      qp       250
Rqn       sqn      qn       250
Cmix_ip   ip       0        150f
Cmix_in   in       0        150f
Cmix_qp   qp       0        150f
Cmix_qn   qn       0        150f

* ------------------------------------------------------------------------------
* Reference clock
* ------------------------------------------------------------------------------

Vref      ref_src  0   pulse(0 {vdd} 1n 100p 100p 6.054n 12.3077n)
Rref      ref_src  ref_in   50
Xclk1     ref_mid  ref_in   vdd  0  sg13g2_inv_1
Xclk2     clk      ref_mid  vdd  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Monitor path
* ------------------------------------------------------------------------------

Xsel      vdd_sel  0  ip in qp qn swap ap an bp bn nbias  mon_select
Xxor      vdd_xor  0  ap an bp bn xorp xorn nbias          mon_xor
Xfilter   xorp xorn fltp fltn 0                            mon_filter
Xcomp     vdd  0  fltp fltn clk comp_out                   mon_comp

* ------------------------------------------------------------------------------
* Phase sweep in both swap states
* ------------------------------------------------------------------------------

.control
* results are kept in the constants plot, which every later plot can read
let phases = vector(5)
let phases[0] = 85
let phases[1] = 88
let phases[2] = 90
let phases[3] = 92
let phases[4] = 95
let out_normal = vector(5)
let out_swap   = vector(5)
let skew       = vector(2)
let operating  = vector(4)
let residual   = vector(4)

* average over two reference cycles after four of settling
let t_from = 1e-9 + 4 * 12.3077e-9
let t_to   = t_from + 2 * 12.3077e-9

* swap test: set at a reference edge, read one to four cycles later
let t_change = t_from
let t_final  = t_change + 10 * 12.3077e-9
let t_stop   = t_final + 0.1e-9

let s = 0
while s < 2
  let k = 0
  while k < 5
    let ph = phases[k]
    let sw = s
    alterparam phase = $&ph
    alterparam swap = $&sw
    alterparam swap_to = $&sw
    reset
    tran 7.5p $&t_to 0 7.5p
    let vout = v(fltp) - v(fltn)
    meas tran vavg avg vout from=$&t_from to=$&t_to
    if s = 0
      let const.out_normal[k] = vavg
    else
      let const.out_swap[k] = vavg
    end

    * tap skew and block currents at 90 deg
    if k = 2
      meas tran i_sel avg i(Vsel) from=$&t_from to=$&t_to
      meas tran i_xor avg i(Vxor) from=$&t_from to=$&t_to
      let vcm = (v(fltp) + v(fltn)) / 2
      meas tran out_cm avg vcm from=$&t_from to=$&t_to
      let vi = v(ip) - v(in)
      let vq = v(qp) - v(qn)
      meas tran t_i when vi=0 rise=1 td=$&t_from
      meas tran t_q when vq=0 rise=1 td=t_i
      let const.skew[s] = (t_q - t_i) * 2.6e9 * 360 - 90
      if s = 0
        let const.operating[0] = 1e3 * i_sel
        let const.operating[1] = 1e3 * i_xor
        let const.operating[2] = out_cm
      end
    end
    let const.k = k + 1
  end
  let const.s = s + 1
end

* swap set at a reference edge at 92 deg, and the step's residual read one to
* four cycles later; a reading uses the decision of the cycle before it
alterparam phase = 92
alterparam swap = 0
alterparam swap_to = 1
alterparam t_swap = $&t_change
reset
tran 7.5p $&t_stop 0 7.5p
let vout = v(fltp) - v(fltn)
meas tran v_before find vout at=$&t_change
meas tran v_final find vout at=$&t_final
let swap_step = v_final - v_before
let j = 1
while j < 5
  let t_read = t_change + j * 12.3077e-9
  meas tran v_read find vout at=$&t_read
  let const.residual[j - 1] = (v_read - v_final) / swap_step
  let j = j + 1
end
let const.operating[3] = 1e3 * swap_step
setplot const

* least-squares slope, the phases are symmetric about 90 deg
let dx = phases - 90
let slope_normal  = 1e3 * mean(dx * out_normal) / mean(dx * dx)
let slope_swap    = 1e3 * mean(dx * out_swap) / mean(dx * dx)
let offset_normal = 1e3 * out_normal[2]
let offset_swap   = 1e3 * out_swap[2]
let zero_normal   = 90 - offset_normal / slope_normal
let zero_swap     = 90 - offset_swap / slope_swap
let zero_mean     = (zero_normal + zero_swap) / 2
let sign_ok       = (slope_normal * slope_swap) lt 0
let out_normal_mv = 1e3 * out_normal
let out_swap_mv   = 1e3 * out_swap
let skew_normal   = skew[0]
let skew_swap     = skew[1]
let select_ma     = operating[0]
let xor_ma        = operating[1]
let out_cm_v      = operating[2]
let residual_pct  = 100 * residual
let swap_step_mv  = operating[3]
let settle_1_pct  = residual_pct[0]
let settle_2_pct  = residual_pct[1]
let settle_3_pct  = residual_pct[2]
let settle_4_pct  = residual_pct[3]

echo "phases_deg: $&phases"
echo "out_normal_mv: $&out_normal_mv"
echo "out_swap_mv: $&out_swap_mv"
echo "slope_normal_mv_per_deg = $&slope_normal"
echo "slope_swap_mv_per_deg = $&slope_swap"
echo "offset_normal_mv = $&offset_normal"
echo "offset_swap_mv = $&offset_swap"
echo "zero_normal_deg = $&zero_normal"
echo "zero_swap_deg = $&zero_swap"
echo "zero_mean_deg = $&zero_mean"
echo "slope_sign_ok = $&sign_ok"
echo "tap_skew_normal_deg = $&skew_normal"
echo "tap_skew_swap_deg = $&skew_swap"
echo "select_ma = $&select_ma"
echo "xor_ma = $&xor_ma"
echo "out_cm_v = $&out_cm_v"
echo "swap_step_mv = $&swap_step_mv"
echo "swap_residual_1_pct = $&settle_1_pct"
echo "swap_residual_2_pct = $&settle_2_pct"
echo "swap_residual_3_pct = $&settle_3_pct"
echo "swap_residual_4_pct = $&settle_4_pct"
.endc

.end
