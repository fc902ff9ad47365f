# Zero-current state of levrik_bias at tt and 27 C, written by python -m levrik.bias.stuck
# from build/spice/levrik_bias.spice with startup_en held at VSS. Voltages in V, sink currents in A.
corner = "tt"
temp = 27

[[state]]
vdd = 3
VBN1 = 0.0257881
VBN2 = 0.0257881
VBN3 = 0.0257881
VBNC1 = 0.0625362
VBNC2 = 0.0625362
VBNC3 = 0.0625362
VBP1 = 2.74781
VBP2 = 2.74781
VBP3 = 2.74781
VBPC1 = 2.82474
VBPC2 = 2.82474
VBPC3 = 2.82474
core_ng = 0.115835
core_pg = 2.70819
core_pc = 2.76755
core_nc = 0.169386
core_nh = 0.234131
core_r1 = 5.58929e-08
core_r2 = 3.26972e-06
core_y = 0.189353
dist_pg = 2.95249
dist_pc = 2.76001
dist_a0 = 1.81138
startup_en = 0
sink1 = 1.08264e-11
sink2 = 1.08264e-11
sink3 = 1.08264e-11

[[state]]
vdd = 3.25
VBN1 = 0.0278255
VBN2 = 0.0278255
VBN3 = 0.0278255
VBNC1 = 0.0675477
VBNC2 = 0.0675477
VBNC3 = 0.0675477
VBP1 = 2.97501
VBP2 = 2.97501
VBP3 = 2.97501
VBPC1 = 3.0593
VBPC2 = 3.0593
VBPC3 = 3.0593
core_ng = 0.124966
core_pg = 2.93171
core_pc = 2.99628
core_nc = 0.183157
core_nh = 0.252322
core_r1 = 6.79493e-08
core_r2 = 4.51923e-06
core_y = 0.203536
dist_pg = 3.1985
dist_pc = 2.98804
dist_a0 = 1.95849
startup_en = 0
sink1 = 1.08259e-11
sink2 = 1.08259e-11
sink3 = 1.08259e-11

[[state]]
vdd = 3.5
VBN1 = 0.0298545
VBN2 = 0.0298545
VBN3 = 0.0298545
VBNC1 = 0.0725471
VBNC2 = 0.0725471
VBNC3 = 0.0725471
VBP1 = 3.20194
VBP2 = 3.20194
VBP3 = 3.20194
VBPC1 = 3.2937
VBPC2 = 3.2937
VBPC3 = 3.2937
core_ng = 0.134025
core_pg = 3.15493
core_pc = 3.22471
core_nc = 0.196915
core_nh = 0.270179
core_r1 = 8.28805e-08
core_r2 = 6.21391e-06
core_y = 0.217414
dist_pg = 3.44444
dist_pc = 3.21574
dist_a0 = 2.10518
startup_en = 0
sink1 = 1.08257e-11
sink2 = 1.08257e-11
sink3 = 1.08257e-11

[[state]]
vdd = 3.75
VBN1 = 0.0318763
VBN2 = 0.0318763
VBN3 = 0.0318763
VBNC1 = 0.0775339
VBNC2 = 0.0775339
VBNC3 = 0.0775339
VBP1 = 3.4286
VBP2 = 3.4286
VBP3 = 3.4286
VBPC1 = 3.52792
VBPC2 = 3.52792
VBPC3 = 3.52792
core_ng = 0.143006
core_pg = 3.37791
core_pc = 3.45285
core_nc = 0.210704
core_nh = 0.287887
core_r1 = 1.01453e-07
core_r2 = 8.51644e-06
core_y = 0.231119
dist_pg = 3.69023
dist_pc = 3.44311
dist_a0 = 2.25142
startup_en = 0
sink1 = 1.08256e-11
sink2 = 1.08256e-11
sink3 = 1.08256e-11

[[state]]
vdd = 4
VBN1 = 0.0338911
VBN2 = 0.0338911
VBN3 = 0.0338911
VBNC1 = 0.0825084
VBNC2 = 0.0825084
VBNC3 = 0.0825084
VBP1 = 3.655
VBP2 = 3.655
VBP3 = 3.655
VBPC1 = 3.76198
VBPC2 = 3.76198
VBPC3 = 3.76198
core_ng = 0.151904
core_pg = 3.6007
core_pc = 3.68072
core_nc = 0.224599
core_nh = 0.305709
core_r1 = 1.24623e-07
core_r2 = 1.17241e-05
core_y = 0.24479
dist_pg = 3.93576
dist_pc = 3.67013
dist_a0 = 2.3972
startup_en = 0
sink1 = 1.08258e-11
sink2 = 1.08258e-11
sink3 = 1.08258e-11

