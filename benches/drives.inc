* drives and loads shared by the benches
* trim code from one source, taken modulo 8, 4 (100) untrimmed, so that .dc can sweep it
.param code=4 vload=0.75 vsel=0 rload=1
vcode code 0 {code}

* gear integration: trapezoidal ringing fakes currents after each step
.options method=gear

* supply through its source resistance
rsup vdd_s vdd 0.5

* static pins follow the supply through 1 kohm
btrim0 trim0_s 0 v = v(vdd_s) * (floor(v(code) + 0.25) - 2 * floor(v(code) / 2 + 0.25))
btrim1 trim1_s 0 v = v(vdd_s) * (floor(v(code) / 2 + 0.25) - 2 * floor(v(code) / 4 + 0.125))
btrim2 trim2_s 0 v = v(vdd_s) * (floor(v(code) / 4 + 0.125) - 2 * floor(v(code) / 8 + 0.0625))
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k

* EN follows the supply while en_logic is 1, with the logic's edges
ben en_s 0 v = v(vdd_s) * v(en_logic)
ren en_s en 1k

* VSEL likewise, from vsel_logic
bvsel vsel_s 0 v = v(vdd_s) * v(vsel_logic)
rvsel vsel_s vsel 1k

* 5 pF and a comparator gate on VREF, through the wire's 1 ohm; rload=1e15 leaves the pin bare
rload vref load {rload}
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcomp 0 load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load node of IBIAS
vload ibias 0 {vload}

* replica of a mirror degeneration resistor, to read D1's current
vreplica replica 0 1
xreplica replica 0 0 sky130_fd_pr__res_high_po w=0.35 l=100
