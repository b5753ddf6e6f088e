.subckt hv_mirror PG CG A T0 VREF R2T IB1 IB2 IB3 ISH ISU SD1 CKI VDD VSS

* every branch is one or two equal units: 100 kohm of degeneration under a
* 20/2 pfet_01v8, so the copies match by count and PG stays above 0.2 V at ss, -40 C

* D1 branch
xrd1 VDD SD1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmd1 A PG SD1 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* D2 branch, top of the R1 ladder
xrd2 VDD sd2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmd2 T0 PG sd2 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PTAT share of the string
xrstr VDD sstr VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmstr VREF PG sstr VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* A1 bias
xra1 VDD sa1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xma1 IB1 PG sa1 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* A2 bias
xra2 VDD sa2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xma2 IB2 PG sa2 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* A3 bias
xra3 VDD sa3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xma3 IB3 PG sa3 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* PTAT share of the bias branch
xrsh VDD ssh VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmsh ISH PG ssh VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* start-up sense
xrsu VDD ssu VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmsu ISU PG ssu VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* chopper clock charge current
xrck VDD sck VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmck CKI PG sck VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* R2 branch, two units
xrr2a VDD sr2a VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmr2a R2T CG sr2a VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrr2b VDD sr2b VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmr2b R2T CG sr2b VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CTAT copy into the string, two units
xrcstra VDD scstra VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmcstra VREF CG scstra VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrcstrb VDD scstrb VSS sky130_fd_pr__res_high_po w=0.35 l=100
xmcstrb VREF CG scstrb VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
