.subckt hv_startup PG CG ISU ENN VDD VSS

* sense pull-down
* the load is strongest against the sense at ff, -40 C and 1.98 V with the passives high, where the
* stack draws 0.73 uA and the sense about 1 uA, hence the long stack
* l=15 rather than 20: a stack of l=20 devices fails its operating point at ss_cold
xpull0 ISU VDD pull1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ten in series, 0.31 uA at ss_cold, 0.73 uA at ff, -40 C, 1.98 V
xpull1 pull1 VDD pull2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull2 pull2 VDD pull3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull3 pull3 VDD pull4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull4 pull4 VDD pull5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull5 pull5 VDD pull6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull6 pull6 VDD pull7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull7 pull7 VDD pull8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull8 pull8 VDD pull9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xpull9 pull9 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same

* nor of sense and enn
xnorp0 stack ENN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates, leaks little
xnorp1 fire ISU stack VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates, leaks little
xnorn0 fire ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates, leaks little
xnorn1 fire ISU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two gates, leaks little

* gate line sinks
xsinkpg PG fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.5 to 4.6 uA, swings 2.5 pF in about 1 us
xsinkcg CG fire VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xsinkpg, swings 1 pF in under 1 us

.ends hv_startup
