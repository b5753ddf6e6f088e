.subckt hv_ibias RB BG ISH IBIAS VDD VSS

* r_b
xrb1 RB RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ four 50.7 kohm segments set the coarse value
xrb2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ same segment
xrb3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ same segment
xrb4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ same segment
xrb5 RB4 RB5 sky130_fd_pr__res_generic_po w=0.4 l=115 $ 32 kohm in all, the fine step, and it steepens the tc to meet the share
xrb6 RB5 VSS sky130_fd_pr__res_generic_po w=0.4 l=115 $ same segment

* share sink and cascode bias sink
xshare1 ISH ISH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four diode units, 0.375 uA each
xshare2 ISH ISH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xshare3 ISH ISH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xshare4 ISH ISH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same unit
xsink RB ISH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, a quarter of ish out of rb
xcasbias CAS ISH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit for the cascode bias

* cascode bias
* xcasdiode runs at the cascode units' current density, so the mirror units' drains sit one resistor drop below vdd
xrcas1 VDD RC1 VDD sky130_fd_pr__res_high_po w=0.35 l=108 $ six 109 kohm segments, 0.24 V at 0.375 uA
xrcas2 RC1 RC2 VDD sky130_fd_pr__res_high_po w=0.35 l=108 $ same segment
xrcas3 RC2 RC3 VDD sky130_fd_pr__res_high_po w=0.35 l=108 $ same segment
xrcas4 RC3 RC4 VDD sky130_fd_pr__res_high_po w=0.35 l=108 $ same segment
xrcas5 RC4 RC5 VDD sky130_fd_pr__res_high_po w=0.35 l=108 $ same segment
xrcas6 RC5 CASTOP VDD sky130_fd_pr__res_high_po w=0.35 l=108 $ same segment
xcasdiode CAS CAS CASTOP VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.15 of a cascode unit for 0.15 of its current

* driven device
xdrive DRIVE BG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ mirror unit, vdsat 80 mV at 2.5 uA and ss_cold
xdrivecas RB CAS DRIVE VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ cascode unit, vdsat 62 mV at ss_cold

* output units
xout1 OUTER BG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ four mirror units
xout2 OUTER BG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same unit
xout3 OUTER BG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same unit
xout4 OUTER BG VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same unit
xoutcas1 IBIAS CAS OUTER VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ four cascode units
xoutcas2 IBIAS CAS OUTER VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same unit
xoutcas3 IBIAS CAS OUTER VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same unit
xoutcas4 IBIAS CAS OUTER VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ same unit
.ends
