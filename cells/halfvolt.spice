.subckt halfvolt_open VDD VSS EN VSEL TRIM0 TRIM1 TRIM2 VREF IBIAS A1O PG A2O CG A3O BG SD1 CKI ENN P1 P2
xcore A1O PG CG A R2T VR05 VR09 VREF IB2 IB3 ISH ISU SD1 CKI P1 P2 S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS hv_core
xdecoder TRIM0 TRIM1 TRIM2 S0 S1 S2 S3 S4 S5 S6 S7 VDD VSS hv_decoder
xa2 R2T A A2O IB2 VDD VSS hv_a2
xa3 RB VR05 A3O IB3 VDD VSS hv_a3
xselect VSEL VR05 VR09 VREF VDD VSS hv_select
xbias RB BG ISH IBIAS VDD VSS hv_ibias
xstartup PG CG ISU ENN VDD VSS hv_startup
xenable EN ENN PG CG BG VREF VDD VSS hv_enable

* estimated wire loads between the blocks
cwcg CG VSS 60f
cwa1o A1O VSS 40f
cwa2o A2O VSS 20f
cwr2t R2T VSS 40f
cwvref VREF VSS 80f
cwvr05 VR05 VSS 60f
cwvr09 VR09 VSS 40f
cwvsel VSEL VSS 30f
cwrb RB VSS 40f
cwbg BG VSS 60f
cwa3o A3O VSS 20f
cwib2 IB2 VSS 30f
cwib3 IB3 VSS 30f
cwish ISH VSS 40f
cwisu ISU VSS 40f
cwenn ENN VSS 30f
cwcki CKI VSS 30f
cwp1 P1 VSS 30f
cwp2 P2 VSS 30f
cwibias IBIAS VSS 50f
cws0 S0 VSS 10f
cws1 S1 VSS 10f
cws2 S2 VSS 10f
cws3 S3 VSS 10f
cws4 S4 VSS 10f
cws5 S5 VSS 10f
cws6 S6 VSS 10f
cws7 S7 VSS 10f
.ends

* each amplifier's output joined to its load, and the chopper's clock
.subckt halfvolt VDD VSS EN VSEL TRIM0 TRIM1 TRIM2 VREF IBIAS
xopen VDD VSS EN VSEL TRIM0 TRIM1 TRIM2 VREF IBIAS PG PG CG CG BG BG SD1 CKI ENN P1 P2 halfvolt_open
xclock CKI ENN P1 P2 VDD VSS hv_clock
.ends
