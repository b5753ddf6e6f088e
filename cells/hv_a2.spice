.subckt hv_a2 INP INN OUT IB VDD VSS

* bias mirror
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three units of 2/4, turns ib round
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib/3, sets the slew rate with xmiller
xsink OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1x ib, second pole above the loop crossover

* input pair
xinn diode INN sinn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for headroom at 0.57 V input
xinp first INP sinp VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xinn

* degeneration
* the loop carries gm*r2 of about 4, so the pair's gm is cut by three rather than the miller capacitor tripled, which keeps the slew rate
xdegn sinn tail VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 230 kohm, 60 mV drop
xdegp sinp tail VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ matches xdegn

* mirror load
xloadd diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low gm/id, small gate keeps the mirror pole high
xloadf first diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xloadd

* output stage
xdrive OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same vsg as the load at 6x its current

* idle clamp
* with no bias current the first stage output is tied to the load diode, which holds the output device off without
* charging the miller capacitor to the rail, so cg does not wait for it at start-up
xidlep idle IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, tens of nA once ib flows
xidlen idle IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips at a few tens of nA of ib
xclamp first idle diode VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drain on the high-impedance node

* compensation
xnull first zero VSS sky130_fd_pr__res_high_po w=0.35 l=130 $ 120 kohm, about 1.2/gm of xdrive
xmiller zero OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, 0.1 V/us slew from the 0.5 uA tail
.ends
