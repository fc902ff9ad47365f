Bias block core study
=====================

The architecture plan (Bias block, Resistor and headroom) leaves the core open
between the stacked core of the plan and two candidates that win back headroom.
This study sizes each candidate with the hand analysis, runs it on kit devices
over the five corners, and chooses the core by the worst margin of the tempco
row and of the headroom.

The choice
----------

We chose the summed currents. Its worst temperature deviation is -1.16 % (ff,
3.0 V) against the row's 15 %, and its least VDS - VDSAT at 3.0 V and -40 C is
0.118 V (ff, ``dist_pd``) over the five corners. It needs no primitive besides
res_high_po. These figures are for the core as the block has it now, with M2
and M4 under NMOS cascodes for the supply row (see the bias block design notes,
Circuit). The two upper cascodes and the PMOS that feeds their gate's stack
run as switches at 3.0 V, and the study leaves them out of the headroom. Both
figures come from ``make study``, which runs ``python -m levrik.bias.study
--feed`` and keeps its decks and logs in ``build/bias/study``.
``python -m levrik.bias.study --reuse`` prints the same tables again from those
logs. The summed core's figures were run again with ``python -m
levrik.bias.study --only summed`` after the block's sizing moved R2 to 66 units
and the bias diode ``bias_p2`` to 1.16 um, on the sizing of commit e029531. The
other candidates were not run again, since nothing of theirs changed.

No other candidate holds both. The res_xhigh_po core spans 32.7 % between its
two worlds, the stacked res_high_po core has no headroom at 3.0 V, and the
isolated M1a is either short of headroom at fs or falls 7.45 % with 0.072 V to
spare, and would need a 5 V NMOS in deep n-well that the library does not have.

=====================  ==========  ============  ===========  ===========  ========
Candidate              Tempco %    at            Headroom V   at           Body um
=====================  ==========  ============  ===========  ===========  ========
stacked_xhigh_flat     -10.15      sf, 3.0 V     0.043        fs, mc1      160
stacked_xhigh_card     +22.56      fs, 5.5 V     0.051        sf, mp1      160
stacked_high           -6.86       sf, 3.0 V     -0.477       fs, mp1      1360
isolated               -4.98       ff, 3.0 V     -0.022       fs, mc1      1040
isolated_wide          -7.45       sf, 3.0 V     0.072        fs, mc1      1000
summed                 -1.16       ff, 3.0 V     0.118        ff, dist_pd  1460
=====================  ==========  ============  ===========  ===========  ========

The core's supply current, with its cascode bias and, for the summed core, the
distribution diode, was 5.54 to 7.64 uA at tt, 27 C and 3.0 V, and at most
11.05 uA (summed) at 5.5 V.

How the study runs
------------------

Each candidate is sized by ``levrik/bias/hand.py``. The resistor is set for
2 uA at tt, 27 C and 3.3 V in whole units of 0.69 by 20 um, and the PMOS cascode
bias diode for the headroom. The summed core is the block's own core, as
``sizing.size()`` returns it, whose R2 is set for 2 uA at the block's sink
instead.

================  =============================================================
Candidate         Core
================  =============================================================
stacked_xhigh     M1a on M1b, W/L 2/2 um, K 1, res_xhigh_po, the plan's best
                  point for both worlds. The flat world is the kit's library as
                  ngspice runs it. The card world scales every body by
                  1 + TC1 dT + TC2 dT^2 of its model card at each temperature.
stacked_high      M1a on M1b, W/L 2/8 um, K 4, res_high_po, the plan's
                  balanced point
isolated          as stacked_high, with M1a's body on its source
isolated_wide     W/L 5/16 um, K 4, M1a's body on its source
summed            the beta multiplier and the VGS-referenced branch of the bias
                  block design notes, feed share 0.7
================  =============================================================

The points are fixed. Each candidate runs at tt, ss, ff, sf and fs, at 3.0 and
5.5 V, and each run solves an operating point at 27 C and from -40 to 125 C in
5 C steps. One run is one ngspice process with one thread in a folder of its
own, two at a time. Every operating point starts from nodesets at the hand
analysis' node voltages, and a run whose core carries under a tenth of the hand
analysis' current at 27 C is refused as stuck in its zero-current state. The
isolated candidates tie M1a's body to its source on the kit's plain 5 V NMOS,
so the deep n-well's junctions are left out.

The figures are these.

- Tempco is the tempco row's figure with the core's output in place of a sink,
  the largest deviation from its own 27 C value over the sweep, at the worst
  corner and supply. The summed core's output is M4's current into the
  distribution diode, and the stacked core's is its branch current.
- Headroom is the least VDS - VDSAT over the core's transistors at 3.0 V and
  -40 C, with VDSAT as the kit's BSIM4 model reports it, at the corner that
  leaves least.
