.subckt hv_a3 INP INN OUT IB VDD VSS

* bias turn-round
xbias1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three units share ib, 0.5 uA each
xbias2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xbias3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xcopy PBIAS IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 0.5 uA into the pmos diode
xdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 uA/sq keeps vdsat near 80 mV

* tail
xtail1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 1 uA, 0.2 V left at ss_cold
xtail2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit

* input pair
xinp FIRST INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low gm, since the bias loop adds a gain of about 10
xinn MIRROR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xinp

* mirror load
xload1 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias unit, so the output stage sits at three units
xload2 FIRST MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit

* output stage
xdrive1 OUT FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three load units for 1.5 uA at no systematic offset
xdrive2 OUT FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xdrive3 OUT FIRST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xsource1 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units, 1.5 uA
xsource2 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit
xsource3 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit

* compensation
xnull FIRST ZERO VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kohm, over 1/gm of the output stage, puts the zero in the left half plane
xmiller1 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ four plates, 4.6 pF in all, crossover near 1.3 MHz with the gain of about 10 from bg to rb
xmiller2 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ same plate, the generator stops at 30 um
xmiller3 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ same plate
xmiller4 ZERO OUT sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ same plate
.ends
