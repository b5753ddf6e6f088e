* chopper phases held static where the clock does not run: phase 1 holds P1 high, phase 2 holds P2
* high, each following the supply through 1 kohm
.param phase=1
vphase phase 0 {phase}
bp1 p1_s 0 v = v(vdd_s) * (2 - v(phase))
bp2 p2_s 0 v = v(vdd_s) * (v(phase) - 1)
rp1 p1_s p1 1k
rp2 p2_s p2 1k
