powerup: 10 us supply ramp from zero, 100 us
* filled in by benches/powerup.tcl; drives first, so that the header's parameters win
.include @ROOT@/benches/drives.inc
.include @HEADER@
.include @NETLIST@
@CELLS@
.include @ROOT@/cells/halfvolt.spice
@DUT@

vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) i(vsup) i(vload) i(vreplica) v(vdd) v(xdut.sd1) v(xdut.xopen.vr05) v(xdut.p1) v(xdut.p2)
tran 0.2u 100u uic

meas tran vref_v avg v(vref) from=90u to=100u
meas tran supply_a avg i(vsup) from=90u to=100u
meas tran load_a avg i(vload) from=90u to=100u
let vref_mv = vref_v * 1e3
let ibias_ua = load_a * 1e6
let idd_ua = (-supply_a - load_a) * 1e6
print vref_mv ibias_ua idd_ua

let id1 = (v(vdd) - v(xdut.sd1)) * (-i(vreplica))
let tap = v(xdut.xopen.vr05)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat v(vref) id1 tap p1 p2 isup v(vdd)
.endc
.end
