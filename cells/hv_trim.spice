.subckt hv_trim T0 T1 T2 T3 T4 T5 T6 T7 TB S0 S1 S2 S3 S4 S5 S6 S7 VSS

* tap switches
* l=0.5 avoids the raised threshold of the shortest lvt devices, which triples the on-resistance at ss
xswitch0 T0 S0 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
xswitch1 T1 S1 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
xswitch2 T2 S2 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
xswitch3 T3 S3 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
xswitch4 T4 S4 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
xswitch5 T5 S5 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
xswitch6 T6 S6 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
xswitch7 T7 S7 TB VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1.8 kohm at ss_cold, 0.82 V tap
.ends hv_trim
