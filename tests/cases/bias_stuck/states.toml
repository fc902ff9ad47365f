# Zero-current state of levrik_bias at tt and 27 C, written by python -m levrik.bias.stuck
# from build/spice/levrik_bias.spice with startup_en held at VSS. Voltages in V, sink currents in A.
corner = "tt"
temp = 27

[[state]]
vdd = 3
VBN1 = 0.0258744
VBN2 = 0.0258744
VBN3 = 0.0258744
VBNC1 = 0.0625995
VBNC2 = 0.0625995
VBNC3 = 0.0625995
VBP1 = 2.74781
VBP2 = 2.74781
VBP3 = 2.74781
VBPC1 = 2.82474
VBPC2 = 2.82474
VBPC3 = 2.82474
core_ng = 0.115814
core_pg = 2.70716
core_pc = 2.76622
core_nc = 0.169364
core_nh = 0.234093
core_r1 = 5.5873e-08
core_r2 = 3.26801e-06
dist_pg = 2.95242
dist_pc = 2.75971
dist_a0 = 1.80616
startup_en = 0
sink1 = 1.0826e-11
sink2 = 1.0826e-11
sink3 = 1.0826e-11

[[state]]
vdd = 3.25
VBN1 = 0.027918
VBN2 = 0.027918
VBN3 = 0.027918
VBNC1 = 0.0676207
VBNC2 = 0.0676207
VBNC3 = 0.0676207
VBP1 = 2.97502
VBP2 = 2.97502
VBP3 = 2.97502
VBPC1 = 3.05931
VBPC2 = 3.05931
VBPC3 = 3.05931
core_ng = 0.124943
core_pg = 2.93058
core_pc = 2.99482
core_nc = 0.183134
core_nh = 0.252282
core_r1 = 6.79222e-08
core_r2 = 4.51659e-06
dist_pg = 3.19841
dist_pc = 2.98771
dist_a0 = 1.95269
startup_en = 0
sink1 = 1.08253e-11
sink2 = 1.08253e-11
sink3 = 1.08253e-11

[[state]]
vdd = 3.5
VBN1 = 0.0299533
VBN2 = 0.0299533
VBN3 = 0.0299533
VBNC1 = 0.0726306
VBNC2 = 0.0726306
VBNC3 = 0.0726306
VBP1 = 3.20195
VBP2 = 3.20195
VBP3 = 3.20195
VBPC1 = 3.2937
VBPC2 = 3.2937
VBPC3 = 3.2937
core_ng = 0.134
core_pg = 3.15371
core_pc = 3.22312
core_nc = 0.196894
core_nh = 0.270139
core_r1 = 8.28434e-08
core_r2 = 6.21015e-06
dist_pg = 3.44435
dist_pc = 3.21537
dist_a0 = 2.09877
startup_en = 0
sink1 = 1.08247e-11
sink2 = 1.08247e-11
sink3 = 1.08246e-11

[[state]]
vdd = 3.75
VBN1 = 0.0319806
VBN2 = 0.0319806
VBN3 = 0.0319806
VBNC1 = 0.077629
VBNC2 = 0.077629
VBNC3 = 0.077629
VBP1 = 3.4286
VBP2 = 3.4286
VBP3 = 3.4286
VBPC1 = 3.52793
VBPC2 = 3.52793
VBPC3 = 3.52793
core_ng = 0.142979
core_pg = 3.3766
core_pc = 3.45113
core_nc = 0.210687
core_nh = 0.287847
core_r1 = 1.01404e-07
core_r2 = 8.51044e-06
dist_pg = 3.69013
dist_pc = 3.4427
dist_a0 = 2.24437
startup_en = 0
sink1 = 1.08242e-11
sink2 = 1.08241e-11
sink3 = 1.08241e-11

[[state]]
vdd = 4
VBN1 = 0.0340013
VBN2 = 0.0340013
VBN3 = 0.0340013
VBNC1 = 0.0826157
VBNC2 = 0.0826157
VBNC3 = 0.0826158
VBP1 = 3.655
VBP2 = 3.655
VBP3 = 3.655
VBPC1 = 3.76198
VBPC2 = 3.76198
VBPC3 = 3.76198
core_ng = 0.151875
core_pg = 3.59931
core_pc = 3.6789
core_nc = 0.224596
core_nh = 0.305675
core_r1 = 1.24562e-07
core_r2 = 1.17157e-05
dist_pg = 3.93565
dist_pc = 3.66967
dist_a0 = 2.38947
startup_en = 0
sink1 = 1.08239e-11
sink2 = 1.08239e-11
sink3 = 1.08238e-11

