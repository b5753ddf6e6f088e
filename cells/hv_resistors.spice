* written by hv_resistors.tcl
.subckt hv_resistors T0 T1 T2 T3 T4 T5 T6 T7 E2 R2T VR05 VR09 VSS

* R1 body, four units above D2
xr1_0 r1_base r1_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr1_1 r1_n1 r1_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr1_2 r1_n2 r1_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr1_3 r1_n3 E2 VSS sky130_fd_pr__res_high_po w=1.41 l=20

* R1 trim ladder, one eighth of a unit a step, about 2.5% of R1
xr1f_0 T7 r1f_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1f_1 r1f_n1 r1f_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1f_2 r1f_n2 r1f_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1f_3 r1f_n3 r1f_n4 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1f_4 r1f_n4 r1f_n5 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1f_5 r1f_n5 r1_base VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1t_0 T0 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1t_1 T1 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1t_2 T2 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1t_3 T3 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1t_4 T4 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1t_5 T5 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr1t_6 T6 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44

* R2, fifteen point two times R1
xr2_0 R2T r2_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_1 r2_n1 r2_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_2 r2_n2 r2_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_3 r2_n3 r2_n4 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_4 r2_n4 r2_n5 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_5 r2_n5 r2_n6 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_6 r2_n6 r2_n7 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_7 r2_n7 r2_n8 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_8 r2_n8 r2_n9 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_9 r2_n9 r2_n10 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_10 r2_n10 r2_n11 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_11 r2_n11 r2_n12 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_12 r2_n12 r2_n13 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_13 r2_n13 r2_n14 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_14 r2_n14 r2_n15 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_15 r2_n15 r2_n16 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_16 r2_n16 r2_n17 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_17 r2_n17 r2_n18 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_18 r2_n18 r2_n19 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_19 r2_n19 r2_n20 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_20 r2_n20 r2_n21 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_21 r2_n21 r2_n22 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_22 r2_n22 r2_n23 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_23 r2_n23 r2_n24 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_24 r2_n24 r2_n25 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_25 r2_n25 r2_n26 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_26 r2_n26 r2_n27 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_27 r2_n27 r2_n28 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_28 r2_n28 r2_n29 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_29 r2_n29 r2_n30 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_30 r2_n30 r2_n31 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_31 r2_n31 r2_n32 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_32 r2_n32 r2_n33 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_33 r2_n33 r2_n34 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_34 r2_n34 r2_n35 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_35 r2_n35 r2_n36 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_36 r2_n36 r2_n37 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_37 r2_n37 r2_n38 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_38 r2_n38 r2_n39 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_39 r2_n39 r2_n40 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_40 r2_n40 r2_n41 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_41 r2_n41 r2_n42 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_42 r2_n42 r2_n43 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_43 r2_n43 r2_n44 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_44 r2_n44 r2_n45 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_45 r2_n45 r2_n46 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_46 r2_n46 r2_n47 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_47 r2_n47 r2_n48 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_48 r2_n48 r2_n49 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_49 r2_n49 r2_n50 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_50 r2_n50 r2_n51 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_51 r2_n51 r2_n52 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_52 r2_n52 r2_n53 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_53 r2_n53 r2_n54 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_54 r2_n54 r2_n55 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_55 r2_n55 r2_n56 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_56 r2_n56 r2_n57 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_57 r2_n57 r2_n58 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_58 r2_n58 r2_n59 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_59 r2_n59 r2_n60 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_60 r2_n60 r2_n61 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_61 r2_n61 r2_n62 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_62 r2_n62 r2_n63 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_63 r2_n63 r2_n64 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_64 r2_n64 r2_n65 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_65 r2_n65 r2_n66 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_66 r2_n66 r2_n67 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_67 r2_n67 r2_n68 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_68 r2_n68 r2_n69 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_69 r2_n69 r2_n70 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_70 r2_n70 r2_n71 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_71 r2_n71 r2_n72 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_72 r2_n72 r2_n73 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_73 r2_n73 r2_n74 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_74 r2_n74 r2_n75 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr2_75 r2_n75 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20

* output string R3 + R4, the 0.5 V tap at its top
xr3_0 VR05 r3_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_1 r3_n1 r3_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_2 r3_n2 r3_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_3 r3_n3 r3_n4 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_4 r3_n4 r3_n5 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_5 r3_n5 r3_n6 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_6 r3_n6 r3_n7 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_7 r3_n7 r3_n8 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_8 r3_n8 r3_n9 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_9 r3_n9 r3_n10 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_10 r3_n10 r3_n11 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_11 r3_n11 r3_n12 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_12 r3_n12 r3_n13 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_13 r3_n13 r3_n14 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_14 r3_n14 r3_n15 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr3_15 r3_n15 r34 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_0 r34 r4_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_1 r4_n1 r4_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_2 r4_n2 r4_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_3 r4_n3 r4_n4 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_4 r4_n4 r4_n5 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_5 r4_n5 r4_n6 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_6 r4_n6 r4_n7 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_7 r4_n7 r4_n8 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_8 r4_n8 r4_n9 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_9 r4_n9 r4_n10 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_10 r4_n10 r4_n11 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_11 r4_n11 r4_n12 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_12 r4_n12 r4_n13 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_13 r4_n13 r4_n14 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr4_14 r4_n14 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20

* R5 above the tap, 24.75 units for 0.9 V at the top
xr5_0 VR09 r5_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_1 r5_n1 r5_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_2 r5_n2 r5_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_3 r5_n3 r5_n4 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_4 r5_n4 r5_n5 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_5 r5_n5 r5_n6 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_6 r5_n6 r5_n7 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_7 r5_n7 r5_n8 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_8 r5_n8 r5_n9 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_9 r5_n9 r5_n10 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_10 r5_n10 r5_n11 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_11 r5_n11 r5_n12 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_12 r5_n12 r5_n13 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_13 r5_n13 r5_n14 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_14 r5_n14 r5_n15 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_15 r5_n15 r5_n16 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_16 r5_n16 r5_n17 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_17 r5_n17 r5_n18 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_18 r5_n18 r5_n19 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_19 r5_n19 r5_n20 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_20 r5_n20 r5_n21 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_21 r5_n21 r5_n22 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_22 r5_n22 r5_n23 VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5_23 r5_n23 r5_base VSS sky130_fd_pr__res_high_po w=1.41 l=20
xr5f_0 r5_base r5f_n1 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr5f_1 r5f_n1 r5f_n2 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr5f_2 r5f_n2 r5f_n3 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr5f_3 r5f_n3 r5f_n4 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr5f_4 r5f_n4 r5f_n5 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
xr5f_5 r5f_n5 VR05 VSS sky130_fd_pr__res_high_po w=1.41 l=1.44
.ends
