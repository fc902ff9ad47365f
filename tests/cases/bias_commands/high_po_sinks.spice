* Stand-in levrik_bias with no res_xhigh_po body: each SINK pin reaches VSS through a res_high_po body of its own
* length. VDD and the bias pins are held to VSS by 1 MOhm.
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
X0 SINK1 VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
X1 SINK2 VSS VSS sky130_fd_pr__res_high_po_0p69 l=5
X2 SINK3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=10
Rhold0 VDD VSS 1meg
Rhold1 VBN1 VSS 1meg
Rhold2 VBN2 VSS 1meg
Rhold3 VBN3 VSS 1meg
Rhold4 VBNC1 VSS 1meg
Rhold5 VBNC2 VSS 1meg
Rhold6 VBNC3 VSS 1meg
Rhold7 VBP1 VSS 1meg
Rhold8 VBP2 VSS 1meg
Rhold9 VBP3 VSS 1meg
Rhold10 VBPC1 VSS 1meg
Rhold11 VBPC2 VSS 1meg
Rhold12 VBPC3 VSS 1meg
.ends levrik_bias
