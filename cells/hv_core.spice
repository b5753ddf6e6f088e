.subckt hv_core A1O PG CG A R2T VR05 VR09 VREF IB2 IB3 ISH ISU SD1 CKI P1 P2 S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS
xdiodes A E2 VSS hv_diodes
xresistors T0 T1 T2 T3 T4 T5 T6 T7 E2 R2T VR05 VR09 VSS hv_resistors
xtrim T0 T1 T2 T3 T4 T5 T6 T7 TB S0 S1 S2 S3 S4 S5 S6 S7 VSS hv_trim
xmirror PG CG A T0 VR09 R2T IB1 IB2 IB3 ISH ISU SD1 CKI VDD VSS hv_mirror
xa1 TB A A1O IB1 P1 P2 VDD VSS hv_a1

* output filter over the resistor array, its metal3 plate on VSS
* about 10 pF: with the 5 pF load the pole sits near 70 kHz in the 0.5 V mode, and the 0.9 V
* mode's larger string keeps its start-up inside 50 us at ss_cold
xfilter1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xfilter2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xfilter3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xfilter4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends
