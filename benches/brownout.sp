brownout: VDD dips to 1.0 V and to 0.6 V for 20 us after power-up, then EN drops for 1 us
.include dut.inc
.include phases.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open

* 1 us edges, each event followed by 128 us at full supply
vsup vdd_s 0 dc {vdd} pwl(0 0 10u {vdd} 150u {vdd} 151u 1.0 171u 1.0 172u {vdd}
+ 300u {vdd} 301u 0.6 321u 0.6 322u {vdd} 600u {vdd})
ven en_logic 0 pwl(0 1 450u 1 450.1u 0 451u 0 451.1u 1)
vvsel vsel_logic 0 {vsel}

.control
set num_threads=1
save v(vref) v(vdd_s) v(vdd) i(vreplica) v(sd1) v(xdut.vr05)
tran 0.1u 600u uic
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
set wr_singlescale
set wr_vecnames
wrdata brownout.dat v(vdd_s) v(vref) id1 tap
.endc
