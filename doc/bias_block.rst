Bias block design notes
=======================

The bias block is a self-biased current reference on the kit's 5 V devices, with
a start-up circuit, a current distribution and three identical channel slices.
Each slice sinks 2 uA and rebuilds the four bias voltages of its channel's
folded-cascode amplifier. The pins, budgets and floorplan are those of the
architecture plan (Bias block). The block exists so far as sized devices in
``levrik/bias/hand.py``. Its schematic, benches and layout come with the next
steps of the plan, and these notes hold the rules that they must keep.

Circuit
-------

The core study (see the bias block core study notes) compared the stacked core of
the plan with its two headroom candidates and chose the summed currents. The
reference current is the sum of two currents with opposite temperature slopes.

- A cascoded beta multiplier sets a current that rises with temperature. M1 is a
  diode, M2 is four units of M1 over R1, and a low-voltage cascoded PMOS mirror
  closes the loop. It carries 1 uA in each branch at tt and 27 C.
- A third PMOS leg of that mirror feeds M3, whose gate sits on the top of R2. M4
  follows M3's drain and holds R2's top at one VGS of M3, so R2 carries a current
  that falls with temperature. This loop has no zero-current state of its own. It
  runs as soon as the multiplier does.
- The feed device, a copy of M1 at 0.7 of its width, draws its share of the
  multiplier's current out of R2's top. M4 therefore carries the sum of the two
  currents into the distribution diode.

The weights of the two currents are set by the feed share and by R2, which the
hand analysis chooses for the least worst temperature deviation over the five
corners. The multiplier's branches hold one VGS and two VDSAT each. M3's drain
holds two VGS, M3's and M4's, under its PMOS leg, which is still well inside
3.0 V. The core keeps 0.12 V over VDSAT in every device at 3.0 V and -40 C, where
the stacked core of the plan could not fit its PMOS cascode.

================  ===============================================================
Part              Devices and their purpose
================  ===============================================================
Core              ``core_m1``, ``core_m2`` and ``core_r1`` form the multiplier
                  under ``core_mp1`` to ``core_mp3`` and their cascodes
                  ``core_mc1`` to ``core_mc3``. ``core_m3``, ``core_m4`` and
                  ``core_r2`` form the VGS-referenced branch, and ``core_mf``
                  feeds the multiplier's share into it.
Cascode bias      ``bias_n1`` and ``bias_p1`` set the core's PMOS cascode gate,
                  ``bias_n2`` and ``bias_p2`` the distribution's. Each leg is fed
                  by a copy of M1 with no cascode.
Start-up          ``startup_leak1`` to ``startup_leak24`` hold the enable high
                  while the core is off. ``startup_sense``, a copy of M1, pulls it
                  low once the core carries current. While the enable is high,
                  ``startup_inject`` pulls the mirror's gate down, and
                  ``startup_cascode`` and ``startup_distribution`` pull the two
                  cascode gates to their running side.
Distribution      ``dist_pd`` with its cascode ``dist_pdc`` is the diode that M4
                  feeds, and ``dist_p1`` to ``dist_p3`` with ``dist_pc1`` to
                  ``dist_pc3`` are the cascoded outputs, one per channel.
Channel slice     ``sliceN_mn`` under ``sliceN_mnc`` takes the channel's current
                  and sets VBN. ``sliceN_ms`` under ``sliceN_msc`` is the sink.
                  ``sliceN_mp`` under ``sliceN_mpc`` feeds the PMOS diode
                  ``sliceN_pd`` under ``sliceN_pdc``, which sets VBP.
                  ``sliceN_nb`` feeds the VBPC diode ``sliceN_pb``, and
                  ``sliceN_pn`` copies that leg into the VBNC diode
                  ``sliceN_nbc``.
Resistor          R1 and R2, 7 and 67 units of res_high_po, 0.69 by 20 um each
================  ===============================================================

The start-up senses the core's current through a copy of M1, not a gate voltage
(design review R3), and injects through an NMOS, so that a gate left open and
pulled to 0 V means no injection (design review B3). Once the core runs, the
leak stack is its only draw. Our ngspice run of the stack at ff, -40 C and 5.5 V,
its worst case, gave 0.297 uA (``tests/test_bias_hand.py``), under the 0.5 uA of
design review R6.