[[state]]
vdd = 4.25
VBN1 = 0.0360185
VBN2 = 0.0360185
VBN3 = 0.0360185
VBNC1 = 0.0875935
VBNC2 = 0.0875935
VBNC3 = 0.0875936
VBP1 = 3.88115
VBP2 = 3.88115
VBP3 = 3.88115
VBPC1 = 3.99586
VBPC2 = 3.99586
VBPC3 = 3.99586
core_ng = 0.160693
core_pg = 3.82196
core_pc = 3.90648
core_nc = 0.238776
core_nh = 0.323798
core_r1 = 1.53541e-07
core_r2 = 1.62434e-05
dist_pg = 4.18077
dist_pc = 3.8963
dist_a0 = 2.53404
startup_en = 0
sink1 = 1.08237e-11
sink2 = 1.08237e-11
sink3 = 1.08237e-11

[[state]]
vdd = 4.5
VBN1 = 0.038041
VBN2 = 0.038041
VBN3 = 0.038041
VBNC1 = 0.0925653
VBNC2 = 0.0925653
VBNC3 = 0.0925653
VBP1 = 4.10706
VBP2 = 4.10706
VBP3 = 4.10706
VBPC1 = 4.22956
VBPC2 = 4.22956
VBPC3 = 4.22956
core_ng = 0.169447
core_pg = 4.04467
core_pc = 4.13399
core_nc = 0.253518
core_nh = 0.34233
core_r1 = 1.89971e-07
core_r2 = 2.25489e-05
dist_pg = 4.42538
dist_pc = 4.12254
dist_a0 = 2.67807
startup_en = 0
sink1 = 1.08237e-11
sink2 = 1.08237e-11
sink3 = 1.08237e-11

[[state]]
vdd = 4.75
VBN1 = 0.0400903
VBN2 = 0.0400903
VBN3 = 0.0400903
VBNC1 = 0.0975438
VBNC2 = 0.0975438
VBNC3 = 0.0975438
VBP1 = 4.33273
VBP2 = 4.33273
VBP3 = 4.33273
VBPC1 = 4.46305
VBPC2 = 4.46305
VBPC3 = 4.46305
core_ng = 0.178196
core_pg = 4.26766
core_pc = 4.36166
core_nc = 0.269376
core_nh = 0.361501
core_r1 = 2.36311e-07
core_r2 = 3.12038e-05
dist_pg = 4.66929
dist_pc = 4.34839
dist_a0 = 2.82152
startup_en = 0
sink1 = 1.08237e-11
sink2 = 1.08238e-11
sink3 = 1.08238e-11

[[state]]
vdd = 5
VBN1 = 0.0422186
VBN2 = 0.0422186
VBN3 = 0.0422186
VBNC1 = 0.102571
VBNC2 = 0.102571
VBNC3 = 0.102571
VBP1 = 4.55816
VBP2 = 4.55816
VBP3 = 4.55816
VBPC1 = 4.69629
VBPC2 = 4.69629
VBPC3 = 4.69629
core_ng = 0.187091
core_pg = 4.49129
core_pc = 4.58985
core_nc = 0.287373
core_nh = 0.381823
core_r1 = 2.96906e-07
core_r2 = 4.31287e-05
dist_pg = 4.91223
dist_pc = 4.57381
dist_a0 = 2.96434
startup_en = 0
sink1 = 1.08236e-11
sink2 = 1.08236e-11
sink3 = 1.08236e-11

[[state]]
vdd = 5.25
VBN1 = 0.0445264
VBN2 = 0.0445264
VBN3 = 0.0445264
VBNC1 = 0.107735
VBNC2 = 0.107735
VBNC3 = 0.107735
VBP1 = 4.78331
VBP2 = 4.78331
VBP3 = 4.78331
VBPC1 = 4.92923
VBPC2 = 4.92923
VBPC3 = 4.92923
core_ng = 0.196445
core_pg = 4.71606
core_pc = 4.81911
core_nc = 0.309243
core_nh = 0.404165
core_r1 = 3.80408e-07
core_r2 = 6.00246e-05
dist_pg = 5.15375
dist_pc = 4.79872
dist_a0 = 3.10637
startup_en = 0
sink1 = 1.08226e-11
sink2 = 1.08226e-11
sink3 = 1.08226e-11

[[state]]
vdd = 5.5
VBN1 = 0.0472078
VBN2 = 0.0472078
VBN3 = 0.0472078
VBNC1 = 0.113233
VBNC2 = 0.113233
VBNC3 = 0.113233
VBP1 = 5.00814
VBP2 = 5.00814
VBP3 = 5.00814
VBPC1 = 5.16176
VBPC2 = 5.16176
VBPC3 = 5.16176
core_ng = 0.206886
core_pg = 4.94263
core_pc = 5.0502
core_nc = 0.337725
core_nh = 0.429833
core_r1 = 5.05836e-07
core_r2 = 8.55088e-05
dist_pg = 5.39296
dist_pc = 5.02302
dist_a0 = 3.24727
startup_en = 0
sink1 = 1.08195e-11
sink2 = 1.08195e-11
sink3 = 1.08195e-11
