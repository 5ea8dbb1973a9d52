* ecrl_and2_1: ECRL AND gate, Y = A & B and Y_N = !(A & B) on power clock VCLK
* Written from the circuit table of the architecture; never generated from the layout.
.SUBCKT ecrl_and2_1 A A_N B B_N Y Y_N VCLK VDD VSS
*.PININFO A:I A_N:I B:I B_N:I Y:O Y_N:O VCLK:B VDD:B VSS:B
* cross-coupled PMOS on the power clock; P1 wider than P2 for the power-up state
MP1 Y_N Y VCLK VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2 Y Y_N VCLK VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* tree on Y_N: N1 in series with N2
MN1 Y_N A STACK VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
MN2 STACK B VSS VSS sg13_lv_nmos m=1 w=750.00n l=130.00n ng=1
* tree on Y: N3 parallel to N4
MN3 Y A_N VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN4 Y B_N VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
.ENDS
