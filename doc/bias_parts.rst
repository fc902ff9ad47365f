.. Written by python -m levrik.bias.parts from the hand analysis' sizing. Edit the sizing, not this file.

Core
~~~~

==================  ====  ======  ======  =====  =======  =========================  =================================================
Device              Kind  W (um)  L (um)  Units  Fingers  Nets                       Set by
==================  ====  ======  ======  =====  =======  =========================  =================================================
``core_m1``         nfet  4       4       1      2        core_ng, core_ng, VSS      multiplier's gate near moderate inversion
``core_m2``         nfet  4       4       4      2        core_n1, core_ng, core_r1  K units of M1
``core_m2c``        nfet  4       4       4      1        core_n2, core_nc, core_n1  as M2, holds its VDS
``core_m2h``        nfet  4       4       4      1        core_pg, core_nh, core_n2  as M2, takes the supply's swing
``core_mp1``        pfet  5       4       2      2        core_a1, core_pg, VDD      about 0.15 V overdrive at 1 uA, L of 3 um or more
``core_mc1``        pfet  5       4       2      2        core_ng, core_pc, core_a1  as the mirror
``core_mp2``        pfet  5       4       2      2        core_a2, core_pg, VDD      about 0.15 V overdrive at 1 uA, L of 3 um or more
``core_mc2``        pfet  5       4       2      2        core_pg, core_pc, core_a2  as the mirror
``core_mp3``        pfet  5       4       2      2        core_a3, core_pg, VDD      about 0.15 V overdrive at 1 uA, L of 3 um or more
``core_mc3``        pfet  5       4       2      2        core_y, core_pc, core_a3   as the mirror
``core_m3``         nfet  8       4       1      2        core_y, core_r2, VSS       VGS across R2
``core_m4``         nfet  16      4       1      4        core_n4, core_y, core_r2   follower headroom
``core_m4c``        nfet  16      4       1      4        dist_pg, core_nh, core_n4  as M4, takes the supply's swing
``core_mf``         nfet  2.8     4       1      1        core_r2, core_ng, VSS      feed share for the least worst tempco
``core_nmos_off1``  nfet  2       4       1      1        VSS, VSS, core_r1          dummy finger held off, which LVS keeps
``core_nmos_off2``  nfet  2       4       1      1        core_r1, VSS, VSS          dummy finger held off, which LVS keeps
``core_nmos_off3``  nfet  2       4       1      1        VSS, VSS, core_r1          dummy finger held off, which LVS keeps
``core_nmos_off4``  nfet  2       4       1      1        core_r1, VSS, VSS          dummy finger held off, which LVS keeps
``core_pmos_off1``  pfet  2.5     4       1      1        core_a1, VDD, core_a1      dummy finger held off, which LVS keeps
``core_pmos_off2``  pfet  2.5     4       1      1        core_a1, VDD, core_a2      dummy finger held off, which LVS keeps
``core_pmos_off3``  pfet  2.5     4       1      1        core_a2, VDD, core_a3      dummy finger held off, which LVS keeps
``core_pmos_off4``  pfet  2.5     4       1      1        core_a3, VDD, core_a2      dummy finger held off, which LVS keeps
``core_pmos_off5``  pfet  2.5     4       1      1        core_a2, VDD, core_a1      dummy finger held off, which LVS keeps
``core_pmos_off6``  pfet  2.5     4       1      1        core_a1, VDD, core_a1      dummy finger held off, which LVS keeps
==================  ====  ======  ======  =====  =======  =========================  =================================================

Resistor
~~~~~~~~

===========  ===========  ======  ======  =====  =======  ==============  ========================================
Device       Kind         W (um)  L (um)  Units  Fingers  Nets            Set by
===========  ===========  ======  ======  =====  =======  ==============  ========================================
``core_r1``  res_high_po  0.69    20      7               core_r1 to VSS  multiplier current at tt, 27 C and 3.3 V
``core_r2``  res_high_po  0.69    20      66              core_r2 to VSS  sink current at tt, 27 C and 3.3 V
===========  ===========  ======  ======  =====  =======  ==============  ========================================

Cascode bias
~~~~~~~~~~~~

