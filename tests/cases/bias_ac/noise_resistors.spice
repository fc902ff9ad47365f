* Stand-in for levrik_bias: each SINK pin reaches VSS through a resistor, whose thermal noise is the sink's only noise
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
* Channel 1, which the bench reads, just over 2 nA rms from 100 Hz to 10 MHz at 27 C, channel 2 noisier and 3 quieter
Rsink1 SINK1 VSS 4.1e4
Rsink2 SINK2 VSS 2e4
Rsink3 SINK3 VSS 8.2e4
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
