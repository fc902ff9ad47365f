* Stand-in for levrik_bias: each SINK pin reaches VSS through Rdown, and VDD through Rup and Cup
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
* Channel 1 just under 40 dB at 100 kHz, channel 2 just over and channel 3 well over
Rdown1 SINK1 VSS 6e5
Rup1 VDD SINK1 3e8
Cup1 VDD SINK1 8.2e-15
Rdown2 SINK2 VSS 6e5
Rup2 VDD SINK2 3e8
Cup2 VDD SINK2 7.8e-15
Rdown3 SINK3 VSS 6e5
Rup3 VDD SINK3 3e9
Cup3 VDD SINK3 8e-16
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
