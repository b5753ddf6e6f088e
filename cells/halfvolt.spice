.subckt hv_core A1O PG CG A R2T VREF IB2 IB3 ISH ISU TRIM0 TRIM1 TRIM2 VDD VSS
xdiodes A E2 VSS hv_diodes
xresistors T0 T1 T2 T3 T4 T5 T6 T7 E2 R2T VREF VSS hv_resistors
xtrim T0 T1 T2 T3 T4 T5 T6 T7 TB TRIM0 TRIM1 TRIM2 VDD VSS hv_trim
xmirror PG CG A T0 VREF R2T IB1 IB2 IB3 ISH ISU VDD VSS hv_mirror
xa1 TB A A1O IB1 VDD VSS hv_a1

* estimated wire loads inside the drawn core
cwa A VSS 60f
cwe2 E2 VSS 40f
cwtb TB VSS 30f
cwt0 T0 VSS 30f
cwt4 T4 VSS 10f
cwpg PG VSS 120f
cwib1 IB1 VSS 20f
.ends

.subckt halfvolt_open VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IBIAS A1O PG A2O CG A3O BG
xcore A1O PG CG A R2T VREF IB2 IB3 ISH ISU TRIM0 TRIM1 TRIM2 VDD VSS hv_core
xa2 R2T A A2O IB2 VDD VSS hv_a2
xa3 RB VREF A3O IB3 VDD VSS hv_a3
xbias RB BG ISH IBIAS VDD VSS hv_ibias
xstartup PG CG ISU ENN VDD VSS hv_startup
xenable EN ENN PG CG BG VREF VDD VSS hv_enable

* estimated wire loads between the blocks
cwcg CG VSS 60f
cwa2o A2O VSS 20f
cwr2t R2T VSS 40f
cwvref VREF VSS 80f
cwrb RB VSS 40f
cwbg BG VSS 60f
cwa3o A3O VSS 20f
cwib2 IB2 VSS 30f
cwib3 IB3 VSS 30f
cwish ISH VSS 40f
cwisu ISU VSS 40f
cwenn ENN VSS 30f
cwibias IBIAS VSS 50f
.ends

* each amplifier's output joined to its load
.subckt halfvolt VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IBIAS
xopen VDD VSS EN TRIM0 TRIM1 TRIM2 VREF IBIAS PG PG CG CG BG BG halfvolt_open
.ends
