ripple: VREF's ripple with A1 chopped at the slowest clock, pin bare but for C_F
.include dut.inc
.param tchop=25u
.include chopped.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias p1_s p2_s halfvolt_chopped
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

* the default tolerance allows about 0.5 mV on VREF, the size of the ripple
.options reltol=1e-5

.control
set num_threads=1
save v(vref) i(vreplica) v(vdd) v(xdut.sd1) v(xdut.xopen.vr05) v(xdut.p1)
tran 0.2u 55u uic
let id1 = (v(vdd) - v(xdut.sd1)) * (-i(vreplica))
let tap = v(xdut.xopen.vr05)
let p1 = v(xdut.p1)
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(vref) id1 tap p1 v(vdd)
.endc
