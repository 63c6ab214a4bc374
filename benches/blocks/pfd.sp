phase-frequency detector pulse widths and lock window
* ==============================================================================
* pfd.sp   detector pulses and in_window at five phase offsets
* ==============================================================================

.include corner.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/pfd.spice
.include circuits/cp.spice
.include circuits/div_tspc.spice

.param tref     = 12.3077n
.param divdelay = 4n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vpfd   vddp   0  {vdd}
Vhigh  high   0  {vdd}
Vrst   rst_n  0  pwl(0 0 1n 0 1.05n {vdd})

* ------------------------------------------------------------------------------
* Reference through two kit inverters, divider output from a div_tspc stage
* ------------------------------------------------------------------------------

Vref   refsrc 0  pulse(0 {vdd} 4n 100p 100p {tref/2-100p} {tref})
Rref   refsrc refs  50
Xref1  refm  refs  vdd 0  sg13g2_inv_1
Xref2  ref   refm  vdd 0  sg13g2_inv_1

Vclk   clksrc 0  pulse(0 {vdd} {divdelay} 60p 60p {tref/4-60p} {tref/2})
Rclk   clksrc clk  100
Xdiv   vdd 0  clk  div  divb  rst_n  div_tspc

* ------------------------------------------------------------------------------
* Detector, loaded by the pump and the logic's flip-flop
* ------------------------------------------------------------------------------

Xdut   vddp 0  ref div  up upb dn dnb  in_window  pfd
Vvt    vtune  0  0.575
Xcp    vdd 0  up upb dn dnb  vtune  high  high 0  cp
Xflag  flag  ref  in_window  rst_n  vdd 0  sg13g2_dfrbpq_1

* Start the detector idle. With equal input frequencies its steady state would
* otherwise depend on the latch states that the operating point happens to pick.
.ic v(xdut.upn)={vdd} v(xdut.dnn)={vdd}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* divider edge against reference edge with the sources aligned
tran 2p 52n 0 10p
let vhalf = mean(v(high)) / 2
let t0 = 4e-9 + 3 * 12.3077e-9 - 1e-9
set vh = $&vhalf
set t0 = $&t0
meas tran t_ref  when v(ref)=$vh  rise=1  td=$t0
meas tran t_div  when v(div)=$vh  rise=1  td=$t0
let skew = t_div - t_ref
set skew = $&skew

* A positive offset has the reference leading, so UP is the longer pulse.
set names = ( m2 m05 0 p05 p2 )
set index = 1
foreach offset -2e-9 -0.5e-9 0 0.5e-9 2e-9
  let delay = 4e-9 - $skew + $offset
  alterparam divdelay = $&delay
  reset
  tran 2p 52n 0 10p
  let t1 = $t0 - 2.5e-9
  let t_read = $t0 + 12.3077e-9 - 0.5e-9
  meas tran t_ref   when v(ref)=$vh  rise=1  td=$&t1
  meas tran t_div   when v(div)=$vh  rise=1  td=$&t1
  meas tran t_up    when v(upb)=$vh  fall=1  td=$&t1
  meas tran t_upe   when v(upb)=$vh  rise=1  td=$&t_up
  meas tran t_dn    when v(dn)=$vh   rise=1  td=$&t1
  meas tran t_dne   when v(dn)=$vh   fall=1  td=$&t_dn
  meas tran window  find v(in_window)  at=$&t_read
  meas tran i_pfd   avg  i(Vpfd)  from=$&t1 to=$&t_read
  if t_upe > t_up
    let offset_ps = (t_div - t_ref) * 1e12
    let up_ps = (t_upe - t_up) * 1e12
    let dn_ps = (t_dne - t_dn) * 1e12
    let width_error_ps = up_ps - dn_ps - offset_ps
    let reset_ps = up_ps
    if dn_ps < up_ps
      let reset_ps = dn_ps
    end
    let in_window_bit = window gt $vh
    let current_ma = -i_pfd * 1e3
    echo "offset_ps_$names[$index] = $&offset_ps"
    echo "up_ps_$names[$index] = $&up_ps"
    echo "dn_ps_$names[$index] = $&dn_ps"
    echo "width_error_ps_$names[$index] = $&width_error_ps"
    echo "reset_ps_$names[$index] = $&reset_ps"
    echo "in_window_$names[$index] = $&in_window_bit"
    echo "current_ma_$names[$index] = $&current_ma"
  end
  let next = $index + 1
  set index = $&next
end
.endc
.end
