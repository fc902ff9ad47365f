* levrik_bias with no start-up: the schematic of commit 4fb6ecc with the last leak device's drain moved
* off startup_en, so that the enable floats, rshunt holds it at VSS, and nothing injects or pulls down.
.subckt levrik_bias VDD VSS SINK1 SINK2 SINK3 VBN1 VBN2 VBN3 VBNC1 VBNC2 VBNC3 VBP1 VBP2 VBP3 VBPC1 VBPC2 VBPC3
* core
xcore_m1 core_ng core_ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2_1 core_n1 core_ng core_r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2_2 core_n1 core_ng core_r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2_3 core_n1 core_ng core_r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2_4 core_n1 core_ng core_r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2c_1 core_n2 core_nc core_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2c_2 core_n2 core_nc core_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2c_3 core_n2 core_nc core_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2c_4 core_n2 core_nc core_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2h_1 core_pg core_nh core_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2h_2 core_pg core_nh core_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2h_3 core_pg core_nh core_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_m2h_4 core_pg core_nh core_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xcore_mp1 core_a1 core_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xcore_mc1 core_ng core_pc core_a1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xcore_mp2 core_a2 core_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xcore_mc2 core_pg core_pc core_a2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xcore_mp3 core_a3 core_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xcore_mc3 core_y core_pc core_a3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xcore_m3 core_y core_r2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
xcore_m4 core_n4 core_y core_r2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
xcore_m4c dist_pg core_nh core_n4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=4
xcore_mf core_r2 core_ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.8 l=4
* resistor
xcore_r1_1 core_r1 core_r1_1 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r1_2 core_r1_1 core_r1_2 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r1_3 core_r1_2 core_r1_3 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r1_4 core_r1_3 core_r1_4 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r1_5 core_r1_4 core_r1_5 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r1_6 core_r1_5 core_r1_6 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r1_7 core_r1_6 VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_1 core_r2 core_r2_1 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_2 core_r2_1 core_r2_2 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_3 core_r2_2 core_r2_3 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_4 core_r2_3 core_r2_4 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_5 core_r2_4 core_r2_5 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_6 core_r2_5 core_r2_6 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_7 core_r2_6 core_r2_7 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_8 core_r2_7 core_r2_8 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_9 core_r2_8 core_r2_9 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_10 core_r2_9 core_r2_10 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_11 core_r2_10 core_r2_11 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_12 core_r2_11 core_r2_12 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_13 core_r2_12 core_r2_13 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_14 core_r2_13 core_r2_14 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_15 core_r2_14 core_r2_15 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_16 core_r2_15 core_r2_16 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_17 core_r2_16 core_r2_17 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_18 core_r2_17 core_r2_18 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_19 core_r2_18 core_r2_19 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_20 core_r2_19 core_r2_20 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_21 core_r2_20 core_r2_21 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_22 core_r2_21 core_r2_22 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_23 core_r2_22 core_r2_23 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_24 core_r2_23 core_r2_24 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_25 core_r2_24 core_r2_25 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_26 core_r2_25 core_r2_26 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_27 core_r2_26 core_r2_27 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_28 core_r2_27 core_r2_28 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_29 core_r2_28 core_r2_29 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_30 core_r2_29 core_r2_30 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_31 core_r2_30 core_r2_31 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_32 core_r2_31 core_r2_32 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_33 core_r2_32 core_r2_33 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_34 core_r2_33 core_r2_34 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_35 core_r2_34 core_r2_35 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_36 core_r2_35 core_r2_36 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_37 core_r2_36 core_r2_37 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_38 core_r2_37 core_r2_38 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_39 core_r2_38 core_r2_39 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_40 core_r2_39 core_r2_40 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_41 core_r2_40 core_r2_41 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_42 core_r2_41 core_r2_42 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_43 core_r2_42 core_r2_43 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_44 core_r2_43 core_r2_44 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_45 core_r2_44 core_r2_45 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_46 core_r2_45 core_r2_46 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_47 core_r2_46 core_r2_47 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_48 core_r2_47 core_r2_48 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_49 core_r2_48 core_r2_49 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_50 core_r2_49 core_r2_50 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_51 core_r2_50 core_r2_51 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_52 core_r2_51 core_r2_52 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_53 core_r2_52 core_r2_53 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_54 core_r2_53 core_r2_54 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_55 core_r2_54 core_r2_55 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_56 core_r2_55 core_r2_56 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_57 core_r2_56 core_r2_57 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_58 core_r2_57 core_r2_58 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_59 core_r2_58 core_r2_59 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_60 core_r2_59 core_r2_60 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_61 core_r2_60 core_r2_61 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_62 core_r2_61 core_r2_62 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_63 core_r2_62 core_r2_63 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_64 core_r2_63 core_r2_64 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_65 core_r2_64 core_r2_65 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_66 core_r2_65 core_r2_66 VSS sky130_fd_pr__res_high_po_0p69 l=20
xcore_r2_67 core_r2_66 VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
* cascode bias
xbias_n1 core_pc core_ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xbias_p1 core_pc core_pc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.72 l=16
xbias_n2 dist_pc core_ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xbias_p2 dist_pc dist_pc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.17 l=16
xbias_p3 core_nc core_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xbias_n3 core_nc core_nc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.05 l=16
xbias_p4 core_nh core_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
xbias_n4 core_nh core_nh bias_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xbias_n5 bias_s1 bias_s1 bias_s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
xbias_n6 bias_s2 bias_s2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
* startup
xstartup_leak1 startup_l1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak2 startup_l2 VSS startup_l1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak3 startup_l3 VSS startup_l2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak4 startup_l4 VSS startup_l3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak5 startup_l5 VSS startup_l4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak6 startup_l6 VSS startup_l5 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak7 startup_l7 VSS startup_l6 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak8 startup_l8 VSS startup_l7 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak9 startup_l9 VSS startup_l8 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak10 startup_l10 VSS startup_l9 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak11 startup_l11 VSS startup_l10 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak12 startup_l12 VSS startup_l11 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak13 startup_l13 VSS startup_l12 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak14 startup_l14 VSS startup_l13 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak15 startup_l15 VSS startup_l14 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak16 startup_l16 VSS startup_l15 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak17 startup_l17 VSS startup_l16 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak18 startup_l18 VSS startup_l17 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak19 startup_l19 VSS startup_l18 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak20 startup_l20 VSS startup_l19 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak21 startup_l21 VSS startup_l20 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak22 startup_l22 VSS startup_l21 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak23 startup_l23 VSS startup_l22 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_leak24 startup_cut VSS startup_l23 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstartup_sense startup_en core_ng VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4
xstartup_inject core_pg startup_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xstartup_cascode core_pc startup_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
xstartup_distribution dist_pc startup_en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
* distribution
xdist_pd dist_a0 dist_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.62 l=16
xdist_pdc dist_pg dist_pc dist_a0 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
xdist_p1 dist_a1 dist_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.62 l=16
xdist_pc1 VBN1 dist_pc dist_a1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
xdist_p2 dist_a2 dist_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.62 l=16
xdist_pc2 VBN2 dist_pc dist_a2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
xdist_p3 dist_a3 dist_pg VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16.62 l=16
xdist_pc3 VBN3 dist_pc dist_a3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
* slice1
xslice1_mn slice1_n1 VBN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice1_mnc VBN1 VBNC1 slice1_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice1_ms slice1_n2 VBN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice1_msc SINK1 VBNC1 slice1_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice1_mp slice1_n3 VBN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice1_mpc VBP1 VBNC1 slice1_n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice1_pd slice1_p1 VBP1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
xslice1_pdc VBP1 VBPC1 slice1_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
xslice1_nb VBPC1 VBN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice1_pb VBPC1 VBPC1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.06 l=16
xslice1_pn VBNC1 VBPC1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.06 l=16
xslice1_nbc VBNC1 VBNC1 slice1_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice1_rb_1 slice1_r slice1_rb_1 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_2 slice1_rb_1 slice1_rb_2 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_3 slice1_rb_2 slice1_rb_3 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_4 slice1_rb_3 slice1_rb_4 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_5 slice1_rb_4 slice1_rb_5 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_6 slice1_rb_5 slice1_rb_6 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_7 slice1_rb_6 slice1_rb_7 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_8 slice1_rb_7 slice1_rb_8 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_9 slice1_rb_8 slice1_rb_9 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_10 slice1_rb_9 slice1_rb_10 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_11 slice1_rb_10 slice1_rb_11 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_12 slice1_rb_11 slice1_rb_12 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_13 slice1_rb_12 slice1_rb_13 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_14 slice1_rb_13 slice1_rb_14 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice1_rb_15 slice1_rb_14 VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
* slice2
xslice2_mn slice2_n1 VBN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice2_mnc VBN2 VBNC2 slice2_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice2_ms slice2_n2 VBN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice2_msc SINK2 VBNC2 slice2_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice2_mp slice2_n3 VBN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice2_mpc VBP2 VBNC2 slice2_n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice2_pd slice2_p1 VBP2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
xslice2_pdc VBP2 VBPC2 slice2_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
xslice2_nb VBPC2 VBN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice2_pb VBPC2 VBPC2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.06 l=16
xslice2_pn VBNC2 VBPC2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.06 l=16
xslice2_nbc VBNC2 VBNC2 slice2_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice2_rb_1 slice2_r slice2_rb_1 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_2 slice2_rb_1 slice2_rb_2 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_3 slice2_rb_2 slice2_rb_3 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_4 slice2_rb_3 slice2_rb_4 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_5 slice2_rb_4 slice2_rb_5 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_6 slice2_rb_5 slice2_rb_6 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_7 slice2_rb_6 slice2_rb_7 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_8 slice2_rb_7 slice2_rb_8 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_9 slice2_rb_8 slice2_rb_9 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_10 slice2_rb_9 slice2_rb_10 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_11 slice2_rb_10 slice2_rb_11 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_12 slice2_rb_11 slice2_rb_12 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_13 slice2_rb_12 slice2_rb_13 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_14 slice2_rb_13 slice2_rb_14 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice2_rb_15 slice2_rb_14 VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
* slice3
xslice3_mn slice3_n1 VBN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice3_mnc VBN3 VBNC3 slice3_n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice3_ms slice3_n2 VBN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice3_msc SINK3 VBNC3 slice3_n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice3_mp slice3_n3 VBN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice3_mpc VBP3 VBNC3 slice3_n3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice3_pd slice3_p1 VBP3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.18 l=8
xslice3_pdc VBP3 VBPC3 slice3_p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=11.29 l=4
xslice3_nb VBPC3 VBN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=29.16 l=20
xslice3_pb VBPC3 VBPC3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.06 l=16
xslice3_pn VBNC3 VBPC3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.06 l=16
xslice3_nbc VBNC3 VBNC3 slice3_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=9.97 l=4
xslice3_rb_1 slice3_r slice3_rb_1 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_2 slice3_rb_1 slice3_rb_2 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_3 slice3_rb_2 slice3_rb_3 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_4 slice3_rb_3 slice3_rb_4 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_5 slice3_rb_4 slice3_rb_5 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_6 slice3_rb_5 slice3_rb_6 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_7 slice3_rb_6 slice3_rb_7 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_8 slice3_rb_7 slice3_rb_8 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_9 slice3_rb_8 slice3_rb_9 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_10 slice3_rb_9 slice3_rb_10 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_11 slice3_rb_10 slice3_rb_11 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_12 slice3_rb_11 slice3_rb_12 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_13 slice3_rb_12 slice3_rb_13 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_14 slice3_rb_13 slice3_rb_14 VSS sky130_fd_pr__res_high_po_0p69 l=20
xslice3_rb_15 slice3_rb_14 VSS VSS sky130_fd_pr__res_high_po_0p69 l=20
.ends levrik_bias