In the slices, every leg that sets a cascode gate is fed from a copy with no
cascode (design review B2). With VBNC at 0 V the input cascode blocks, VBN rises,
``sliceN_nb`` conducts hard and pulls VBPC down, and ``sliceN_pn`` then lifts
VBNC. The VBP leg is cascoded, since no cascode gate hangs on it.

Sizes
-----

``python -m levrik.bias.hand`` prints every device with the rule that set it. The
rules are these.

==========================================  =====================================
Sizes                                       Rule
==========================================  =====================================
core_m1, core_m2 (4/4 um, K 4)              moderate inversion at 1 uA, K of 4
                                            for about 75 mV across R1
core_r1 (7 units)                           1 uA in the multiplier at tt, 27 C
core_r2 (67 units)                          2 uA into the distribution at tt, 27 C
core_mf (2.8/4 um)                          feed share of 0.7, least worst
                                            tempco over the five corners
core_mp, core_mc (10/4 um)                  about 0.15 V overdrive at 1 uA, and
                                            PMOS lengths of 3 um or more (R7)
core_m3 (8/4 um), core_m4 (16/4 um)         moderate inversion, and a low VGS of
                                            M4 for the headroom of core_mc3
bias_p1, bias_p2 (16 um long)               0.12 V over VDSAT for the device under
                                            each cascode, at 3.0 V and -40 C in
                                            the corner that leaves least
dist_pd, dist_p1 to 3 (16 um long)          0.35 V overdrive at 2 uA and at least
                                            200 um2, away from the core's gate (R4)
sliceN_mn, _ms, _mp, _nb (20 um long)       0.35 V overdrive and at least 100 um2,
                                            at the models' longest gate for the
                                            mismatch budget
cascodes (4 um long)                        0.2 V overdrive at 2 uA
sliceN_pd (8 um long)                       0.3 V overdrive at 2 uA
sliceN_pb, sliceN_nbc (16 um long)          0.15 V over VDSAT for the device under
                                            the cascode at 3.0 V and -40 C
startup_leak (24 x 0.42/20 um)              leak under 0.3 uA at 5.5 V and any
                                            corner
startup_sense (8/4 um)                      twice M1, so that the core's current
                                            overcomes the leak
==========================================  =====================================

The figures that ``python -m levrik.bias.hand`` printed for these sizes follow.
The devices' parameters come from ``python -m levrik.bias.fit`` and the mismatch
coefficients from ``python -m levrik.bias.mismatch``.

=================================================  ============================
Figure                                             Hand analysis
=================================================  ============================
Sink current at tt, 27 C, 3.3 V                    2.007 uA
Multiplier current, M2 gm at tt, 27 C              1.012 uA, 16.53 uS
Worst deviation over -40 to 125 C                  -1.44 % (sf, 5.5 V)
Largest change from 3.0 to 5.5 V                   +0.63 % (sf, 125 C)
Least VDS - VDSAT at 3.0 V, -40 C                  0.120 V (sf and fs, core_mp1)
Channel sigma/mean                                 0.729 %
Supply current                                     31.4 uA at tt, 27 C, 3.3 V,
                                                   at most 34.2 uA at 5.5 V
Resistor body                                      1480 um of res_high_po
=================================================  ============================

Matching
--------

The plan splits the channel budget of 0.84 % over the three devices in a
channel's path: its distribution output and the slice's input and sink mirrors.
The threshold coefficients come from our two-device Monte Carlo on the kit's
models (``python -m levrik.bias.mismatch``, 200 pairs a case, the kit's ``tt_mm``
section with fixed seeds).

======  ============  =================  ==================  ==============
Device  W/L (um)      A (mV um)          95 % interval       Kit's figure
======  ============  =================  ==================  ==============
nfet    4/4           8.194              7.46 to 9.09        8.2
nfet    10/10         8.215              7.48 to 9.11        8.2
pfet    4/4           11.912             10.85 to 13.21      12.0 (estimated)
pfet    10/10         12.685             11.55 to 14.07      12.0 (estimated)
======  ============  =================  ==================  ==============

