model circuit: VREF and IBIAS over -40 to 85 C at code 100, for the model's comparison
* drives first: their default parameters give way to the header's, which ngspice reads last
.include @ROOT@/benches/drives.inc
.include @ROOT@/benches/phases.inc
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/halfvolt.spice
.include @ROOT@/benches/nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) i(vreplica) i(vload) v(vdd) v(sd1) v(xdut.vr05)
tran 0.2u 150u uic
meas tran vref_powerup_v avg v(vref) from=140u to=150u

* a fresh start: after a transient ngspice finds another operating point
reset
dc temp -40 85 5
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
let ibias = i(vload)
set wr_singlescale
set wr_vecnames
wrdata @OUT@ v(vref) id1 tap ibias
.endc
.end
