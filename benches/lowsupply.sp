lowsupply: VDD held at steps from 1.0 to 1.62 V and back, 10 mV apart from 1.25 to 1.5 V
.include dut.inc
.include phases.inc
xdut vdd 0 en vsel trim0 trim1 trim2 vref ibias pg pg cg cg bg bg sd1 cki enn p1 p2 halfvolt_open
ven en_logic 0 1
vvsel vsel_logic 0 {vsel}

* 80 us a step with 1 us edges, 150 us at the first; the post finds the steps from v(vdd_s)
vsup vdd_s 0 dc {vdd} pwl(
+ 0 0 10u 1.00 160u 1.00 161u 1.05 240u 1.05 241u 1.10
+ 320u 1.10 321u 1.15 400u 1.15 401u 1.20 480u 1.20 481u 1.25
+ 560u 1.25 561u 1.26 640u 1.26 641u 1.27 720u 1.27 721u 1.28
+ 800u 1.28 801u 1.29 880u 1.29 881u 1.30 960u 1.30 961u 1.31
+ 1040u 1.31 1041u 1.32 1120u 1.32 1121u 1.33 1200u 1.33 1201u 1.34
+ 1280u 1.34 1281u 1.35 1360u 1.35 1361u 1.36 1440u 1.36 1441u 1.37
+ 1520u 1.37 1521u 1.38 1600u 1.38 1601u 1.39 1680u 1.39 1681u 1.40
+ 1760u 1.40 1761u 1.41 1840u 1.41 1841u 1.42 1920u 1.42 1921u 1.43
+ 2000u 1.43 2001u 1.44 2080u 1.44 2081u 1.45 2160u 1.45 2161u 1.46
+ 2240u 1.46 2241u 1.47 2320u 1.47 2321u 1.48 2400u 1.48 2401u 1.49
+ 2480u 1.49 2481u 1.50 2560u 1.50 2561u 1.55 2640u 1.55 2641u 1.62
+ 2720u 1.62 2721u 1.55 2800u 1.55 2801u 1.50 2880u 1.50 2881u 1.49
+ 2960u 1.49 2961u 1.48 3040u 1.48 3041u 1.47 3120u 1.47 3121u 1.46
+ 3200u 1.46 3201u 1.45 3280u 1.45 3281u 1.44 3360u 1.44 3361u 1.43
+ 3440u 1.43 3441u 1.42 3520u 1.42 3521u 1.41 3600u 1.41 3601u 1.40
+ 3680u 1.40 3681u 1.39 3760u 1.39 3761u 1.38 3840u 1.38 3841u 1.37
+ 3920u 1.37 3921u 1.36 4000u 1.36 4001u 1.35 4080u 1.35 4081u 1.34
+ 4160u 1.34 4161u 1.33 4240u 1.33 4241u 1.32 4320u 1.32 4321u 1.31
+ 4400u 1.31 4401u 1.30 4480u 1.30 4481u 1.29 4560u 1.29 4561u 1.28
+ 4640u 1.28 4641u 1.27 4720u 1.27 4721u 1.26 4800u 1.26 4801u 1.25
+ 4880u 1.25 4881u 1.20 4960u 1.20 4961u 1.15 5040u 1.15 5041u 1.10
+ 5120u 1.10 5121u 1.05 5200u 1.05 5201u 1.00 5280u 1.00
+ )

.control
set num_threads=1
save v(vref) v(vdd_s) v(vdd) i(vreplica) v(sd1) v(xdut.vr05)
tran 0.2u 5280u uic
let id1 = (v(vdd) - v(sd1)) * (-i(vreplica))
let tap = v(xdut.vr05)
set wr_singlescale
set wr_vecnames
wrdata lowsupply.dat v(vdd_s) v(vref) id1 tap
.endc