===========  ====  ======  ======  =====  =======  =========================  =========================================
Device       Kind  W (um)  L (um)  Units  Fingers  Nets                       Set by
===========  ====  ======  ======  =====  =======  =========================  =========================================
``bias_n1``  nfet  4       4       1      2        core_pc, core_ng, VSS      copy of M1 with no cascode
``bias_p1``  pfet  2.72    16      1      1        core_pc, core_pc, VDD      core mirror headroom
``bias_n2``  nfet  4       4       1      2        dist_pc, core_ng, VSS      copy of M1 with no cascode
``bias_p2``  pfet  1.16    16      1      1        dist_pc, dist_pc, VDD      distribution headroom
``bias_p3``  pfet  10      4       1      4        core_nc, core_pg, VDD      copy of the core's mirror with no cascode
``bias_n3``  nfet  1.05    16      1      1        core_nc, core_nc, VSS      VDS of M2
``bias_p4``  pfet  10      4       1      4        core_nh, core_pg, VDD      copy of the core's mirror with no cascode
``bias_n4``  nfet  4       4       1      1        core_nh, core_nh, bias_s1  three VGS for the upper cascodes
``bias_n5``  nfet  4       4       1      1        bias_s1, bias_s1, bias_s2  three VGS for the upper cascodes
``bias_n6``  nfet  4       4       1      1        bias_s2, bias_s2, VSS      three VGS for the upper cascodes
===========  ====  ======  ======  =====  =======  =========================  =========================================

Start-up
~~~~~~~~

=======================================  ====  ======  ======  ======  =======  ==============================================  =======================================================
Device                                   Kind  W (um)  L (um)  Units   Fingers  Nets                                            Set by
=======================================  ====  ======  ======  ======  =======  ==============================================  =======================================================
``startup_leak1`` to ``startup_leak24``  pfet  0.42    20      1 each  1        in series from VDD to startup_en, gates on VSS  leak under 0.3 uA at 5.5 V
``startup_sense``                        nfet  8       4       1       4        startup_en, core_ng, VSS                        twice M1, so that the core's current overcomes the leak
``startup_inject``                       nfet  2       4       1       1        core_pg, startup_en, VSS                        injection well above the core current
``startup_cascode``                      nfet  1       4       1       1        core_pc, startup_en, VSS                        pulls the core's cascode gate down
``startup_distribution``                 nfet  1       4       1       1        dist_pc, startup_en, VSS                        pulls the distribution's cascode gate down
=======================================  ====  ======  ======  ======  =======  ==============================================  =======================================================

Distribution
~~~~~~~~~~~~

=====================  ====  ======  ======  =====  =======  =========================  ========================================
Device                 Kind  W (um)  L (um)  Units  Fingers  Nets                       Set by
=====================  ====  ======  ======  =====  =======  =========================  ========================================
``dist_pd``            pfet  8.31    16      2      2        dist_a0, dist_pg, VDD      0.35 V overdrive and the mismatch budget
``dist_pdc``           pfet  5.64    4       2      2        dist_pg, dist_pc, dist_a0  cascode VDSAT
``dist_p1``            pfet  8.31    16      2      2        dist_a1, dist_pg, VDD      as the distribution diode
``dist_pc1``           pfet  5.64    4       2      2        VBN1, dist_pc, dist_a1     as the diode's cascode
``dist_p2``            pfet  8.31    16      2      2        dist_a2, dist_pg, VDD      as the distribution diode
``dist_pc2``           pfet  5.64    4       2      2        VBN2, dist_pc, dist_a2     as the diode's cascode
``dist_p3``            pfet  8.31    16      2      2        dist_a3, dist_pg, VDD      as the distribution diode
``dist_pc3``           pfet  5.64    4       2      2        VBN3, dist_pc, dist_a3     as the diode's cascode
``distribution_off1``  pfet  2.82    4       1      1        dist_a0, VDD, dist_a0      dummy finger held off, which LVS keeps
``distribution_off2``  pfet  2.82    4       1      1        dist_a0, VDD, dist_a1      dummy finger held off, which LVS keeps
``distribution_off3``  pfet  2.82    4       1      1        dist_a1, VDD, dist_a2      dummy finger held off, which LVS keeps
``distribution_off4``  pfet  2.82    4       1      1        dist_a2, VDD, dist_a3      dummy finger held off, which LVS keeps
``distribution_off5``  pfet  2.82    4       1      1        dist_a3, VDD, dist_a2      dummy finger held off, which LVS keeps
``distribution_off6``  pfet  2.82    4       1      1        dist_a2, VDD, dist_a1      dummy finger held off, which LVS keeps
``distribution_off7``  pfet  2.82    4       1      1        dist_a1, VDD, dist_a0      dummy finger held off, which LVS keeps
``distribution_off8``  pfet  2.82    4       1      1        dist_a0, VDD, dist_a0      dummy finger held off, which LVS keeps
=====================  ====  ======  ======  =====  =======  =========================  ========================================

