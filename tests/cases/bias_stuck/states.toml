# Zero-current state of levrik_bias at tt and 27 C, written by python -m levrik.bias.stuck
# from build/spice/levrik_bias.spice with startup_en held at VSS. Voltages in V, sink currents in A.
corner = "tt"
temp = 27

[[state]]
vdd = 3
VBN1 = 0.0134774
VBN2 = 0.0134774
VBN3 = 0.0134774
VBNC1 = 0.0629197
VBNC2 = 0.0629197
VBNC3 = 0.0629197
VBP1 = 2.81645
VBP2 = 2.81645
VBP3 = 2.81645
VBPC1 = 2.75455
VBPC2 = 2.75455
VBPC3 = 2.75455
core_ng = 0.0858794
core_pg = 2.75375
core_pc = 2.81335
core_nc = 0.107849
core_nh = 0.204801
core_r1 = 1.38401e-08
core_r2 = 5.37013e-07
dist_pg = 2.9752
dist_pc = 2.81012
dist_a0 = 2.37186
startup_en = 0
sink1 = 3.5929e-12
sink2 = 3.5929e-12
sink3 = 3.59288e-12

[[state]]
vdd = 3.25
VBN1 = 0.0145094
VBN2 = 0.0145094
VBN3 = 0.0145094
VBNC1 = 0.0679476
VBNC2 = 0.0679476
VBNC3 = 0.0679476
VBP1 = 3.05028
VBP2 = 3.05028
VBP3 = 3.05028
VBPC1 = 2.98356
VBPC2 = 2.98356
VBPC3 = 2.98356
core_ng = 0.092574
core_pg = 2.98142
core_pc = 3.04645
core_nc = 0.116339
core_nh = 0.221231
core_r1 = 1.63896e-08
core_r2 = 6.85703e-07
dist_pg = 3.22317
dist_pc = 3.04297
dist_a0 = 2.56662
startup_en = 0
sink1 = 3.59263e-12
sink2 = 3.59263e-12
sink3 = 3.59263e-12

[[state]]
vdd = 3.5
VBN1 = 0.0155373
VBN2 = 0.0155373
VBN3 = 0.0155373
VBNC1 = 0.072959
VBNC2 = 0.072959
VBNC3 = 0.072959
VBP1 = 3.28393
VBP2 = 3.28393
VBP3 = 3.28393
VBPC1 = 3.21234
VBPC2 = 3.21234
VBPC3 = 3.21234
core_ng = 0.0992225
core_pg = 3.20881
core_pc = 3.27932
core_nc = 0.124781
core_nh = 0.237516
core_r1 = 1.94441e-08
core_r2 = 8.77047e-07
dist_pg = 3.47114
dist_pc = 3.2756
dist_a0 = 2.76111
startup_en = 0
sink1 = 3.59279e-12
sink2 = 3.59279e-12
sink3 = 3.59279e-12

[[state]]
vdd = 3.75
VBN1 = 0.0165614
VBN2 = 0.0165614
VBN3 = 0.0165614
VBNC1 = 0.0779528
VBNC2 = 0.0779528
VBNC3 = 0.0779528
VBP1 = 3.51741
VBP2 = 3.51741
VBP3 = 3.51741
VBPC1 = 3.4409
VBPC2 = 3.4409
VBPC3 = 3.4409
core_ng = 0.105823
core_pg = 3.43591
core_pc = 3.51196
core_nc = 0.133176
core_nh = 0.253643
core_r1 = 2.31106e-08
core_r2 = 1.12238e-06
dist_pg = 3.7191
dist_pc = 3.508
dist_a0 = 2.9553
startup_en = 0
sink1 = 3.59346e-12
sink2 = 3.59343e-12
sink3 = 3.59343e-12

[[state]]
vdd = 4
VBN1 = 0.0175823
VBN2 = 0.0175823
VBN3 = 0.0175823
VBNC1 = 0.0829301
VBNC2 = 0.0829301
VBNC3 = 0.0829301
VBP1 = 3.75071
VBP2 = 3.75071
VBP3 = 3.75071
VBPC1 = 3.66923
VBPC2 = 3.66923
VBPC3 = 3.66923
core_ng = 0.11238
core_pg = 3.66273
core_pc = 3.74438
core_nc = 0.141535
core_nh = 0.269599
core_r1 = 2.75219e-08
core_r2 = 1.43546e-06
dist_pg = 3.96707
dist_pc = 3.74019
dist_a0 = 3.14919
startup_en = 0
sink1 = 3.59454e-12
sink2 = 3.59454e-12
sink3 = 3.5946e-12

