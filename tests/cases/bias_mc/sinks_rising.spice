* Stand-in for levrik_bias with unequal sinks. Plain resistors take no mismatch, so the figure is the same in every sample
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
* Channel 1 sinks 2.0 uA, channel 2 2.4 uA and channel 3 3.0 uA at 1.2 V
Rsink1 SINK1 VSS 6e5
Rsink2 SINK2 VSS 5e5
Rsink3 SINK3 VSS 4e5
* Bias pins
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
