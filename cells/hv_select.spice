.subckt hv_select VSEL VR05 VR09 VREF VDD VSS

* select buffers
* l=0.5 keeps the leakage at ff_hot in picoamperes, as in hv_enable
xinputp seln VSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos, threshold near mid-supply
xinputn seln VSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, only gates follow
xdrivep sel seln VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four small gates to drive
xdriven sel seln VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four small gates to drive

* 0.5 V gate, on while VSEL is low
* the tap sits 1.1 V under the supply, so the lvt nmos half does the work
xgate05n VREF seln VR05 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ no dc current, so only its share of the output pole matters
xgate05p VREF sel VR05 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the 0.9 V gate

* 0.9 V gate, on while VSEL is high
* at ss_cold and 1.62 V a standard-threshold half would sit below threshold at 0.9 V, so both halves are lvt
xgate09n VREF sel VR09 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.72 V of gate drive at ss_cold, 1.62 V
xgate09p VREF seln VR09 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.9 V of gate drive against 0.73 V of threshold at ss_cold
.ends hv_select
