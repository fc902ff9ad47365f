* Stand-in for levrik_bias with ideal pins at the schematic's tt, 27 C, 3.3 V voltages, except two faults
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
Isink1 SINK1 VSS 1.918e-6
Isink2 SINK2 VSS 1.918e-6
Isink3 SINK3 VSS 1.918e-6
Vbn1 VBN1 VSS 0.9400
Vbn2 VBN2 VSS 0.9400
Vbn3 VBN3 VSS 0.9400
* Channel 3's VBNC 0.4 V low, which leaves its NMOS source no headroom
Vbnc1 VBNC1 VSS 1.3022
Vbnc2 VBNC2 VSS 1.3022
Vbnc3 VBNC3 VSS 0.9022
Vbp1 VDD VBP1 1.2961
Vbp2 VDD VBP2 1.2961
Vbp3 VDD VBP3 1.2961
* Channel 1's VBPC 0.4 V high, which leaves its PMOS source no headroom
Vbpc1 VDD VBPC1 1.4380
Vbpc2 VDD VBPC2 1.8380
Vbpc3 VDD VBPC3 1.8380
.ends levrik_bias
