powerdown: EN dropped for 200 us at three points of the clock's cycle, 40 us after each rise
.include dut.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias halfvolt
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
vvsel vsel_logic 0 {vsel}
* after each restart from the same state, EN falls 110 ns later than after the one before
ven en_logic 0 pwl(0 1 40u 1 40.1u 0
+ 240u 0 240.1u 1 280.11u 1 280.21u 0
+ 480.11u 0 480.21u 1 520.33u 1 520.43u 0 720.38u 0)


.control
set num_threads=1
save i(vsup) v(vdd) i(vreplica) v(xdut.sd1) v(xdut.xopen.vr05) v(xdut.p1) v(en)
tran 0.2u 720.38u uic
let id1 = (v(vdd) - v(xdut.sd1)) * (-i(vreplica))
let tap = v(xdut.xopen.vr05)
let p1 = v(xdut.p1)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat isup id1 tap p1 v(en) v(vdd)
.endc
