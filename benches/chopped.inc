* the block without its clock, chopped from the bench: phase 1 until tchop, then two phases at
* fchop, the slowest clock that the chop_frequency row allows, each high for half the period less a
* 10 ns gap, with 3 ns edges, following the supply through 1 kohm; node names as in halfvolt
.param fchop=2meg
vclock1 clock1 0 pulse(0 1 {tchop} 3n 3n {0.5 / fchop - 13n} {1 / fchop})
vclock2 clock2 0 pulse(0 1 {tchop + 0.5 / fchop} 3n 3n {0.5 / fchop - 13n} {1 / fchop})
bp1 p1_s 0 v = v(vdd_s) * (time < tchop ? 1 : v(clock1))
bp2 p2_s 0 v = v(vdd_s) * (time < tchop ? 0 : v(clock2))

.subckt halfvolt_chopped VDD VSS EN VSEL TRIM0 TRIM1 TRIM2 VREF IBIAS P1S P2S
xopen VDD VSS EN VSEL TRIM0 TRIM1 TRIM2 VREF IBIAS PG PG CG CG BG BG SD1 CKI ENN P1 P2 halfvolt_open
rp1 P1S P1 1k
rp2 P2S P2 1k
.ends
