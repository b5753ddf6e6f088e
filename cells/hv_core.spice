.subckt hv_core A1O PG CG A R2T VREF IB2 IB3 ISH ISU SD1 S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS
xdiodes A E2 VSS hv_diodes
xresistors T0 T1 T2 T3 T4 T5 T6 T7 E2 R2T VREF VSS hv_resistors
xtrim T0 T1 T2 T3 T4 T5 T6 T7 TB S0 S1 S2 S3 S4 S5 S6 S7 VSS hv_trim
xmirror PG CG A T0 VREF R2T IB1 IB2 IB3 ISH ISU SD1 VDD VSS hv_mirror
xa1 TB A A1O IB1 VDD VSS hv_a1
.ends
