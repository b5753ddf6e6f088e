enable: EN raised after power-up, then dropped for 2 us and for 200 us
.include dut.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias halfvolt
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
* each high window is 60 us: the 50 us settling limit plus the 10 us over which the final value is
* taken; the clock runs only while EN is high, so these windows set the run's length
ven en_logic 0 pwl(0 0 60u 0 60.1u 1 120u 1 120.1u 0 122u 0 122.1u 1 182u 1 182.1u 0 382u 0 382.1u 1 442u 1)

* VSEL changes only while EN is low: 0.9 V in the second window, 0.5 V in the others
vvsel vsel_logic 0 pwl(0 0 120.5u 0 120.6u 1 280u 1 280.1u 0)

.control
set num_threads=1
save v(vref) i(vsup) i(vload) v(vdd) i(vreplica) v(xdut.sd1) v(xdut.xopen.vr05)
tran 0.2u 442u uic

meas tran vref_v avg v(vref) from=432u to=442u
meas tran vref_09_v avg v(vref) from=172u to=182u
meas tran off_a avg i(vsup) from=50u to=60u
meas tran off_late_a avg i(vsup) from=372u to=382u
let vref_mv = vref_v * 1e3
let vref_09_mv = vref_09_v * 1e3
let idd_off_ua = -off_a * 1e6
let idd_off_late_ua = -off_late_a * 1e6
print vref_mv vref_09_mv idd_off_ua idd_off_late_ua

let id1 = (v(vdd) - v(xdut.sd1)) * (-i(vreplica))
let tap = v(xdut.xopen.vr05)
set wr_singlescale
set wr_vecnames
wrdata enable.dat v(vref) id1 tap
.endc