- The choice takes, for each design, the worse of two margins, the tempco row's
  (15 % less the worst deviation, as a share of 15 %) and the headroom (as a
  share of the design's 0.12 V). A design is as good as its worse world. The
  largest of these wins among the designs that hold both. The summed core's is
  0.93.

Each candidate
--------------

All figures in this section come from ``make study``, the summed core's from
its run with ``--only summed``. The headroom is at 3.0 V
and -40 C, and the output is the current at 27 C and 3.0 V.

stacked_xhigh_flat

======  =================  =================  ==========  ========  =========
Corner  Tempco at 3.0 V %  Tempco at 5.5 V %  Headroom V  Device    Output uA
======  =================  =================  ==========  ========  =========
tt      -8.55              -8.27              0.060       core_mp1  1.940
ss      -8.08              -7.92              0.060       core_mp1  2.011
ff      -9.06              -8.70              0.060       core_mp1  1.871
sf      -10.15             -9.80              0.057       core_mp1  1.798
fs      -7.99              -7.54              0.043       core_mc1  2.084
======  =================  =================  ==========  ========  =========

stacked_xhigh_card

======  =================  =================  ==========  ========  =========
Corner  Tempco at 3.0 V %  Tempco at 5.5 V %  Headroom V  Device    Output uA
======  =================  =================  ==========  ========  =========
tt      +21.36             +21.70             0.054       core_mp1  1.950
ss      +21.96             +22.25             0.054       core_mp1  2.022
ff      +20.61             +21.01             0.054       core_mp1  1.881
sf      +20.06             +20.46             0.051       core_mp1  1.808
fs      +22.29             +22.56             0.057       core_mp1  2.096
======  =================  =================  ==========  ========  =========

stacked_high

======  =================  =================  ==========  ========  =========
Corner  Tempco at 3.0 V %  Tempco at 5.5 V %  Headroom V  Device    Output uA
======  =================  =================  ==========  ========  =========
tt      -5.53              -4.70              -0.368      core_mp1  1.815
ss      -3.45              -4.23              -0.421      core_mp1  1.708
ff      -6.23              -5.20              -0.327      core_mp1  1.845
sf      -6.86              -5.14              -0.348      core_mp1  1.771
fs      -0.80              -4.32              -0.477      core_mp1  1.659
======  =================  =================  ==========  ========  =========

isolated

======  =================  =================  ==========  ========  =========
Corner  Tempco at 3.0 V %  Tempco at 5.5 V %  Headroom V  Device    Output uA
======  =================  =================  ==========  ========  =========
tt      -4.38              -4.19              0.081       core_mp1  2.122
ss      -3.93              -3.62              0.015       core_mc1  2.229
ff      -4.98              -4.77              0.079       core_mp1  2.016
sf      -4.85              -4.68              0.078       core_mp1  2.019
fs      -4.15              -3.76              -0.022      core_mc1  2.218
======  =================  =================  ==========  ========  =========

isolated_wide

======  =================  =================  ==========  ========  =========
Corner  Tempco at 3.0 V %  Tempco at 5.5 V %  Headroom V  Device    Output uA
======  =================  =================  ==========  ========  =========
tt      -6.95              -6.85              0.121       core_mp1  2.029
ss      -6.61              -6.52              0.110       core_mc1  2.120
ff      -7.34              -7.21              0.118       core_mp1  1.942
sf      -7.45              -7.35              0.118       core_mp1  1.939
fs      -6.50              -6.39              0.072       core_mc1  2.120
======  =================  =================  ==========  ========  =========

summed

======  =================  =================  ==========  ========  =========
Corner  Tempco at 3.0 V %  Tempco at 5.5 V %  Headroom V  Device    Output uA
======  =================  =================  ==========  ========  =========
tt      -0.97              -0.96              0.125       dist_pd   1.937
ss      -0.77              -0.77              0.133       dist_pd   2.004
ff      -1.16              -1.14              0.118       dist_pd   1.871
sf      -0.96              -0.94              0.129       dist_pd   1.873
fs      -0.99              -0.98              0.122       dist_pd   2.001
======  =================  =================  ==========  ========  =========

The hand analysis against the study
-----------------------------------

The same command prints the hand analysis' figures for each candidate. The
temperature figures agree within 0.9 points. The headroom agrees for the summed
core and for isolated_wide, and is off by up to 0.3 V for the stacked cores,
whose tightest device is a PMOS. Our PMOS parameters are fitted at one width and
hold the slope factor at its 27 C value, and the tests list the PMOS model's
miss at W 10 um.

==================  ==========  ===========  ==========  =============
Candidate           Tempco %    at           Headroom V  at
==================  ==========  ===========  ==========  =============
stacked_xhigh_flat  -10.41      sf, 3.0 V    0.014       sf, core_mp1
stacked_xhigh_card  +21.85      fs, 5.5 V    0.008       sf, core_mp1
stacked_high        -6.87       sf, 3.0 V    -0.173      fs, core_mc1
isolated            -5.85       sf, 3.0 V    0.034       fs, core_mc1
isolated_wide       -6.62       sf, 3.0 V    0.072       fs, core_mc1
summed              -1.17       sf, 5.5 V    0.120       fs, core_m2
==================  ==========  ===========  ==========  =============

``tests/test_bias_hand.py`` holds the chosen core's hand figures to ngspice
within 10 %, the hand rows' limit, at tt and 3.3 V, at 27 and 125 C. The same
comparison run through ``study.measure`` read the hand analysis' multiplier
current +7.19 % and +5.85 % off at 27 and 125 C, M2's gm +2.30 % and +0.88 %,
and the output +4.27 % and +5.15 %.

The feed share
--------------

The feed share sets how much of the multiplier's rising current joins the
falling one. The hand analysis searched it in steps of 0.1, with R2 set again
for 2 uA at each step, and ``make study`` prints the search.

=====  ======================
Feed   Worst tempco, hand %
=====  ======================
0.3    -9.27
0.4    -7.00
0.5    -4.67
0.6    -2.43
0.7    -1.28
0.8    -3.03
0.9    +4.68
1.0    +6.96
1.1    +9.26
1.2    +11.49
=====  ======================

What the study leaves out
-------------------------

The cores stand alone, held in their running state by nodesets, so the study
says nothing about start-up or a second stable state. The start-up benches of
the next steps cover those. The study's headroom covers the core and, for the
summed core, the distribution diode. The slices' headroom is judged on the
whole block's schematic by the replica bench (see the bias block design
notes). The five corners leave the resistors typical, as signoff does.