Channel slice 1
~~~~~~~~~~~~~~~

=====================  ===========  ======  ======  =====  =======  =========================  ===================================================
Device                 Kind         W (um)  L (um)  Units  Fingers  Nets                       Set by
=====================  ===========  ======  ======  =====  =======  =========================  ===================================================
``slice1_mn``          nfet         11.62   16      2      2        slice1_n1, VBN1, VSS       0.15 V overdrive, 16 um long for the channel spread
``slice1_mnc``         nfet         4.99    4       2      2        VBN1, VBNC1, slice1_n1     0.1 V overdrive
``slice1_ms``          nfet         11.62   16      2      2        slice1_n2, VBN1, VSS       as the input
``slice1_msc``         nfet         4.99    4       2      2        SINK1, VBNC1, slice1_n2    as the input cascode
``slice1_mp``          nfet         11.53   8       1      2        slice1_n3, VBN1, VSS       shortest copy of the input within 5 %
``slice1_mpc``         nfet         9.97    4       1      2        VBP1, VBNC1, slice1_n3     as the input cascode
``slice1_pd``          pfet         11.18   8       1      2        slice1_p1, VBP1, VDD       0.3 V overdrive
``slice1_pdc``         pfet         11.29   4       1      2        VBP1, VBPC1, slice1_p1     0.2 V overdrive
``slice1_nb``          nfet         11.53   8       1      2        VBPC1, VBN1, VSS           as the VBP leg's copy, with no cascode
``slice1_pb``          pfet         3.06    16      1      1        VBPC1, VBPC1, VDD          margin of the PMOS source at -40 C
``slice1_pn``          pfet         3.06    16      1      1        VBNC1, VBPC1, VDD          copy of the VBPC diode with no cascode
``slice1_nbc``         nfet         9.97    4       1      2        VBNC1, VBNC1, slice1_r     copy of the NMOS cascode
``slice1_rb``          res_high_po  0.69    20      15              slice1_r to VSS            margins under VBNC and of the amplifier's cascode
``slice1_input_off1``  nfet         2.495   4       1      1        slice1_n1, VSS, slice1_n1  dummy finger held off, which LVS keeps
``slice1_input_off2``  nfet         2.495   4       1      1        slice1_n1, VSS, slice1_n2  dummy finger held off, which LVS keeps
``slice1_input_off3``  nfet         2.495   4       1      1        slice1_n2, VSS, slice1_n1  dummy finger held off, which LVS keeps
``slice1_input_off4``  nfet         2.495   4       1      1        slice1_n1, VSS, slice1_n1  dummy finger held off, which LVS keeps
=====================  ===========  ======  ======  =====  =======  =========================  ===================================================

Channel slice 2
~~~~~~~~~~~~~~~

