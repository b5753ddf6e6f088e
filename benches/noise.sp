noise: VREF noise density from the operating point
.include dut.inc
.include phases.inc
.include nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

* the default sparse solver: KLU gives wrong noise
.options sparse

.control
set num_threads=1
save v(vref) i(vreplica) v(vdd) v(sd1) v(xdut.vr05)
tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point
reset
op
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
set wr_singlescale
set wr_vecnames
wrdata noise_op.dat v(vref) id1 tap
noise v(vref) vsup dec 10 1k 1meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
