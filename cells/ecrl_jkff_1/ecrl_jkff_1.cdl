* ecrl_jkff_1: ECRL JK flip-flop (Ng and Lau, section 3.2): a basic cell on VCLK1 and three buffers on VCLK2 to VCLK4
* Written from the circuit table of the architecture; never generated from the layout.
.SUBCKT ecrl_jkff_1 J J_N K K_N Q Q_N Q1 Q1_N Q2 Q2_N Q3 Q3_N VCLK1 VCLK2 VCLK3 VCLK4 VDD VSS
*.PININFO J:I J_N:I K:I K_N:I Q:O Q_N:O Q1:O Q1_N:O Q2:O Q2_N:O Q3:O Q3_N:O VCLK1:B VCLK2:B VCLK3:B VCLK4:B
*.PININFO VDD:B VSS:B
* basic cell on VCLK1; P1 wider than P2 for the power-up state
MP1 Q_N Q VCLK1 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2 Q Q_N VCLK1 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* tree on Q_N: J in series with Q3_N, parallel to K_N in series with Q3
MN1 Q_N J SJ VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN2 SJ Q3_N VSS VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN3 Q_N K_N SK VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN4 SK Q3 VSS VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
* tree on Q: J_N parallel to Q3, in series with K parallel to Q3_N
MN5 Q J_N RM VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN6 Q Q3 RM VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN7 RM K VSS VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN8 RM Q3_N VSS VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
* buffer on VCLK2: Q1 = Q
MQ1P1 Q1_N Q1 VCLK2 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MQ1P2 Q1 Q1_N VCLK2 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MQ1N1 Q1_N Q VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MQ1N2 Q1 Q_N VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
* buffer on VCLK3: Q2 = Q1
MQ2P1 Q2_N Q2 VCLK3 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MQ2P2 Q2 Q2_N VCLK3 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MQ2N1 Q2_N Q1 VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MQ2N2 Q2 Q1_N VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
* buffer on VCLK4: Q3 = Q2, fed back into the basic cell
MQ3P1 Q3_N Q3 VCLK4 VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MQ3P2 Q3 Q3_N VCLK4 VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MQ3N1 Q3_N Q2 VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MQ3N2 Q3 Q2_N VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
.ENDS