[[state]]
vdd = 4.25
VBN1 = 0.0186017
VBN2 = 0.0186017
VBN3 = 0.0186017
VBNC1 = 0.087891
VBNC2 = 0.087891
VBNC3 = 0.087891
VBP1 = 3.98384
VBP2 = 3.98384
VBP3 = 3.98384
VBPC1 = 3.89733
VBPC2 = 3.89733
VBPC3 = 3.89733
core_ng = 0.118899
core_pg = 3.8893
core_pc = 3.97657
core_nc = 0.149882
core_nh = 0.285381
core_r1 = 3.2849e-08
core_r2 = 1.83361e-06
dist_pg = 4.21503
dist_pc = 3.97215
dist_a0 = 3.3428
startup_en = 0
sink1 = 3.59612e-12
sink2 = 3.59612e-12
sink3 = 3.59612e-12

[[state]]
vdd = 4.5
VBN1 = 0.0196221
VBN2 = 0.0196221
VBN3 = 0.0196221
VBNC1 = 0.0928364
VBNC2 = 0.0928364
VBNC3 = 0.0928364
VBP1 = 4.21677
VBP2 = 4.21677
VBP3 = 4.21677
VBPC1 = 4.12519
VBPC2 = 4.12519
VBPC3 = 4.12519
core_ng = 0.125404
core_pg = 4.11562
core_pc = 4.20855
core_nc = 0.158266
core_nh = 0.300994
core_r1 = 3.93452e-08
core_r2 = 2.34056e-06
dist_pg = 4.46298
dist_pc = 4.20389
dist_a0 = 3.53611
startup_en = 0
sink1 = 3.59826e-12
sink2 = 3.59826e-12
sink3 = 3.59821e-12

[[state]]
vdd = 4.75
VBN1 = 0.0206529
VBN2 = 0.0206529
VBN3 = 0.0206529
VBNC1 = 0.0977779
VBNC2 = 0.0977779
VBNC3 = 0.0977779
VBP1 = 4.44948
VBP2 = 4.44948
VBP3 = 4.44948
VBPC1 = 4.35276
VBPC2 = 4.35276
VBPC3 = 4.35276
core_ng = 0.13196
core_pg = 4.34171
core_pc = 4.44031
core_nc = 0.166808
core_nh = 0.316491
core_r1 = 4.74567e-08
core_r2 = 2.99632e-06
dist_pg = 4.71091
dist_pc = 4.43538
dist_a0 = 3.72912
startup_en = 0
sink1 = 3.60076e-12
sink2 = 3.60076e-12
sink3 = 3.60073e-12

[[state]]
vdd = 5
VBN1 = 0.0217124
VBN2 = 0.0217124
VBN3 = 0.0217124
VBNC1 = 0.102739
VBNC2 = 0.102739
VBNC3 = 0.102739
VBP1 = 4.68193
VBP2 = 4.68193
VBP3 = 4.68193
VBPC1 = 4.57998
VBPC2 = 4.57998
VBPC3 = 4.57998
core_ng = 0.138721
core_pg = 4.56762
core_pc = 4.67188
core_nc = 0.175795
core_nh = 0.331992
core_r1 = 5.80727e-08
core_r2 = 3.88146e-06
dist_pg = 4.95879
dist_pc = 4.66663
dist_a0 = 3.92184
startup_en = 0
sink1 = 3.60345e-12
sink2 = 3.60345e-12
sink3 = 3.60342e-12

[[state]]
vdd = 5.25
VBN1 = 0.0228383
VBN2 = 0.0228383
VBN3 = 0.0228383
VBNC1 = 0.107779
VBNC2 = 0.107779
VBNC3 = 0.107779
VBP1 = 4.914
VBP2 = 4.914
VBP3 = 4.914
VBPC1 = 4.8067
VBPC2 = 4.8067
VBPC3 = 4.80671
core_ng = 0.145995
core_pg = 4.79337
core_pc = 4.90329
core_nc = 0.185766
core_nh = 0.347767
core_r1 = 7.30807e-08
core_r2 = 5.17432e-06
dist_pg = 5.20656
dist_pc = 4.8976
dist_a0 = 4.11424
startup_en = 0
sink1 = 3.60584e-12
sink2 = 3.60584e-12
sink3 = 3.60581e-12

[[state]]
vdd = 5.5
VBN1 = 0.0241022
VBN2 = 0.0241022
VBN3 = 0.0241022
VBNC1 = 0.113026
VBNC2 = 0.113026
VBNC3 = 0.113026
VBP1 = 5.14558
VBP2 = 5.14558
VBP3 = 5.14558
VBPC1 = 5.03273
VBPC2 = 5.03273
VBPC3 = 5.03273
core_ng = 0.154374
core_pg = 5.01903
core_pc = 5.13462
core_nc = 0.197777
core_nh = 0.36428
core_r1 = 9.66311e-08
core_r2 = 7.29792e-06
dist_pg = 5.4541
dist_pc = 5.12825
dist_a0 = 4.30627
startup_en = 0
sink1 = 3.60664e-12
sink2 = 3.60664e-12
sink3 = 3.60662e-12
