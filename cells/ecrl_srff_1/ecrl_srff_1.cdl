* ecrl_srff_1: ECRL SR flip-flop (Ng and Lau, section 3.1), set by S and reset by R while VCLK is high
* Written from the circuit table of the architecture; never generated from the layout.
.SUBCKT ecrl_srff_1 S R Q Q_N VCLK VDD VSS
*.PININFO S:I R:I Q:O Q_N:O VCLK:B VDD:B VSS:B
* cross-coupled PMOS on the power clock; P1 wider than P2 for the power-up state
MP1 Q_N Q VCLK VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
MP2 Q Q_N VCLK VDD sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
* tree on Q_N: N1 (S) parallel to N2 (stored Q on SQ)
MN1 Q_N S VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN2 Q_N SQ VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* tree on Q: N3 (R) parallel to N4 (stored Q_N on SQN)
MN3 Q R VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MN4 Q SQN VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
* N5 and N6 pass the outputs to the storage gates while VCLK is high
MN5 Q VCLK SQ VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN6 Q_N VCLK SQN VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
.ENDS
