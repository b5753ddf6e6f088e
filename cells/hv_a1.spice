.subckt hv_a1 INP INN OUT IB P1 P2 VDD VSS

* bias mirror
xbias IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three units of 2/4, turns ib round
xtail tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2:1, 1.4 uA a side at tt, which the noise at 100 kHz needs
xsink OUT sink VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5/3 of ib, saturated with pg at 0.25 V

* sink gate filter
* ib comes from a source driven by PG, so an unfiltered sink carries PG straight to OUT around the
* amplifier; above a few hundred kHz that path outweighs the loop and sets its -180 degree point
xfilter_a IB fmid VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 100 kohm in two units
xfilter_b fmid sink VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ second unit
xfiltcap VSS sink VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.3 pF, a pole near 1 MHz with the sink gate and xfilter

* local phases: q is pulled up while P1 is high and down while P2 is high, qn the other way, and
* both float on their gate load through the clock's non-overlap gap, so that neither chopper is left
* open. When P2 rises q falls an inverter delay before qn rises: the input switches break before
* they make, and the output chopper makes before it breaks. Output nodes left floating in the gap
* slewed on the pair's signal current and dumped it into the mirror gate each half period, an
* error that grew with f_chop until the loop latched near 13 MHz. A NOR latch in this place held
* the phases as well, but its loop made ngspice's operating point fail at ss_cold (design notes)
xphase1p p1n P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase1n p1n P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xphase2p p2n P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphase2n p2n P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqup q p1n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqdown q P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqnup qn p2n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqndown qn P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input reservoirs: INP is the trim tap, about 120 kohm, and the pair's gates are swapped between
* INP and INN each half period; 1.8 pF on each input keeps that charge sharing to a small step
xcinp INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, about 3 pair gates
xcinn INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same, so the two inputs load alike

* input chopper
* the residual offset of the chopped amplifier grows with these switches' charge, so they are as
* small as the noise of their resistance allows (18 kohm at ss_cold, 3 kohm at ff_hot)
xinpa INP q gate_a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inputs at 0.58 to 0.81 V leave 0.8 V of drive
xinnb INN q gate_b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xinna INN qn gate_a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
xinpb INP qn gate_b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* input pair, halves drawn ABBA
xpaira_a drain_a gate_a tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 90 um2 a side, about 40 uS in weak inversion; twice this area doubled the gate charge that the chopper swaps, and the error it leaves
xpaira_b drain_a gate_a tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second half
xpairb_a drain_b gate_b tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpaira
xpairb_b drain_b gate_b tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xpaira

* mirror load, halves drawn ABBA
xloada_a drain_a mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long, since the load's offset current falls with l; 0.88 V drop at ss_cold
xloada_b drain_a mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second half
xloadb_a drain_b mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xloada
xloadb_b drain_b mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xloada

* output chopper: drain_b is the mirror's diode in phase 1, drain_a in phase 2
* the drains sit at 0.74 V (ss_cold) to 1.32 V (ff_hot). pfet switches alone: at ss_cold they are
* near threshold and A1 regulates up to about 6 MHz there, three times f_chop. An nfet half made
* transmission gates that held to 13 MHz, but stopped ngspice's operating point converging at
* some temperatures, and the fallback states passed the drift bench's checks (design notes)
xfirsta drain_a qn first VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ all four alike, so their charge lands alike on both drains
xfirstb drain_b q first VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xmirrora drain_a q mirror VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same
xmirrorb drain_b qn mirror VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same

* output stage
* two fingers of 2.3 um, as drawn. Each chop exchanges the pair's drains between the mirror gate
* and first, so a static difference between the two leaves a residual offset: VREF moves about
* -0.2 mV for each mV of it at 2.8 MHz, in proportion to f_chop. 2.45 um fingers left first 12 mV
* over the mirror at tt (VREF 4 to 5 mV low with the clamped clock, flat in temperature), 2.2 um
* -3 mV (VREF centred, but 100 ppm/C of slope at code 100); 2.3 um sits between (design notes)
xdrive_a OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.3 l=4 ad=0.667 as=0.667 pd=5.38 ps=5.38 $ vsg near the load's at 5/3 of its current
xdrive_b OUT first VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.3 l=4 ad=0.667 as=0.667 pd=5.38 ps=5.38 $ second finger

* idle clamp
* with no bias current the output device would be left on and fight the start-up, so its gate is held at vdd until ib flows
xidlep idle IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak, tens of nA once ib flows
xidlen idle IB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips at a few tens of nA of ib
xactp active idle VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xactn active idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xclamp first active VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drain on the high-impedance node

* compensation
xnull_a first nmid VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ 100 kohm in two units, about 1.7/gm of xdrive, puts the zero in the left half plane
xnull_b nmid zero VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ second unit
xmiller1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ four plates, 4.1 pF in all, ripple on pg of i_os/(2 f_chop 4.1 pF)
xmiller2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ same plate
xmiller3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ same plate
xmiller4 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=16.875 $ same plate
.ends
