ibias: IBIAS over -40 to 85 C and a load node of 0.3 to 1.2 V
.include dut.inc
.include phases.inc
.include nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) i(vload) i(vreplica) v(vdd) v(sd1) v(xdut.vr05)
tran 0.2u 150u uic
meas tran ibias_powerup_a avg i(vload) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point
reset
dc vload 0.3 1.2 0.3 temp -40 85 5
let iload = i(vload)
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
set wr_singlescale
set wr_vecnames
wrdata ibias.dat v(vref) id1 tap iload
.endc
