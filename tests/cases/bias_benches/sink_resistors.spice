* Stand-in for levrik_bias: each SINK pin reaches VSS through a resistor with a TC of its own
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
* Channel 1 deviates most at -40 C, channels 2 and 3 at 125 C
Rsink1 SINK1 VSS 6e5 tc1=4e-3
Rsink2 SINK2 VSS 4.8e5 tc1=-1.5e-3
Rsink3 SINK3 VSS 7.5e5 tc1=2e-3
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
* The probe nets that the sink bench prints, each on a resistor of its own
Rcore_ng core_ng VSS 1e6
Rcore_pg core_pg VSS 1e6
Rcore_pc core_pc VSS 1e6
Rcore_nc core_nc VSS 1e6
Rcore_nh core_nh VSS 1e6
Rcore_r1 core_r1 VSS 1e6
Rcore_r2 core_r2 VSS 1e6
Rdist_pg dist_pg VSS 1e6
Rdist_pc dist_pc VSS 1e6
Rdist_a0 dist_a0 VSS 1e6
Rstartup_en startup_en VSS 1e6
.ends levrik_bias
