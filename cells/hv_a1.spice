.subckt hv_a1 INP INN OUT IB P1 P2 VDD VSS

* bias mirror
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three units of 2/4, turns ib round
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4x ib, 6 uA tail, since the pair's noise falls with its current
xsink OUT sink VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5/3 of ib, saturated with pg at 0.25 V

* sink gate filter
* ib comes from a source driven by PG, so an unfiltered sink carries PG straight to OUT around the
* amplifier; above a few hundred kHz that path outweighs the loop and sets its -180 degree point
xfilter_a IB fmid VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 100 kohm in two units
xfilter_b fmid sink VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ second unit
xfiltcap VSS sink VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.3 pF, a pole near 1 MHz with the sink gate and xfilter

* input pair, halves drawn ABBA
xinn_a diode INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 um2 a side for offset, weak inversion at 0.57 V input
xinn_b diode INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ second half
xinp_a first INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinn
xinp_b first INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xinn

* mirror load, halves drawn ABBA
xloadd_a diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 200 um2 a side, low gm/id for offset, 0.86 V drop at ss_cold
xloadd_b diode diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half
xloadf_a first diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xloadd
xloadf_b first diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xloadd

* output stage
xdrive OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.7 l=4 ad=1.943 as=1.943 pd=13.98 ps=13.98 $ same vsg as the load at 5/6 of its current

* idle clamp
* with no bias current the output device would be left on and fight the start-up, so its gate is held at vdd until ib flows
xidlep idle IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, tens of nA once ib flows
xidlen idle IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips at a few tens of nA of ib
xactp active idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xactn active idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xclamp first active VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drain on the high-impedance node

* compensation
xnull_a first nmid VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 100 kohm in two units, about 1.9/gm of xdrive, puts the zero in the left half plane
xnull_b nmid zero VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ second unit
xmiller1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ four plates, 4.1 pF in all, crossover near 300 kHz with 2.5 pF on pg
xmiller2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ same plate
xmiller3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ same plate
xmiller4 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ same plate
.ends
