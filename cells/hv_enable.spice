.subckt hv_enable EN ENN PG CG BG VREF VDD VSS

* enable buffers
* l=0.5 throughout keeps their ff_hot leakage at picoamperes, against tens of nA at minimum length
xinputp ENN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, threshold near mid-supply
xinputn ENN EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, only gates follow
xdrivep run ENN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three small gates to drive
xdriven run ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three small gates to drive

* power-down switches
xpullpg PG run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 13 kohm at ss_cold, beats a dying output stage
xpullcg CG run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpullpg
xpullbg BG run VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpullpg
xpullvref VREF ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ empties 5 pF in tens of ns

.ends hv_enable
