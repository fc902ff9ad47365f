* Stand-in levrik_bias for tempco_card: each SINK pin reaches VSS through a res_xhigh_po body of its own length.
* SINK3 reaches its body through a plain 300 kOhm resistor of TC1 0.004/K, so that its current moves most at -40 C
* where the others move most at 125 C. The bodies are long, or carry little voltage, so that their heads and the
* body's voltage coefficient move the currents by less than 1e-4. VDD and the bias pins are held to VSS by 1 MOhm.
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
X0 SINK1 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=400
X1 SINK2 VSS VSS sky130_fd_pr__res_xhigh_po_0p69
+ l=200
Rseries SINK3 sink3_series 300k tc1=0.004
X2 sink3_series VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l = 20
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
