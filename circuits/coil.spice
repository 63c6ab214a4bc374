* ==============================================================================
* coil.spice   centre-tapped tank coil, pi model
* ==============================================================================

* Differential 2.0 nH and Q 10 at 2.6 GHz between p and n, centre tap ct to
* the tank's ground. Each half is 0.625 nH, coupled with k = 0.6, which gives
* 2 * 0.625n * (1 + 0.6) = 2.0 nH differentially. The series loss is split
* between the halves. Oxide and substrate loss sit at each port.

.subckt coil p n ct sub

* ------------------------------------------------------------------------------
* Windings
* ------------------------------------------------------------------------------

Lp      p    xp   0.625n
Rp      xp   ct   1.59
Ln      xn   n    0.625n
Rn      xn   ct   1.59
Kpn     Lp   Ln   0.6

* ------------------------------------------------------------------------------
* Oxide and substrate
* ------------------------------------------------------------------------------

Coxp    p    sp   30f
Rsubp   sp   sub  400
Coxn    n    sn   30f
Rsubn   sn   sub  400
Coxct   ct   sct  20f
Rsubct  sct  sub  400

.ends coil
