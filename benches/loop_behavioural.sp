ampquadlo loop, behavioural reference
* ==============================================================================
* loop_behavioural.sp   closed loop on behavioural blocks
* ==============================================================================

* The oscillator and divider are one excess-phase integrator, the PFD is
* XSPICE logic with a 150 ps reset and the pump an expression, so the loop's
* dynamics can be checked in seconds against the transistor deck.

* ------------------------------------------------------------------------------
* Loop values
* ------------------------------------------------------------------------------

.param vdd=1.2
.param fref=81.25e6  ndiv=32  kvco=150e6  vlock=0.575
.param icp=400u  rz=7.0k  c1=52p  c2=2.6p
.param tstart=-300p  dvtune=-20m

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

Vref  ref  0  pulse(0 {vdd} 0 100p 100p {0.5/fref-100p} {1/fref})

* ------------------------------------------------------------------------------
* Oscillator and divider
* ------------------------------------------------------------------------------

* phi is the divider's excess phase in radians; its rising edge falls where
* 2 pi fref t + phi crosses a multiple of 2 pi, 50 ps after the reference's
* own 50 % point
Bphi  0  phi  I = 2*pi*kvco*(v(vtune)-vlock)/ndiv
Cphi  phi  0  1
Bdiv  div  0  V = vdd/2*(1 + tanh(40*sin(2*pi*fref*(time-50p) + v(phi))))

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------

Aadc   [ref div]  [dref ddiv]  in_bridge
Ahigh  one  high
Aup    one  dref  null  rst  up  upb  flop
Adn    one  ddiv  null  rst  dn  dnb  flop
Aand   [up dn]  rst  reset_gate
Adac   [up dn]  [upa dna]  out_bridge

.model in_bridge   adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model high        d_pullup
.model flop        d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model reset_gate  d_and(rise_delay=150p fall_delay=10p)
.model out_bridge  dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)

* ------------------------------------------------------------------------------
* Pump and filter
* ------------------------------------------------------------------------------

Bcp   0  vtune  I = icp*(v(upa) - v(dna))/vdd
Rz    vtune  zc  {rz}
C1    zc  0  {c1}
C2    vtune  0  {c2}

.ic v(vtune)={vlock+dvtune} v(zc)={vlock+dvtune} v(phi)={6.283185307*fref*tstart}

.control
set num_threads=1
tran 5p 1.2u 0 20p uic
write loop_behavioural.raw v(ref) v(div) v(vtune)
.endc
.end