[[state]]
vdd = 4.25
VBN1 = 0.0359028
VBN2 = 0.0359028
VBN3 = 0.0359028
VBNC1 = 0.0874729
VBNC2 = 0.0874729
VBNC3 = 0.0874729
VBP1 = 3.88115
VBP2 = 3.88115
VBP3 = 3.88115
VBPC1 = 3.99586
VBPC2 = 3.99586
VBPC3 = 3.99586
core_ng = 0.160722
core_pg = 3.82338
core_pc = 3.90836
core_nc = 0.238752
core_nh = 0.323817
core_r1 = 1.53609e-07
core_r2 = 1.62546e-05
core_y = 0.258479
dist_pg = 4.18089
dist_pc = 3.8968
dist_a0 = 2.54249
startup_en = 0
sink1 = 1.08262e-11
sink2 = 1.08262e-11
sink3 = 1.08262e-11

[[state]]
vdd = 4.5
VBN1 = 0.03792
VBN2 = 0.03792
VBN3 = 0.03792
VBNC1 = 0.0924304
VBNC2 = 0.0924304
VBNC3 = 0.0924304
VBP1 = 4.10705
VBP2 = 4.10706
VBP3 = 4.10705
VBPC1 = 4.22955
VBPC2 = 4.22955
VBPC3 = 4.22955
core_ng = 0.169475
core_pg = 4.04607
core_pc = 4.13587
core_nc = 0.253441
core_nh = 0.342318
core_r1 = 1.90031e-07
core_r2 = 2.25613e-05
core_y = 0.272141
dist_pg = 4.4255
dist_pc = 4.1231
dist_a0 = 2.68729
startup_en = 0
sink1 = 1.08269e-11
sink2 = 1.0827e-11
sink3 = 1.0827e-11

[[state]]
vdd = 4.75
VBN1 = 0.0399648
VBN2 = 0.0399648
VBN3 = 0.0399648
VBNC1 = 0.0973933
VBNC2 = 0.0973933
VBNC3 = 0.0973933
VBP1 = 4.33273
VBP2 = 4.33273
VBP3 = 4.33273
VBPC1 = 4.46304
VBPC2 = 4.46304
VBPC3 = 4.46304
core_ng = 0.178221
core_pg = 4.26894
core_pc = 4.36338
core_nc = 0.269207
core_nh = 0.361431
core_r1 = 2.36326e-07
core_r2 = 3.12137e-05
core_y = 0.285805
dist_pg = 4.66942
dist_pc = 4.34901
dist_a0 = 2.83158
startup_en = 0
sink1 = 1.08278e-11
sink2 = 1.08279e-11
sink3 = 1.08278e-11

[[state]]
vdd = 5
VBN1 = 0.0420877
VBN2 = 0.0420877
VBN3 = 0.0420877
VBNC1 = 0.102404
VBNC2 = 0.102404
VBNC3 = 0.102404
VBP1 = 4.55815
VBP2 = 4.55815
VBP3 = 4.55815
VBPC1 = 4.69629
VBPC2 = 4.69629
VBPC3 = 4.69629
core_ng = 0.187112
core_pg = 4.49225
core_pc = 4.59118
core_nc = 0.287058
core_nh = 0.381663
core_r1 = 2.96805e-07
core_r2 = 4.31234e-05
core_y = 0.299662
dist_pg = 4.91238
dist_pc = 4.57449
dist_a0 = 2.9753
startup_en = 0
sink1 = 1.08287e-11
sink2 = 1.08287e-11
sink3 = 1.08287e-11

[[state]]
vdd = 5.25
VBN1 = 0.0443909
VBN2 = 0.0443909
VBN3 = 0.0443909
VBNC1 = 0.107549
VBNC2 = 0.107549
VBNC3 = 0.107549
VBP1 = 4.7833
VBP2 = 4.7833
VBP3 = 4.7833
VBPC1 = 4.92922
VBPC2 = 4.92922
VBPC3 = 4.92922
core_ng = 0.196457
core_pg = 4.71643
core_pc = 4.81967
core_nc = 0.308758
core_nh = 0.403891
core_r1 = 3.80085e-07
core_r2 = 5.99898e-05
core_y = 0.314158
dist_pg = 5.15391
dist_pc = 4.79948
dist_a0 = 3.11833
startup_en = 0
sink1 = 1.08288e-11
sink2 = 1.08288e-11
sink3 = 1.08288e-11

[[state]]
vdd = 5.5
VBN1 = 0.047068
VBN2 = 0.047068
VBN3 = 0.047068
VBNC1 = 0.113025
VBNC2 = 0.113025
VBNC3 = 0.113025
VBP1 = 5.00813
VBP2 = 5.00813
VBP3 = 5.00813
VBPC1 = 5.16175
VBPC2 = 5.16175
VBPC3 = 5.16175
core_ng = 0.206888
core_pg = 4.94205
core_pc = 5.04948
core_nc = 0.337193
core_nh = 0.429508
core_r1 = 5.05215e-07
core_r2 = 8.54374e-05
core_y = 0.330178
dist_pg = 5.39314
dist_pc = 5.02387
dist_a0 = 3.2604
startup_en = 0
sink1 = 1.08268e-11
sink2 = 1.08268e-11
sink3 = 1.08268e-11
