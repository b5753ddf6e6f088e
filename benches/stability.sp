stability: loop gain of A1, A2 and A3, each broken at its output with the other two closed
.include dut.inc
xdut vdd 0 en trim0 trim1 trim2 vref ibias a1o pg a2o cg a3o bg sd1 halfvolt_open
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1

* series injection between each amplifier and its load
vinj1 pg a1o dc 0 ac 0
vinj2 cg a2o dc 0 ac 0
vinj3 bg a3o dc 0 ac 0

.nodeset v(vref)=0.5 v(pg)={vdd-1.25} v(cg)={vdd-1.2} v(bg)={vdd-1.09}
.nodeset v(xdut.a)=0.7

.control
save v(vref) i(vreplica) v(vdd) v(sd1) v(a1o) v(pg) v(a2o) v(cg) v(a3o) v(bg)
tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point
reset
op
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
set wr_singlescale
set wr_vecnames
wrdata stability_op.dat v(vref) id1

alter @vinj1[acmag] = 1
ac dec 20 0.01 100meg
let loop = -v(a1o) / v(pg)
let a1_re = real(loop)
let a1_im = imag(loop)
wrdata stability_a1.dat a1_re a1_im

alter @vinj1[acmag] = 0
alter @vinj2[acmag] = 1
ac dec 20 0.01 100meg
let loop = -v(a2o) / v(cg)
let a2_re = real(loop)
let a2_im = imag(loop)
wrdata stability_a2.dat a2_re a2_im

alter @vinj2[acmag] = 0
alter @vinj3[acmag] = 1
ac dec 20 0.01 100meg
let loop = -v(a3o) / v(bg)
let a3_re = real(loop)
let a3_im = imag(loop)
wrdata stability_a3.dat a3_re a3_im
.endc
