line: VDD from 1.62 to 1.98 V after power-up
.include dut.inc
.include phases.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd} 100u {vdd} 110u 1.62 150u 1.62 350u 1.98 360u 1.98)
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) v(vdd) i(vreplica) v(sd1) v(xdut.vr05)
tran 0.2u 360u uic
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vdd) v(vref) id1 tap
.endc