=====================  ===========  ======  ======  =====  =======  =========================  ===================================================
Device                 Kind         W (um)  L (um)  Units  Fingers  Nets                       Set by
=====================  ===========  ======  ======  =====  =======  =========================  ===================================================
``slice2_mn``          nfet         11.62   16      2      2        slice2_n1, VBN2, VSS       0.15 V overdrive, 16 um long for the channel spread
``slice2_mnc``         nfet         4.99    4       2      2        VBN2, VBNC2, slice2_n1     0.1 V overdrive
``slice2_ms``          nfet         11.62   16      2      2        slice2_n2, VBN2, VSS       as the input
``slice2_msc``         nfet         4.99    4       2      2        SINK2, VBNC2, slice2_n2    as the input cascode
``slice2_mp``          nfet         11.53   8       1      2        slice2_n3, VBN2, VSS       shortest copy of the input within 5 %
``slice2_mpc``         nfet         9.97    4       1      2        VBP2, VBNC2, slice2_n3     as the input cascode
``slice2_pd``          pfet         11.18   8       1      2        slice2_p1, VBP2, VDD       0.3 V overdrive
``slice2_pdc``         pfet         11.29   4       1      2        VBP2, VBPC2, slice2_p1     0.2 V overdrive
``slice2_nb``          nfet         11.53   8       1      2        VBPC2, VBN2, VSS           as the VBP leg's copy, with no cascode
``slice2_pb``          pfet         3.06    16      1      1        VBPC2, VBPC2, VDD          margin of the PMOS source at -40 C
``slice2_pn``          pfet         3.06    16      1      1        VBNC2, VBPC2, VDD          copy of the VBPC diode with no cascode
``slice2_nbc``         nfet         9.97    4       1      2        VBNC2, VBNC2, slice2_r     copy of the NMOS cascode
``slice2_rb``          res_high_po  0.69    20      15              slice2_r to VSS            margins under VBNC and of the amplifier's cascode
``slice2_input_off1``  nfet         2.495   4       1      1        slice2_n1, VSS, slice2_n1  dummy finger held off, which LVS keeps
``slice2_input_off2``  nfet         2.495   4       1      1        slice2_n1, VSS, slice2_n2  dummy finger held off, which LVS keeps
``slice2_input_off3``  nfet         2.495   4       1      1        slice2_n2, VSS, slice2_n1  dummy finger held off, which LVS keeps
``slice2_input_off4``  nfet         2.495   4       1      1        slice2_n1, VSS, slice2_n1  dummy finger held off, which LVS keeps
=====================  ===========  ======  ======  =====  =======  =========================  ===================================================

Channel slice 3
~~~~~~~~~~~~~~~

=====================  ===========  ======  ======  =====  =======  =========================  ===================================================
Device                 Kind         W (um)  L (um)  Units  Fingers  Nets                       Set by
=====================  ===========  ======  ======  =====  =======  =========================  ===================================================
``slice3_mn``          nfet         11.62   16      2      2        slice3_n1, VBN3, VSS       0.15 V overdrive, 16 um long for the channel spread
``slice3_mnc``         nfet         4.99    4       2      2        VBN3, VBNC3, slice3_n1     0.1 V overdrive
``slice3_ms``          nfet         11.62   16      2      2        slice3_n2, VBN3, VSS       as the input
``slice3_msc``         nfet         4.99    4       2      2        SINK3, VBNC3, slice3_n2    as the input cascode
``slice3_mp``          nfet         11.53   8       1      2        slice3_n3, VBN3, VSS       shortest copy of the input within 5 %
``slice3_mpc``         nfet         9.97    4       1      2        VBP3, VBNC3, slice3_n3     as the input cascode
``slice3_pd``          pfet         11.18   8       1      2        slice3_p1, VBP3, VDD       0.3 V overdrive
``slice3_pdc``         pfet         11.29   4       1      2        VBP3, VBPC3, slice3_p1     0.2 V overdrive
``slice3_nb``          nfet         11.53   8       1      2        VBPC3, VBN3, VSS           as the VBP leg's copy, with no cascode
``slice3_pb``          pfet         3.06    16      1      1        VBPC3, VBPC3, VDD          margin of the PMOS source at -40 C
``slice3_pn``          pfet         3.06    16      1      1        VBNC3, VBPC3, VDD          copy of the VBPC diode with no cascode
``slice3_nbc``         nfet         9.97    4       1      2        VBNC3, VBNC3, slice3_r     copy of the NMOS cascode
``slice3_rb``          res_high_po  0.69    20      15              slice3_r to VSS            margins under VBNC and of the amplifier's cascode
``slice3_input_off1``  nfet         2.495   4       1      1        slice3_n1, VSS, slice3_n1  dummy finger held off, which LVS keeps
``slice3_input_off2``  nfet         2.495   4       1      1        slice3_n1, VSS, slice3_n2  dummy finger held off, which LVS keeps
``slice3_input_off3``  nfet         2.495   4       1      1        slice3_n2, VSS, slice3_n1  dummy finger held off, which LVS keeps
``slice3_input_off4``  nfet         2.495   4       1      1        slice3_n1, VSS, slice3_n1  dummy finger held off, which LVS keeps
=====================  ===========  ======  ======  =====  =======  =========================  ===================================================
