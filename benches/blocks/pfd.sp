phase-frequency detector pulse widths and lock window
* ==============================================================================
* pfd.sp   detector pulses and in_window from -6 to +6 ns
* ==============================================================================

.include corner.spice
.include stdcells.spice
.include circuits/pfd.spice
.include circuits/cp.spice
.include circuits/div_tspc.spice

* A positive offset has the reference leading, so UP is the longer pulse. Each
* run starts 3 ns before the leading edge of its first cycle, as if the offset
* had always held. The lagging input may already be high then, so the detector's
* latches and the divider stage start in the matching state.
.param tref   = 12.3077n
.param offset = 0
.param skew   = 0
.param flag0  = 0
.param lead   = 3n
.param refup  = {offset < -tref/4 ? 1 : 0}
.param divup  = {offset > tref/4 ? 1 : 0}
.param tdref  = {lead + max(-offset, 0) + skew - 50p - refup*tref}
.param tdclk  = {lead + max(offset, 0) - divup*tref/2 - 110p}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd    vdd    0  {vdd}
Vpfd   vddp   0  {vdd}
Vhigh  high   0  {vdd}

* ------------------------------------------------------------------------------
* Reference through two kit inverters, divider output from a div_tspc stage
* ------------------------------------------------------------------------------

Vref   refsrc 0  pulse(0 {vdd} {tdref} 100p 100p {tref/2-100p} {tref})
Rref   refsrc refs  50
Xref1  refm  refs  vdd 0  sg13g2_inv_1
Xref2  ref   refm  vdd 0  sg13g2_inv_1

Vclk   clksrc 0  pulse(0 {vdd} {tdclk} 60p 60p {tref/4-60p} {tref/2})
Rclk   clksrc clk  100
Xdiv   vdd 0  clk  div  divb  high  div_tspc

* ------------------------------------------------------------------------------
* Detector, loaded by the pump and the logic's flip-flop
* ------------------------------------------------------------------------------

Xdut   vddp 0  ref div  up upb dn dnb  in_window  pfd
Vvt    vtune  0  0.575
Xcp    vdd 0  up upb dn dnb  vtune  high  high 0  cp
Xflag  flag  ref  in_window  high  vdd 0  sg13g2_dfrbpq_1

* detector idle, with the latch of a high input already reset
.ic v(xdut.upn)={vdd} v(xdut.ub)={vdd*(1-refup)} v(xdut.uc)={vdd*refup}
.ic v(xdut.dnn)={vdd} v(xdut.db)={vdd*(1-divup)} v(xdut.dc)={vdd*divup}
.ic v(xdiv.qb)={vdd*(1-divup)}

* the window flag starts at flag0, so a flag that is not sampled keeps it
.ic v(in_window)={vdd*flag0} v(xdut.wq)={vdd*(1-flag0)}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1

* divider edge against reference edge at zero offset, taken out of the rest
tran 2p 20n 0 10p
let vhalf = mean(v(high)) / 2
set vh = $&vhalf
meas tran t_ref  when v(ref)=$vh  rise=1  td=10e-9
meas tran t_div  when v(div)=$vh  rise=1  td=10e-9
let skew = t_div - t_ref
alterparam skew = $&skew

* The third cycle is measured, and the flag is read 3 ns after its first edge.
* The supply current is the mean over the cycle before it.
set names = ( m6 m55 m2 m05 zero p05 p2 p55 p6 )
foreach start 0 1
  alterparam flag0 = $start
  set index = 1
  foreach offset -6e-9 -5.5e-9 -2e-9 -0.5e-9 0 0.5e-9 2e-9 5.5e-9 6e-9
    alterparam offset = $offset
    reset
    tran 2p 35n 0 10p
    let t1 = 3e-9 + 2 * 12.3077e-9 - 0.5e-9
    let t_read = t1 + 3.5e-9
    meas tran t_ref     when v(ref)=$vh  rise=1  td=$&t1
    meas tran t_div     when v(div)=$vh  rise=1  td=$&t1
    meas tran t_up      when v(upb)=$vh  fall=1  td=$&t1
    meas tran t_upe     when v(upb)=$vh  rise=1  td=$&t_up
    meas tran t_dn      when v(dn)=$vh   rise=1  td=$&t1
    meas tran t_dne     when v(dn)=$vh   fall=1  td=$&t_dn
    let t_first = t_up
    if t_dn < t_up
      let t_first = t_dn
    end
    meas tran window    find v(in_window)  at=$&t_read
    let t0 = t1 - 12.3077e-9
    meas tran i_pfd     avg  i(Vpfd)  from=$&t0 to=$&t1
    meas tran t_sample  when v(xdut.wclk)=$vh  rise=1  td=$&t_first
    let offset_ps = (t_div - t_ref) * 1e12
    let up_ps = (t_upe - t_up) * 1e12
    let dn_ps = (t_dne - t_dn) * 1e12
    let width_error_ps = up_ps - dn_ps - offset_ps
    let sample_ps = (t_sample - t_first) * 1e12
    let in_window_bit = window gt $vh
    let current_ma = -i_pfd * 1e3
    set case = $names[$index]_from$start
    echo "offset_ps_$case = $&offset_ps"
    echo "up_ps_$case = $&up_ps"
    echo "dn_ps_$case = $&dn_ps"
    echo "width_error_ps_$case = $&width_error_ps"
    echo "sample_ps_$case = $&sample_ps"
    echo "in_window_$case = $&in_window_bit"
    echo "current_ma_$case = $&current_ma"
    let next = $index + 1
    set index = $&next
  end
end
.endc
.end
