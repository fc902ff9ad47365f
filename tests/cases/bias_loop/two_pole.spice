* Stand-in for levrik_bias: M3 and M4 as ideal transconductors, a loop with poles at core_y and core_r2
* gm times the voltage from g to b flows from d to s, and the gate has cg to b
.subckt loop_transconductor d g s b gm=1e-6 cg=0
G1 d s g b {gm}
Cg g b {cg}
.ends loop_transconductor
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
* M3 draws its current out of core_y, and M4 drives its own into core_r2
xm3 core_y core_r2 VSS VSS loop_transconductor gm=1e-5 cg=4e-13
xm4 VSS core_y core_r2 VSS loop_transconductor gm=2e-5
Ry core_y VSS 1e7
Cy core_y VSS 1.6e-12
Rr2 core_r2 VSS 1e5
Cr2 core_r2 VSS 4e-13
* Sinks at 2 uA and the bias pins on resistors, so that the bench's operating point sees a running block
Rsink1 SINK1 VSS 6e5
Rsink2 SINK2 VSS 6e5
Rsink3 SINK3 VSS 6e5
Rbn1 VBN1 VSS 1e6
Rbn2 VBN2 VSS 1e6
Rbn3 VBN3 VSS 1e6
Rbnc1 VBNC1 VSS 1e6
Rbnc2 VBNC2 VSS 1e6
Rbnc3 VBNC3 VSS 1e6
Rbp1 VBP1 VSS 1e6
Rbp2 VBP2 VSS 1e6
Rbp3 VBP3 VSS 1e6
Rbpc1 VBPC1 VSS 1e6
Rbpc2 VBPC2 VSS 1e6
Rbpc3 VBPC3 VSS 1e6
.ends levrik_bias
