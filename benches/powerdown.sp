powerdown: EN dropped for 200 us at four points of the clock's cycle, 50 us after each rise
.include dut.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias halfvolt
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
vvsel vsel_logic 0 {vsel}

* after each restart from the same state, EN falls 110 ns later than after the one before
ven en_logic 0 pwl(0 1 50u 1 50.1u 0
+ 250u 0 250.1u 1 300.11u 1 300.21u 0
+ 500.11u 0 500.21u 1 550.33u 1 550.43u 0
+ 750.33u 0 750.43u 1 800.66u 1 800.76u 0 1000.71u 0)

.control
set num_threads=1
save i(vsup) v(vdd) i(vreplica) v(xdut.sd1) v(xdut.xopen.vr05) v(xdut.p1) v(en)
tran 0.2u 1000.71u uic
let id1 = (v(vdd) - v(xdut.sd1)) * (-i(vreplica))
let tap = v(xdut.xopen.vr05)
let p1 = v(xdut.p1)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat isup id1 tap p1 v(en) v(vdd)
.endc
