===============
ampquadlo model
===============

The loop model is not built yet. This description holds the rules that it must
follow beyond the plan's edge-by-edge loop with per-corner fits.

1. Loop gain over the lock window
=================================

Bandwidth and phase margin are reported at the worst lock point, not at an
averaged Kvco (design review case S4). The model samples the tuning curve at
most 0.1 V apart over 0.30 to 0.85 V in every band that the band search can
leave the loop in, and reports the bandwidth furthest from 2 MHz and the
smallest phase margin over those points. C2 is taken as the filter's own
capacitor plus the QVCO's load on vtune at each point (0.78 pF at tt and
0.75 V, from the loop bench's vtune load run).