The sizing uses the larger area's figure of each device, 8.215 and 12.685 mV um.
Both agree with the kit within their intervals. With them the distribution
output gives 0.441 % and each slice mirror 0.410 %, 0.729 % in all. At 16 um the
slice's NMOS came to about 0.5 % each, and only a longer gate lowers a device's
share in strong inversion, so they run at 20 um, the longest the models have.

The amplifier it biases
-----------------------

Each channel's charge amplifier is a single-ended folded cascode with an NMOS
input device and a cascoded NMOS load. The four voltages that a channel slice
rebuilds go to these devices.

========  =====================================================================
Pin       Device of the channel's amplifier
========  =====================================================================
VBP       PMOS current source at the top of the folding branch, source on VDD
VBPC      PMOS cascode between the folding node and the output
VBNC      NMOS cascode of the load, between the output and the load source
VBN       NMOS current source at the bottom of the load, source on VSS
========  =====================================================================

The input device is an NMOS with its source on VSS and its drain on the folding
node. While the amplifier is reset its gate is tied to the output, and that is
the state the replica copies.

Replica bench
-------------

The ``replica`` bench hangs one replica on each channel's four pins. It is built
of kit devices of the amplifier's sizes, which ``hand.amplifier_devices`` gives.

==============  ===============================  ================================
Device          Size                             Stated current
==============  ===============================  ================================
PMOS source     two units of ``sliceN_pd``       twice the sink current
PMOS cascode    one unit of ``sliceN_pdc``       the sink current
NMOS cascode    one unit of ``sliceN_msc``       the sink current
NMOS source     one unit of ``sliceN_ms``        the sink current
Input device    nfet 20/2 um, gate on output     the difference, one sink current
==============  ===============================  ================================

The bench prints the least VDS - VDSAT over the replica's five devices
(``replica.sat_margin_mv``, row ``replica_headroom``, at least 50 mV) and the
largest deviation of the PMOS source and NMOS source currents from the channel's
sink current times their stated ratios (``replica.current_err_pct``, row
``replica_current``, at most 10 %). Both rows hold at every corner, at -40, 27 and
125 C and at 3.0 and 5.5 V.

A slice whose VBPC sits 0.4 V too high at 3.0 V and -40 C drives the replica's
PMOS source out of saturation, and the headroom row fails even though every sink
current is right.

Sink value
----------

The sink current is 2 uA at tt, 27 C and 3.3 V. Row ``sink_nominal`` holds each
channel's sink between 1.8 and 2.2 uA there, with the SINK pin at 1.2 V. The
other rows are ratios, so without it a block that sinks 1.2 uA everywhere would
pass.

Start-up benches
----------------

The ``dcsweep`` bench solves, besides the running-state operating point and the
sweeps of VDD up from 0 V and back down, an operating point from the
zero-current state (every core node at VSS or VDD by ``.nodeset``, chosen to hold
the core off) at each VDD from 3.0 to 5.5 V in 0.25 V steps, and takes the least
of all of them in ``min_ratio``. Sweeps alone start each step from the previous
solution, so a second stable state at 5.5 V and -40 C would never be visited.

The ``startup_stuck`` bench runs at the temperatures and supplies of the start-up
rows (-40, 27 and 125 C, 3.0 and 5.5 V) at every corner, not only at the corner's
own conditions.

The loop of M3 and M4 has its dominant pole at M3's drain. Its stability in a
transient has not been looked at yet, and the start-up benches are the first runs
that will show it.

Rows of our own
---------------

================  ====================================  ==========  ==========
Row               Figure                                Limit       Binding
================  ====================================  ==========  ==========
tempco_card       tempco_card.sink_dev_pct              max 15 %    yes
startup_stuck     startup_stuck.t90_stuck_us            max 20 us   yes
sink_nominal      sink.sink_ua                          1.8 to 2.2  yes
replica_headroom  replica.sat_margin_mv                 min 50 mV   yes
replica_current   replica.current_err_pct               max 10 %    yes
================  ====================================  ==========  ==========

All of them stand in the pending list until the block and its benches exist.
The chosen core has no res_xhigh_po body, so ``tempco_card`` will find none to
scale and print the tempco row's figure.
