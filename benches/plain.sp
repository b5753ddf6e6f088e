plain: power-up from the kit's own library, with its parameter checks
* make plain fills in the corner and runs it outside signoff, as a user's simulator would read the IP
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice @PROCESS@
.temp @TEMP@
.param vdd=@VDD@
.include @ROOT@/benches/dut.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias halfvolt
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd})
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) i(vsup) i(vload)
tran 0.2u 150u uic
meas tran vref_v avg v(vref) from=140u to=150u
meas tran load_a avg i(vload) from=140u to=150u
let vref_mv = vref_v * 1e3
let ibias_ua = load_a * 1e6
print vref_mv ibias_ua
.endc
.end
