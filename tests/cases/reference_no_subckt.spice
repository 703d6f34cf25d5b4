* Flat Magic netlist of uxel5v__and2_1 with no .subckt line, for test_reference.py

X0 VDD a_142_122# Y_N VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.16868 pd=1.31 as=0.32725 ps=2.47 w=0.85 l=0.5
X1 Y a_434_598# VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2618 pd=2.13 as=0.2618 ps=2.13 w=0.68 l=0.5
C0 VDD VSS 4.17959f
