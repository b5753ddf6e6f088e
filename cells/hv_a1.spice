.subckt hv_a1 INP INN OUT IB VDD VSS

* bias mirror
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three units of 2/4, turns ib round
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8/3 of ib, 4 uA tail, weak inversion for 0.25 V headroom
xsink OUT IB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 3x ib, saturated with pg at 0.25 V

* input pair
xinn diode INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 200 um2 for offset, weak inversion at 0.57 V input
xinp first INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xinn

* mirror load
xloadd diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2, low gm/id for offset, 0.82 V drop at ss_cold
xloadf first diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xloadd

* output stage
xdrive OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ same vsg as the load at 2.25x its current

* idle clamp
* with no bias current the output device would be left on and fight the start-up, so its gate is held at vdd until ib flows
xidlep idle IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, tens of nA once ib flows
xidlen idle IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips at a few tens of nA of ib
xactp active idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xactn active idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xclamp first active VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drain on the high-impedance node

* compensation
xnull first zero VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, about 1.5/gm of xdrive, puts the zero in the left half plane
xmiller zero OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF, pm 60 deg with 2.5 pF on pg and loop factor 0.17
.ends
