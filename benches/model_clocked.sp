model clocked: VREF and IBIAS at code 100 with the block's own clock, at one temperature
* filled in by benches/model.tcl. The chopped A1 leaves a residual offset that follows f_chop, so
* the model is compared with the circuit as it runs: from the operating point with the clock held
* (ENN high holds P1 high), the clock released at 0.5 us, averages over 15 to 30 us
.include @ROOT@/benches/drives.inc
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/halfvolt.spice
.include @ROOT@/benches/nodeset.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
xclock cki ennk p1 p2 vdd 0 hv_clock
bennk ennk 0 v = time < 0.5u ? v(vdd) : v(enn)
vsup vdd_s 0 dc {vdd}
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(p1) i(vreplica) i(vload) v(sd1) v(xdut.vr05)
option temp = @TEMP@
tran 0.2u 30u
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
let p1 = v(p1)
let ibias = i(vload)
wrdata @OUT@ v(vdd) v(vref) id1 tap p1 ibias
.endc
.end
