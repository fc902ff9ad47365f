* levrik_bias cut down to the core's M2 and the distribution diode, in the form of Magic's resistance extraction
.SUBCKT levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
* M2: three whole units, and one unit as two fingers on a shared drain, written both ways round
X3 core_pg__label11xt0 core_ng__label10xt0 core_r1__label12xt0 VSS__label1xt0 sky130_fd_pr__nfet_g5v0d10v5
+ ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X7 core_pg__label11xt1 CORE_NG__label10xt1 core_r1__label12xt1 VSS__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X11 core_r1__label12xt2 core_ng__label10xt2 core_pg__label11xt2 VSS__label1xt2 SKY130_FD_PR__NFET_G5V0D10V5 w=4 l=4
X0 core_r1__label12xt3 core_ng__label10xt3 core_pg__label11xt4 VSS__label1xt3 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
X5 core_pg__label11xt4 core_ng__label10xt4 core_r1__label12xt4 VSS__label1xt4 sky130_fd_pr__nfet_g5v0d10v5 w=2
* a comment between a line and its continuation
+ l=4
* Dummy at the end of M2's row, gate on VSS
X6 core_r1__label12xt5 VSS__label1xt5 core_r1__label12xt5 VSS__label1xt6 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
* M1 and the cascode above M2 share M2's gate or drain but not its source
X2 core_ng__label10xt5 core_ng__label10xt6 VSS__label1xt7 VSS__label1xt8 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X9 net_2_17_4_1 core_pc core_pg__label11xt3 VDD__label0xt0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
* Distribution diode as two fingers, and its cascode
X1 dist_a0__label15xt0 dist_pg__label14xt0 VDD__label0xt1 VDD__label0xt2 sky130_fd_pr__pfet_g5v0d10v5 w=8.31 l=16
X4 VDD__label0xt3 dist_pg__label14xt1 dist_a0__label15xt1 VDD__label0xt4 sky130_fd_pr__pfet_g5v0d10v5 w=8.31 l=16
X8 dist_pg__label14xt2 dist_pc dist_a0__label15xt2 VDD__label0xt5 sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
X10 core_r1__label12xt6 net_0_9_9_92 VSS__label1xt9 sky130_fd_pr__res_high_po_0p69 l=20
Rw0 core_ng core_ng__label10xt0 0.73
Rw1 core_ng core_ng__label10xt1 0.81
Rw2 core_r1__label12xt0 core_r1 1.2
Rw3 dist_a0 dist_a0__label15xt0 0.52
C0 core_ng VSS 2.1f
C1 dist_pg VDD 0.84f
.ENDS levrik_bias
