* ecrl_buf_1: ECRL buffer, Y = A and Y_N = !A on power clock VCLK
* Written from the circuit table of the architecture; never generated from the layout.
.SUBCKT ecrl_buf_1 A A_N Y Y_N VCLK VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O VCLK:B VDD:B VSS:B
* cross-coupled PMOS on the power clock; P1 wider than P2 for the power-up state
MP1 Y_N Y VCLK VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2 Y Y_N VCLK VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* evaluation trees
MN1 Y_N A VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN2 Y A_N VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
.ENDS
