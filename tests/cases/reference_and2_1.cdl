* CDL of uxel5v__and2_1 cut to its port line and two devices, for test_reference.py
* Y = A & B
.SUBCKT uxel5v__and2_1 A A_N B B_N Y Y_N VDD VSS
Xmnt1 X_N A n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
Xmpy Y X_N VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.85 l=0.5
.ENDS
