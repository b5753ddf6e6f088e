psrr: rejection of a supply ripple at VREF and IBIAS, 10 Hz to 10 MHz
.include dut.inc
.include phases.inc
.include nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) i(vload) i(vreplica) v(vdd) v(sd1) v(xdut.vr05)
tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point
reset
op
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
let iload = i(vload)
set wr_singlescale
set wr_vecnames
wrdata psrr_op.dat v(vref) id1 tap iload
set vref_dc = "$&v(vref)"
set ibias_dc = "$&iload"

* the ripple reaches the static pins too, as they follow the supply
ac dec 20 10 10meg

* IBIAS's ripple relative to IBIAS, referred to VREF's level, so that the two curves meet where
* IBIAS follows VREF alone
let vref_db = db(v(vdd) / v(vref))
let ibias_db = db(v(vdd) * $ibias_dc / (i(vload) * $vref_dc))
wrdata psrr.dat vref_db ibias_db
.endc
