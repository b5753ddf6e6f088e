stability: loop gain of A1, A2 and A3, each broken at its output with the other two closed
.include dut.inc
.include phases.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias a1o pg a2o cg a3o bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

* series voltage and shunt current injection between each amplifier and its load, both needed
* because the gate lines load the amplifiers' outputs heavily above a few MHz
vinj1 pg a1o dc 0 ac 0
vinj2 cg a2o dc 0 ac 0
vinj3 bg a3o dc 0 ac 0
iinj1 0 pg dc 0 ac 0
iinj2 0 cg dc 0 ac 0
iinj3 0 bg dc 0 ac 0

.nodeset v(vref)={0.5 + 0.4 * vsel} v(pg)={vdd-1.25} v(cg)={vdd-1.2} v(bg)={vdd-1.09}
.nodeset v(xdut.a)=0.7 v(xdut.vr05)=0.5 v(xdut.vr09)=0.9

.control
set num_threads=1
save v(vref) i(vreplica) v(vdd) v(sd1) v(a1o) v(pg) v(a2o) v(cg) v(a3o) v(bg) i(vinj1) i(vinj2) i(vinj3) v(xdut.vr05)
tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point
reset
op
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
set wr_singlescale
set wr_vecnames
wrdata stability_op.dat v(vref) id1 tap

* loop 1
alter @vinj1[acmag] = 1
ac dec 20 0.01 100meg
let voltage = -v(a1o) / v(pg)
let voltage_re = real(voltage)
let voltage_im = imag(voltage)
wrdata stability_a1_voltage.dat voltage_re voltage_im
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 20 0.01 100meg
let current = i(vinj1) / (1 - i(vinj1))
let current_re = real(current)
let current_im = imag(current)
wrdata stability_a1_current.dat current_re current_im
alter @iinj1[acmag] = 0

* loop 2
alter @vinj2[acmag] = 1
ac dec 20 0.01 100meg
let voltage = -v(a2o) / v(cg)
let voltage_re = real(voltage)
let voltage_im = imag(voltage)
wrdata stability_a2_voltage.dat voltage_re voltage_im
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 20 0.01 100meg
let current = i(vinj2) / (1 - i(vinj2))
let current_re = real(current)
let current_im = imag(current)
wrdata stability_a2_current.dat current_re current_im
alter @iinj2[acmag] = 0

* loop 3
alter @vinj3[acmag] = 1
ac dec 20 0.01 100meg
let voltage = -v(a3o) / v(bg)
let voltage_re = real(voltage)
let voltage_im = imag(voltage)
wrdata stability_a3_voltage.dat voltage_re voltage_im
alter @vinj3[acmag] = 0
alter @iinj3[acmag] = 1
ac dec 20 0.01 100meg
let current = i(vinj3) / (1 - i(vinj3))
let current_re = real(current)
let current_im = imag(current)
wrdata stability_a3_current.dat current_re current_im
alter @iinj3[acmag] = 0
.endc
