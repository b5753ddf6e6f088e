.subckt hv_enable EN ENN PG CG BG VREF VDD VSS

* supply monitor
* holds the block off until VDD clears a pmos and an lvt nmos threshold with some margin, 1.48 V
* at ss and -40 C; below that A1 oscillates at the cold corners, its output stage short of headroom
* no hysteresis: nothing in the block feeds back into the monitor, and a latch here sent ngspice's
* operating points into the off state at ss_cold
xstackp stack stack VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same kind as the mirror, so the trip follows its threshold
xstackn stack stack stackfoot VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, the copy sets the ratio
xstackoff stackfoot EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ no current with EN low
xcopy short stack copyfoot VSS sky130_fd_pr__nfet_01v8_lvt w=13.44 l=10 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ 32 times xstackn, puts the trip 0.1 V above the oscillating range at ss, -40 C
xcopyoff copyfoot EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xstackoff
xpullup0 short VSS pull1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series, the monitor draws 0.7 uA at 1.8 V; lvt, so it still wins below 1.1 V
xpullup1 pull1 VSS pull2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpullup2 pull2 VSS pull3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpullup3 pull3 VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xreadyp ready short VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xreadyn ready short VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* enable gate
* l=0.5 throughout keeps their ff_hot leakage at picoamperes, against tens of nA at minimum length
xinputp ENN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, threshold near mid-supply
xreadyoff ENN ready VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinputp
xinputn ENN EN gatefoot VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, each twice the single width
xreadyon gatefoot ready VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xinputn
xdrivep run ENN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three small gates to drive
xdriven run ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three small gates to drive

* power-down switches
xpullpg PG run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13 kohm at ss_cold, beats a dying output stage
xpullcg CG run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpullpg
xpullbg BG run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpullpg
xpullvref VREF ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ empties C_F and a 5 pF load in about 0.1 us

.ends hv_enable
