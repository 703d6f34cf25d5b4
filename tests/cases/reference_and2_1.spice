* Magic netlist of uxel5v__and2_1 with its port line continued, for test_reference.py

.SubCkt uxel5v__and2_1 A A_N B B_N
+ Y Y_N
+ VDD VSS
X0 VDD a_142_122# Y_N VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.16868 pd=1.31 as=0.32725 ps=2.47 w=0.85 l=0.5
X1 Y a_434_598# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2618 pd=2.13 as=0.2618 ps=2.13 w=0.68 l=0.5
X7 a_818_122# B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1932 pd=1.3 as=0.16275 ps=1.3 w=0.84 l=0.5
X8 a_434_598# A a_818_122# VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.3234 pd=2.45 as=0.1932 ps=1.3 w=0.84 l=0.5
C0 VDD VSS 4.17959f
.ends
