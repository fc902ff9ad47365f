Bias block design notes
=======================

The bias block is a self-biased current reference on the kit's 5 V devices, with
a start-up circuit, a current distribution and three identical channel slices.
Each slice sinks 2 uA and rebuilds the four bias voltages of its channel's
folded-cascode amplifier. The pins, budgets and floorplan are those of the
architecture plan (Bias block). ``python -m levrik.bias.schematic``, which
``make`` runs, writes the block's schematic into
``build/spice/levrik_bias.spice`` from the sizing in ``levrik/bias/sizing.py``.
The block's groups are drawn at their sizes and signed off as library cells,
and ``python -m levrik.bias.layout`` places and joins them into the block's
layout. ``signoff run signoff/bias.toml`` checks that layout for DRC and LVS
against the schematic and judges every row that has a bench on its extracted
netlist.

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
corners. The multiplier's branches hold one VGS and two VDSAT each, and M2's
branch adds the VDSAT of its lower cascode. M3's drain holds two VGS, M3's and
M4's, under its PMOS leg, which is still well inside 3.0 V. The core keeps
0.12 V over VDSAT in every device at 3.0 V and -40 C, where the stacked core of
the plan could not fit its PMOS cascode.

M2 and M4 sit under NMOS cascodes, because the supply's swing would otherwise
land on them. Without them, M2's drain sat 4.3 V above its source at 5.5 V, and
the first schematic's core current rose by 4.8 to 5.9 % from 3.0 to 5.5 V,
with the sinks following by 2.6 to 5.4 %, against the supply row's 2 %. Two
effects add up there. M2's output conductance shifts its VGS by a few mV, which
the 65 mV across R1 turns into percent. And the kit's 5 V NMOS multiplies
impact ionisation steeply with VDS. At 1 uA and 27 C its substrate current is
0.016 % of the drain current at 2.5 V, 0.12 % at 3 V and 1.7 % at 4 V, and in M2
or its cascode that current is added to the PMOS mirror's side. So M2 has two
cascodes. The lower one, ``core_m2c`` on ``core_nc``, holds M2's VDS, and the
upper one, ``core_m2h`` on ``core_nh``, takes the rest of the swing. M4 has an
upper cascode, ``core_m4c``, on ``core_nh`` too. At tt and 5.5 V none of the
three sees more than 2.4 V from -40 to 125 C. ``core_nc`` is a narrow diode fed by a copy of the mirror with
no cascode, and ``core_nh`` sits on three stacked copies of M1 fed the same
way. Below about 3.5 V that stack runs out of supply, and the two upper
cascodes then act as closed switches while M2, M4 and the lower cascode stay
saturated. These supply figures come from exploratory sweeps of the block
(DC sweeps of VDD at -40, 27 and 125 C in all five corners, by a script that
we did not keep), and the device figures from a DC sweep of one nfet of 16/4 um
at tt.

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
                  by a copy of M1 with no cascode. ``bias_p3`` and ``bias_n3``
                  set M2's lower cascode gate, and ``bias_p4`` with ``bias_n4``
                  to ``bias_n6`` the upper cascodes' gate, each leg fed by a
                  copy of the PMOS mirror with no cascode.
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
                  ``sliceN_nbc``, which stands on the resistor
                  ``sliceN_rb``.
Resistor          R1 and R2, 7 and 66 units of res_high_po, 0.69 by 20 um each
================  ===============================================================

The start-up senses the core's current through a copy of M1, not a gate voltage
(design review R3), and injects through an NMOS, so that a gate left open and
pulled to 0 V means no injection (design review B3). Once the core runs, the
leak stack is its only draw. Our ngspice run of the stack at ff, -40 C and 5.5 V,
its worst case, gave 0.297 uA (``tests/test_bias_hand.py``), under the 0.5 uA of
design review R6.

The start-up pulls the NMOS cascode gates up as well. While it injects, the
mirror's gate is low and the two PMOS copies that feed ``core_nc`` and
``core_nh`` conduct hard.

In the slices, every leg that sets a cascode gate is fed from a copy with no
cascode (design review B2). With VBNC at 0 V the input cascode blocks, VBN rises,
``sliceN_nb`` conducts hard and pulls VBPC down, and ``sliceN_pn`` then lifts
VBNC. The VBP leg is cascoded, since no cascode gate hangs on it.
``schematic.check`` refuses a sizing in which a cascode gate's leg is fed
through a cascode, and ``tests/test_bias_schematic.py`` holds the block to it.

VBNC is the gate of the slice's NMOS cascodes and of the amplifier's load
cascode. The devices under it want VBNC high when cold, where the mirror's
VDSAT is small but the cascode's VGS is large. The amplifier's cascode wants it
low when hot, where its output, one VGS of the input device above VSS, has
fallen from 0.83 to 0.62 V. A plain diode moves the wrong way, since its VGS
rises with temperature in strong inversion, and with the first sizing the
replica's NMOS cascode lost its saturation at 125 C in every corner. So the
VBNC diode ``sliceN_nbc`` is a copy of the NMOS cascode standing on a
res_high_po resistor, ``sliceN_rb``, and VBNC less the cascode's VGS is then
close to the resistor's drop, 0.3 V at 2 uA, at every temperature. The slice's
NMOS mirrors run at 0.15 V of overdrive and its NMOS cascodes at 0.1 V, so that
the amplifier's source and cascode both fit under its output with room to
spare.

Sizes
-----

``python -m levrik.bias.hand`` prints every device with the rule that set it. The
sizing itself lives in ``levrik/bias/sizing.py`` and the core's solvers in
``levrik/bias/hand.py``. The rules are these.

==========================================  =====================================
Sizes                                       Rule
==========================================  =====================================
core_m1, core_m2 (4/4 um, K 4)              moderate inversion at 1 uA, K of 4
                                            for about 75 mV across R1
core_m2c, core_m2h (4 units of 4/4 um)      as M2
core_r1 (7 units)                           1 uA in the multiplier at tt, 27 C
core_r2 (66 units)                          2 uA at the schematic's sink at tt,
                                            27 C, and an even count so that R1
                                            and R2 share one symmetric row
core_mf (2.8/4 um)                          feed share of 0.7, least worst
                                            tempco over the five corners
core_mp, core_mc (10/4 um)                  about 0.15 V overdrive at 1 uA, and
                                            PMOS lengths of 3 um or more (R7)
core_m3 (8/4 um), core_m4 (16/4 um)         moderate inversion, and a low VGS of
                                            M4 for the headroom of core_mc3
bias_p1, bias_p2 (16 um long)               0.12 V over VDSAT for the device under
                                            each cascode, at 3.0 V and -40 C in
                                            the corner that leaves least
bias_n3 (16 um long)                        0.12 V over VDSAT for M2 at 3.0 V and
                                            -40 C in the corner that leaves least
bias_n4 to bias_n6 (4/4 um)                 copies of M1, three VGS for the upper
                                            cascodes
dist_pd, dist_p1 to 3 (16.62/16 um)         0.35 V overdrive at 2 uA, away from
                                            the core's gate (R4)
sliceN_mn, sliceN_ms (23.25/16 um)          0.15 V overdrive, 16 um long for the
                                            channel spread within the area
sliceN_mp, sliceN_nb (11.53/8 um)           the shortest copy of the input, of 4,
                                            8 and 16 um, whose current stays
                                            within 5 % of the sink's at every
                                            corner at -40, 27 and 125 C
NMOS cascodes of the slices (4 um long)     0.1 V overdrive at 2 uA
PMOS cascodes (4 um long)                   0.2 V overdrive at 2 uA
sliceN_pd (8 um long)                       0.3 V overdrive at 2 uA
sliceN_pb (16 um long)                      0.15 V over VDSAT for the PMOS source
                                            at 3.0 V and -40 C
sliceN_nbc, sliceN_rb (15 units)            a copy of the NMOS cascode, over the
                                            resistor that gives the largest least
                                            margin of the NMOS devices under VBNC
                                            and of the amplifier's cascode, at
                                            -40, 27 and 125 C and every corner
startup_leak (24 x 0.42/20 um)              leak under 0.3 uA at 5.5 V and any
                                            corner
startup_sense (8/4 um)                      twice M1, so that the core's current
                                            overcomes the leak
==========================================  =====================================

The PMOS length rule holds more than the output conductance it was written for.
``tests/test_pmos_output.py`` runs the supply command on a copy of the block
with the core's mirror and its cascodes at 2 um, W scaled to keep W/L. When the
mirror was drawn as one 10 um wide device, the core's branch then moved 22.96 %
from 3.0 to 5.5 V at ss and -40 C, against 0.48 % as sized. Changing one group
at a time showed that the cascodes carry the effect. The 5/2 um cascode on M1's
leg passed 20 nA of substrate current at 1.73 V of VDS and 210 nA at 4.1 V,
while the mirror device under it saw its VDS move by 0.09 V. These per-group
runs were made with scratch decks that we did not keep.

The mirror is now drawn in fingers of 2.5 um, which the 2 um copy narrows to
1.25 um. In a run of the test's functions on commit e029531 the core's branch
moved 2.48 % at ss and -40 C, against 0.84 % as sized, so the 2 um copy still
breaks the row. The test's leg deck at ss and -40 C shows how much the width of
a finger decides this. A leg of one 5/2 um device under its cascode moves
20.6 %, one of four 1.25/2 um fingers 2.00 %, and one of two 2.5/2 um fingers
732 %.

The figures that ``python -m levrik.bias.hand`` printed for these sizes on
commit e029531 follow.
The devices' parameters come from ``python -m levrik.bias.fit`` and the mismatch
coefficients from ``python -m levrik.bias.mismatch``. The hand model has no
supply term once M2 and M4 are cascoded, so its change from 3.0 to 5.5 V reads
zero. The supply bench gives the real figure. R2 is set for the sink current
over the ratio of the schematic's sink to the hand's figure, 2.085 against
2.105 uA in a run of the sink bench with R2 at 62 units, so the hand reads
2.020 uA where the schematic reads 2.000 uA.

=================================================  ============================
Figure                                             Hand analysis
=================================================  ============================
Sink current at tt, 27 C, 3.3 V                    2.020 uA
Multiplier current, M2 gm at tt, 27 C              1.003 uA, 16.38 uS
Worst deviation over -40 to 125 C                  -1.17 % (sf, 5.5 V)
Least VDS - VDSAT at 3.0 V, -40 C                  0.120 V (fs, core_m2), 0.121 V
                                                   (sf, core_mp1)
Channel sigma/mean                                 0.769 %
Supply current                                     33.6 uA at tt, 27 C, 3.3 V,
                                                   at most 36.6 uA at 5.5 V
Resistor body                                      1460 um of res_high_po in the
                                                   core, 300 um in each slice
Groups                                             29,698 um2 with their rings
=================================================  ============================

The block as built
------------------

``python -m levrik.bias.parts`` writes these tables from the same sizing, and a
test holds them to it. The nets of a resistor are its two ends, and a
transistor's are its drain, gate and source. Its body is on VSS or VDD.

.. include:: bias_parts.rst

Groups
------

The layout draws the block as groups, each in its own guard ring, and the
sizing gives every device its group, its units and its fingers. The schematic
writes a transistor as one instance a finger at the finger's width, so that it
simulates the devices that the groups draw. ``levrik/bias/groups.py`` draws each
group with our generators, ``make`` builds them into the library as the cells
below, and library sign-off checks each one for DRC, LVS with sizes, and
extraction. A slice's groups are drawn once, with the channel's pins (VBN,
SINK and so on) as ports, and every slice places the same cells.

``python -m levrik.bias.hand`` prints this table. The area is the box around
everything a cell draws, which is its ring, or for a PMOS group the n-well
around its ring. Signoff's lvs check reports each cell's area from Magic's
extraction, and it gave the same figure for all twelve groups in the CI run of
commit e029531, to 0.01 um2. A test holds the two within 0.01 %. Sizes are a
finger's W and L in um.

======================  =====================  ==========================================  ============  =========  ======
Group                   Cell                   Devices                                     Pattern       Area um2   Copies
======================  =====================  ==========================================  ============  =========  ======
core NMOS               bias_core_nmos         M1 (A), M2 (B, 4 units), ``bias_n1`` and    CBBABBD       1,584      1
                                               ``bias_n2`` (C, D), fingers 2/4
core PMOS               bias_core_pmos         ``core_mp1`` to 3 with their cascodes,      ABCCBA        1,564      1
                                               fingers 2.5/4 in both rows
core resistor           bias_core_resistor     R1 (A, 7 units) and R2 (B, 66 units),       interleaved   1,998      1
                                               0.69/20
core NMOS singles       bias_core_nmos_bank    M2's and M4's cascodes, M3, M4, the feed    single        1,114      1
                                               device, ``bias_n3`` to ``bias_n6``          devices
core PMOS singles       bias_core_pmos_bank    ``bias_p1`` to ``bias_p4``                  single        471        1
                                                                                           devices
start-up leak           bias_startup_leak      24 PMOS of 0.42/20 in series                stack         533        1
start-up NMOS           bias_startup_nmos      sense, injector and the two pull-downs      single        221        1
                                                                                           devices
distribution            bias_distribution      ``dist_pd`` (A), ``dist_p1`` to 3 (B to     ABCDDCBA      7,262      1
                                               D), fingers 4.155/16, cascodes 2.82/4
slice input and sink    bias_slice_input       ``sliceN_mn`` (A), ``sliceN_ms`` (B),       ABBA          3,417      3
                                               fingers 5.81/16, cascodes 2.495/4
slice NMOS legs         bias_slice_nmos        ``sliceN_mp``, ``_mpc``, ``_nb``, ``_nbc``  single        548        3
                                                                                           devices
slice PMOS legs         bias_slice_pmos        ``sliceN_pd``, ``_pdc``, ``_pb``, ``_pn``   single        561        3
                                                                                           devices
slice resistor          bias_slice_resistor    ``sliceN_rb``, 15 units of 0.69/20          one row       457        3
total                                                                                                    29,698
======================  =====================  ==========================================  ============  =========  ======

The sizing refuses a block whose groups come to more than 34,000 um2, which
leaves 6,000 um2 of the area row for the space between rings and the block's
pins. At 29,698 um2 the groups leave a further 4,302 um2 of that in hand, and
the block's layout will show what placing and joining them costs.

Each matched group is common-centroid. In the core NMOS group M1 sits at the
centre with M2's four units around it, and M2's sources are on a net of their
own, the top of R1, with an isolating finger wherever a unit of M2 meets one of
another source. The copies of M1 that bias the cascodes stand at the row's ends
in M1's unit. They only set cascode gates, so the floorplan matches M1 and M2
alone. The copies of the core's mirror that feed ``core_nc`` and ``core_nh``
have no cascode (design review B2), so they cannot share the cascoded mirror's
rows, and they stand in the PMOS bank in the mirror's own 2.5 um fingers. R1's
seven units are spread through R2's in one symmetric row, which needs at most
one odd count, so R2 takes the even count nearer its target.

Every cascode of the block is 4 um long over a mirror of 16 um (the
distribution and the slices), and the mirror generator draws the cascode row at
its own W, L and finger count. Those mirror rows need no isolating fingers,
since their columns need not line up with the cascode's. The distribution and
the slice's input and sink use one-row patterns with the cascode row above. A
two-row cascoded group puts its inner rows more than 15 um from the ring, where
Magic reports the latch-up rules LU.2 and LU.3. The devices in no matched group
are drawn by our primitives in banks, one ring a polarity, and the start-up's
leak is a stack of 24 gates on one diffusion, folded into 12 strips of two.

Each group also names the block's net on each of its cell's nets, which the
block's layout will use to join the cells. A test draws every transistor group
and holds its fingers, on the block's nets, to the schematic's devices one for
one, and a net map with two drains swapped fails it. The isolating fingers of
the groups join two nets through an off device, so LVS keeps them, and the
sizing adds them to the schematic (see Layout below).

``make check`` runs the placement and ring checks on every group cell and the
route check on the four routed groups. All pass on commit e029531: the matched
sets' centroids agree, every ring is closed and reaches its net, and the worst
difference of the matched devices' mean source drops is 0.022 % in the core
NMOS group, 0.016 % in the core PMOS group, 0.048 % in the distribution and
0.039 % in the slice's input and sink, against the route check's 1 %.

In the clean-clone CI run of commit e029531, on two cores, library sign-off
ended SIGNOFF PASS with all twelve groups among its 41 cells. DRC took 12 s,
LVS with sizes 20 s and extraction 20 s for the whole library, and the two
planted faults 123 s, most of it in building each faulty copy's cells, which
sizes the block again.

Matching
--------

The hand analysis holds a channel's spread to 1.0 %, the plan's budget under the
row's 1.5 %, over the three devices in a channel's path: its distribution output
and the slice's input and sink mirrors.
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
output gives 0.441 % and each slice mirror 0.445 %, 0.769 % in all.

At a fixed overdrive the width grows with the length, so a device's share falls
as one over its length while its area grows with the square. The slice's mirrors
run at 0.15 V of overdrive for the replica's headroom. At 20 um, the longest the
models have, they gave 0.356 % each and 0.669 % in all, but the groups came to
33,088 um2, within 912 um2 of the plan's 34,000, which leaves no room for what
placing them will cost. At 16 um the groups come to 29,698 um2 (see Groups
below). The distribution output stays at 16 um, since with it at 8 um the path
would come to 1.09 %.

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

The ``replica`` bench (``benches/replica.sp``) hangs one replica on each
channel's four pins. It is built of kit devices of the amplifier's sizes, which
``sizing.amplifier_devices`` gives, and a test holds the deck's sizes to them.

==============  ====================================  =============================
Device          Size                                  Stated current
==============  ====================================  =============================
PMOS source     two units of ``sliceN_pd``, 11.18/8   twice the sink current
PMOS cascode    one unit of ``sliceN_pdc``, 11.29/4   the sink current
NMOS cascode    one unit of ``sliceN_msc``, 9.97/4    the sink current
NMOS source     one unit of ``sliceN_ms``, 23.25/16   the sink current
Input device    nfet 20/2, gate on the output         the difference, one sink
                                                      current
==============  ====================================  =============================

Sizes are W/L in um. The replica's devices are each one instance of the
slice device's whole width, where the slice draws that width in fingers.

The bench prints the least VDS - VDSAT over the replica's five devices
(``replica.sat_margin_mv``, row ``replica_headroom``, at least 50 mV) and the
largest deviation of the PMOS source and NMOS source currents from the channel's
sink current times their stated ratios (``replica.current_err_pct``, row
``replica_current``, at most 10 %). Both rows hold at every corner, at -40, 27 and
125 C and at 3.0 and 5.5 V.

A slice whose VBPC sits 0.4 V too high at 3.0 V and -40 C drives the replica's
PMOS source out of saturation, and the headroom row fails even though every sink
current is right.

Mismatch bench
--------------

The ``mc`` bench (``benches/mc.sp``) holds each SINK pin at 1.2 V, as the sink
bench does, and names the kit's ``tt_mm`` section. That line makes signoff run it
with the mismatch models, once for each of the ``mismatch`` row's 40 samples and
at tt only. Each run prints the three sink currents and ``channel_var``, their
unbiased variance over the three channels divided by their mean squared. The row
holds the mean over the runs to 0.015 squared, and its goal shows the square root
against 1.5 %. A systematic offset between channels raises the figure as much as
random mismatch does.

In the clean-clone CI run of commit e029531 the row's 40 samples gave a mean
``channel_var`` of 4.738e-5, or 0.688 % as sigma/mean, against the hand
analysis' 0.769 %. The 40 runs took 18 s on two cores. The bench's test draws 40
samples of its own on other seeds, which read 0.707 % in a run of its function
``mc_runs`` on this sizing, and holds them to the hand's figure within their
sampling spread and a further 10 % for the hand's device model.

Layout
------

``python -m levrik.bias.layout``, which ``make`` runs, draws ``levrik_bias``
into ``build/gds/levrik_bias.gds``. It places the group cells by the block's
floorplan file, ``floorplan/levrik_bias.toml``, and joins them with the block
router of ``levrik/assembly.py`` (design note "Block assembly"). The nets come
from the sizing, since each group names the block's net on each of its cell's
nets, so the layout and the schematic are written from one description.

.. image:: levrik_bias.png

``python -m levrik.bias.picture`` draws this picture from the GDS.

Floorplan
~~~~~~~~~

The distribution's one row of 16 um fingers is 297 um long and sets the block's
width, so the groups stand in rows across it. From the bottom up they are the
PMOS of the start-up and the cascode bias, the core with its resistor turned
upright at the right, the three slices, each a row of the same four cells at
the same x, and the distribution. The architecture plan puts the core at the
left and the slices to the right of the distribution, but the distribution
would then set the block's height at 297 um, and the block would not fit the
area row. Groups keep 0.7 um apart, and 2.0 um where two n-wells face each
other, which are the spacing rules that ``levrik/assembly.py`` holds.

=================  ======================  =========  =========  ===========
Placed group       Cell                    x (um)     y (um)     Orientation
=================  ======================  =========  =========  ===========
core_pmos_bank     bias_core_pmos_bank     0          0          R0
startup_leak       bias_startup_leak       39.47      0          R0
core_nmos          bias_core_nmos          0          13.26      R0
core_pmos          bias_core_pmos          88.72      13.26      R0
core_nmos_bank     bias_core_nmos_bank     169.15     13.26      R0
startup_nmos       bias_startup_nmos       234.11     13.26      R0
core_resistor      bias_core_resistor      268.12     13.26      R90
sliceN_input       bias_slice_input        0          y(N)       R0
sliceN_nmos        bias_slice_nmos         166.19     y(N)       R0
sliceN_pmos        bias_slice_pmos         195.97     y(N)       R0
sliceN_resistor    bias_slice_resistor     233.27     y(N)       R90
distribution       bias_distribution       0          97.625     R0
=================  ======================  =========  =========  ===========

Positions are the lower left corners of the placed outlines, and y(N) is
33.575, 54.925 and 76.275 um for slices 1 to 3. The block's box is 296.9 by
122.085 um, 36,247 um2 against the area row's 40,000, and the groups in it
come to 29,698 um2.

The floorplan file also names each group's ring with its net and devices, and
each matched set, by the block's net names. ``make check`` runs the placement
and ring checks on the block as on every group, and both pass on commit
d18efb3: every matched set's centroids agree within the 5 nm grid step, and
each of the 20 rings is closed and reaches the block's VSS or VDD pin through
metal and vias. The checks follow nets through via2, met3, via3 and met4 for
that.

Block routes
~~~~~~~~~~~~

Every net of the block is routed, even one that a single group holds, so that
its name is a label in the top cell and the checks and benches find it. That
makes 42 nets with 129 terminals. The router wrote its report into
``build/routes/levrik_bias.csv``. The routes come to 3,730 um of met3 and
1,237 um of met4, with 24 via1, 129 via2 and 245 via3 cuts. The greatest
resistance between two terminals of one net is 86.3 ohm, on VSS between the
core resistor and slice 3's input group, where the block's 38 uA at most gives
3.3 mV at the very worst. The plan's met4 straps for VDD and VSS are routed
here as ordinary nets of 0.4 um wires with a landing on every ring. The three
slices' routes are not the same, since the router lays each net on its own.

Probe nets lie on the block's routes, and ``dist_a0``, which is inside the
distribution group, is labelled in the top cell on the group's own track of
that net. ``tests/test_bias_layout.py`` extracts the block with ``signoff
extract`` and finds every pin and every probe net under its own name.

The schematic carries every dummy finger that LVS keeps: the isolating fingers
between two nets, and the end dummies of a cascode row, whose diffusion is an
inner net. That is 30 devices, named ``..._off1`` and so on. LVS drops an end
dummy whose four terminals lie on one rail, and the schematic leaves those out.

Sign-off on the layout
~~~~~~~~~~~~~~~~~~~~~~

``signoff/bias.toml`` names the layout, and signoff checks it for DRC in the
kit's KLayout deck and Magic's full rules, for LVS with pins and sizes against
the schematic, extracts it, and runs every bench on the extracted netlist at the
five corners. The extraction takes capacitance only. With wire resistance Magic
gives the block 54,166 resistors, 49,371 of them on VSS with a median of
0.79 Mohm, which is its network of the substrate and the taps. On that netlist
one operating point took 76 s against 4 s, and one start-up run at tt, 27 C and
3.0 V took 10 min 17 s against about 9 s, so a whole spec check would take hours
on two cores. That item stays open on the pending list. At tt, 27 C and 3.3 V
the sink read 1.987 uA with resistance against 2.004 uA without, and the
start-up run met its rows at 7.99 us and 0 us.

These are the worst figures of the clean-clone CI run of commit d18efb3, on two
cores with an empty home folder, which ended SIGNOFF PASS. DRC took 7 s, LVS
3 s, extraction 3 s and the spec check 449 s. The schematic's figures are those
of the section below, from commit e029531.

==================  ==================  ==================  ==========  ============================
Row                 After extraction    Schematic           Limit       Where, after extraction
==================  ==================  ==================  ==========  ============================
area                36,247 um2          none                40,000      the block's box
sink_nominal        2.004 uA            2.004 uA            1.8 to 2.2  tt, 27 C, 3.3 V
tempco              1.377 %             1.377 %             15          ss, 3.0 V
tempco_card         1.377 %             1.377 %             15          ss, 3.0 V
supply              0.925 %             0.925 %             2           sf, -40 C
idd                 37.62 uA            37.61 uA            50          ss, 125 C, 5.5 V
startup_fast        11.51 us            9.91 us             20          sf, 125 C, 3.0 V
startup_slow        0 us                0 us                20          every point
startup_stuck       4.82 us             3.10 us             20          ss, 125 C, 3.0 V
no_zero_state       0.9994              0.9994              at least    ss, 125 C
                                                            0.9
mismatch            6.466e-5            4.738e-5            2.25e-4     tt, mean of 40 samples
                    (0.804 %)           (0.688 %)           (1.5 %)
replica_headroom    133.40 mV           133.44 mV           at least    sf, 125 C, 5.5 V
                                                            50
replica_current     5.93 %              5.93 %              10          fs, -40 C, 3.0 V
hand_current        +4.76 %             +4.76 %             -10 to 10   tt, 27 C, 3.3 V
hand_gm             +1.85 %             +1.85 %             -10 to 10   tt, 27 C, 3.3 V
psrr (stretch)      7.53 dB             16.07 dB            at least    sf, 3.3 V, missed
                                                            40
noise (stretch)     3.216 nA            3.405 nA            2           fs, 3.3 V, missed
==================  ==================  ==================  ==========  ============================

The steady-state rows hardly move, since the extraction adds only capacitance.
The start-up rows read slower after extraction, which adds the capacitance of
the routes to every net. The schematic gained the 30 dummy fingers between the
two runs, which changes the random draws of every sample, and the two mismatch
figures, 0.688 % and 0.804 % as sigma/mean, lie either side of the hand
analysis' 0.769 %. The mismatch row's goal, its square root against 1.5 %, reads
0.804 %. PSRR fell by about 8 dB with the extracted capacitance, and we have
not traced which coupling carries it.

The bench times of that run on two cores were 291 s for dcsweep, 173 s for
supply, 166 s for startup, 69 s for tempco, 65 s for tempco_card, 39 s for
startup_stuck, 26 s for hand, 23 s for mc, 19 s for replica and 9 s for the
rest, and the whole CI took 14 min 10 s.

Sign-off on the schematic
-------------------------

Before the block had its layout, ``signoff run signoff/bias.toml`` judged each
row on the schematic as the item ROW/schematic. These are the worst figures of
the clean-clone CI run of commit e029531, on two cores with an empty home
folder, whose sizes are those of this page but whose schematic did not yet hold
the groups' dummy fingers. Its spec check took 373 s. The Layout section sets
the figures after extraction beside them. Each row holds at
the five corners and at the temperatures and supplies that the specification
gives it, and the mismatch row at tt over 40 samples.

==================  =================  ==========  =============================
Row                 Worst figure       Limit       Where
==================  =================  ==========  =============================
sink_nominal        2.004 uA           1.8 to 2.2  tt, 27 C, 3.3 V
tempco              1.377 %            15          ss, 3.0 V
tempco_card         1.377 %            15          ss, 3.0 V, no res_xhigh_po
supply              0.925 %            2           sf, -40 C
idd                 37.61 uA           50          ss, 125 C, 5.5 V
startup_fast        9.91 us            20          ss, 125 C, 3.0 V
startup_slow        0 us               20          every point
startup_stuck       3.10 us            20          sf, 27 C, 3.0 V
no_zero_state       0.9994             at least    ss, 125 C
                                       0.9
mismatch            4.738e-5           2.25e-4     tt, mean of 40 samples
                    (0.688 %)          (1.5 %)
replica_headroom    133.44 mV          at least    sf, 125 C, 5.5 V
                                       50
replica_current     5.93 %             10          fs, -40 C, 3.0 V
hand_current        +4.76 %            -10 to 10   tt, 27 C, 3.3 V
hand_gm             +1.85 %            -10 to 10   tt, 27 C, 3.3 V
psrr (stretch)      16.07 dB           at least    sf, 3.3 V, missed
                                       40
noise (stretch)     3.405 nA           2           fs, 3.3 V, missed
==================  =================  ==========  =============================

Against the sizing before the groups (commit ad1698c, with the slice's input
and sink at 20 um and its legs' copies at the input's size) the supply row rose
from 0.550 to 0.925 %, the replica's current error from 1.72 to 5.93 %, the
supply current from 35.40 to 37.61 uA and the tempco from 1.107 to 1.377 %.
The VBP and VBPC legs' 8 um copies miss the 16 um input by up to 3.49 % in
the hand analysis, against the 10 % that the replica_current row allows. Every
item that passed before passes.

The mismatch row's goal, the square root against 1.5 %, reads ``spec.mismatch``,
which signoff measures only on the layout, so it stays open until then.

The sink bench also prints the operating point at tt, 27 C and 3.3 V.

==============  ========  ===========  ========
Net             V         Net          V
==============  ========  ===========  ========
core_ng         0.920     dist_pg      1.956
core_pg         2.179     dist_pc      1.378
core_pc         1.694     dist_a0      2.728
core_nc         1.416     startup_en   0.0026
core_nh         3.283     VBN1         0.945
core_r1         0.0667    VBNC1        1.327
core_r2         0.863     VBP1         2.001
                          VBPC1        1.441
==============  ========  ===========  ========

The block draws 32.40 uA from VDD there. At 3.3 V the upper cascodes' stack
has run out of supply, and ``core_nh`` sits 17 mV under VDD. The sizing sets R2
for the schematic's sink, which reads 2.004 uA against the hand analysis'
2.020 uA.

Crossings
---------

The five corners of the specification hold the transistors at 27 C and 3.3 V
with typical resistors, and each row adds its own temperatures and supplies.
The crossings run takes the steady-state benches beyond them, outside CI: the
transistors at their extremes cold and hot, and res_high_po at its high and low
corners against ss, ff, sf and fs (design review R7). ``signoff/crossings.toml``
includes the bias sign-off whole, so it runs the same benches, rows and limits,
and adds fourteen corners to the five. ``make crossings`` runs the sink,
replica, supply and tempco benches on the schematic at those corners, and the
startup, startup_stuck and dcsweep benches at the eight resistor crossings. CI
never calls it.

A row with ``at`` takes its temperatures and supplies from there, not from the
corner. At a crossing of the transistors alone, the replica, supply and idd rows
therefore run the same points as at the five corners, and the table gives their
figures at the crossing's own temperature, at 3.0 V and also at 5.5 V where the
row asks for it. The corner's temperature and supply set only the sink bench's
point. signoff gave no tempco value under a corner away from 27 C ("the deck
ran at 27 C, not -40 C: take out its own temperature"), because the deck takes
its 27 C reference itself. The bench sweeps -40 to 125 C at any corner, so those
crossings take the tempco figure of ss, ff, sf or fs, which is the same run. The
resistor crossings sit at 27 C and 3.3 V, and there every row gives its worst
over its whole range. The worst points were 125 C and 3.0 V for the headroom,
125 C and 5.5 V for the replica current and the supply current, and -40 C for
the supply row.

These figures come from ``make crossings`` on commit e029531, run on Tue Dec 22
04:05:06 UTC 2026 in 9 min 49 s with two ngspice runs at a time, in
``build/crossings``.

=============  ========  ========  ========  ========  ========  ========  ========
Crossing       Sink      Headroom  Replica   Supply    Idd       Tempco    Rows
               (uA)      (mV)      current   (%)       (uA)      (%)
                                   (%)
=============  ========  ========  ========  ========  ========  ========  ========
Limit          none      min 50    max 10    max 2     max 50    max 15
ss, -40 C      2.072     175.0     4.54      0.84      33.2      1.38      met
ff, 125 C      1.907     137.9     0.97      0.57      34.7      0.96      met
sf, -40 C      1.883     173.4     0.99      0.93      31.3      1.32      met
sf, 125 C      1.915     133.4     1.30      0.61      35.2      1.32      met
fs, -40 C      2.078     175.7     5.93      0.77      32.9      1.01      met
fs, 125 C      2.100     142.2     2.96      0.49      37.0      1.01      met
ss, res high   1.803     143.6     5.05      0.89      31.9      0.68      met
ss, res low    2.548     139.3     3.93      0.78      46.4      2.36      met
ff, res high   1.640     140.2     2.76      0.90      29.5      1.16      met
ff, res low    2.313     135.2     2.05      0.79      42.7      1.89      met
sf, res high   1.636     139.0     1.27      0.97      29.9      0.74      met
sf, res low    2.317     122.3     1.40      0.86      43.4      2.31      met
fs, res high   1.804     144.4     6.48      0.82      31.5      1.01      met
fs, res low    2.541     139.8     5.27      0.72      45.6      1.94      met
=============  ========  ========  ========  ========  ========  ========  ========

Every row holds at every crossing, and none is unmet. The block runs at each of
them, with ``startup_en`` at 3.4 mV or less. The sink column is the sink
bench's current at the crossing's own point (3.0 V at the cold and hot
crossings, 27 C and 3.3 V at the resistor's), where the three channels agree.

The resistor corner moves the sink current most. Over the five corners at 27 C
and 3.3 V it spans 1.909 to 2.101 uA (the psrr bench's operating points in the
CI run of commit e029531), and the resistor's corners take it from 1.636 uA
(sf, res high) to 2.548 uA (ss, res low), -14 and +21 % at each process, a
little more than the inverse of res_high_po's sheet resistance, which the kit
moves from 325 to 370 and 277 ohm per square. Row ``sink_nominal`` holds the
sink at tt alone, so this spread is recorded and not judged. It reaches each
amplifier as its bias current, and it sets the least margin of the idd row,
46.41 uA at ss, res low, 125 C and 5.5 V, against 37.61 uA over the five
corners. That is 3.6 uA under the row's 50 uA, where the sizing before the
groups left 6.4 uA, since R2 now sets the sink at 2.004 uA at tt where it read
1.918 uA before.

``signoff sim`` judges ``sink_nominal`` at whatever corners ``--corner`` names,
and there it reads missed at 6 of the 14 crossings. The target does not fail
on that verdict, since the row binds at tt only, but it fails on a sink run
that gives no value, for the row then reads "not measured". The hand bench
(rows held at tt only) and tempco_card (which scales nothing in this block and
prints the tempco figure) are not in the run.

The start-up, stuck-state and zero-current rows take their temperatures and
supplies from the rows, so at a crossing of the transistors alone they would
repeat the points of the five corners. At the eight resistor crossings they
held with the worst figures below.

================  ==========  ======  ================================
Row               Worst       Limit   Where
================  ==========  ======  ================================
startup_fast      10.12 us    20 us   ss, res high, 125 C, 3.0 V
startup_slow      0 us        20 us   every point
startup_stuck     3.37 us     20 us   sf, res high, 27 C, 3.0 V
no_zero_state     0.9995      0.9     ff, res high, 125 C
================  ==========  ======  ================================

Sink value
----------

The sink current is 2 uA at tt, 27 C and 3.3 V. Row ``sink_nominal`` holds each
channel's sink between 1.8 and 2.2 uA there, with the SINK pin at 1.2 V. The
other rows are ratios, so without it a block that sinks 1.2 uA everywhere would
pass.

Every row is met with each SINK pin held at a fixed 1.2 V, as every bench holds
it. In use, the channel should hold its pin at a fixed voltage near that,
through a cascode for instance, and not on a node that follows VDD. On a PMOS
diode from VDD the pin sits one VSG under the supply, so the sink's cascode
``sliceN_msc`` takes most of a 5.5 V supply and adds impact-ionisation current
to the sink. The sink's change from 3.0 to 5.5 V then fails the supply row at
the hot, fast corners.

Supply rejection and noise
--------------------------

The two stretch rows print and gate nothing. Bench ``psrr`` puts a unit AC
ripple on VDD and reads each sink current at 100 kHz, which is the one point
of its sweep. Bench ``noise`` reads channel 1's sink current through a
current-controlled source and integrates its noise from 100 Hz to 10 MHz. Both
hold each SINK pin at 1.2 V, and a channel under 1 uA leaves the figures
unprinted. The figures at 3.3 V come from the clean-clone CI run of commit
e029531, and those at 5.5 V from ``signoff sim signoff/bias.toml psrr noise
--schematic --at vdd=5.5`` on the same sizing. The three channels read the
same to six digits.

=======  ===================  ===================  ================  ================
Corner   PSRR 3.3 V (dB)      PSRR 5.5 V (dB)      Noise 3.3 V (nA)  Noise 5.5 V (nA)
=======  ===================  ===================  ================  ================
tt       21.16                19.87                3.326             3.316
ss       21.17                20.28                3.382             3.378
ff       20.98                19.42                3.269             3.253
sf       16.07                19.21                3.241             3.251
fs       25.14                20.48                3.405             3.380
=======  ===================  ===================  ================  ================

Both rows miss. PSRR reads 16.1 to 25.1 dB against its 40 dB, and noise 3.24
to 3.41 nA against its 2 nA. With the slice's input and sink at 20 um and its
bias legs' copies at the input's size, the sizing before the groups, noise read
3.07 to 3.10 nA and PSRR 15.2 to 23.9 dB. The analysis that follows was made on
that sizing. An AC sweep at tt and 3.3 V, from a deck we did not keep, puts
the sink's ripple at 0.48 nA per volt of VDD at 1 Hz (62 dB). Above about
1 kHz it rises at 20 dB per decade to 58 nA/V at 100 kHz. There ``core_ng``
carries 3.1 mV and VBN1 2.7 mV per volt of ripple, so the ripple reaches the
NMOS gate lines through capacitance, and the sink turns it into current.

The noise is white thermal noise up to 10 MHz. A copy of the noise bench that
also kept each source's share (not kept either) gives the sink device
``slice1_ms`` 1.94 nA at tt and 3.3 V, then ``slice1_nb``, ``slice1_msc``,
``slice1_mn`` and ``core_m1`` between 0.85 and 1.05 nA each. The sink device
alone nearly uses the budget, so the row needs a sink of lower gm, not only
quieter bias lines.

The kit gives a fully-on ``nfet_g5v0d10v5`` negative thermal noise, and
``.noise`` then reads low. It does not happen in this block. In that copy of
the bench, every source's noise density was finite and none was negative at
each of the 101 frequencies, at the five corners and at 3.3 and 5.5 V. At 3.3 V
the upper cascodes run with a VGS of 1.34 to 1.46 V. ``core_m2h`` still has
0.15 to 0.37 V of VDS against a VDSAT near 0.09 V, and ``core_m4c`` has 0.04 to
0.20 V against 0.11 to 0.16 V. They add 0.009 to 0.016 nA per device, and the
total moves by under 1 % from 3.3 to 5.5 V. A lone switch of W 4 or 16 um at
tt, carrying 2 uA from 1.2 V through 600 kohm, showed the negative density only
with L of 1 um or less and its gate at 3.3 V. At L 2 and 4 um it stayed
positive, and every device of this block has L of 4 um or more. The bench
itself does not look at each source, so a short switch in a later version could
still read low unseen.

The core's local loop
---------------------

M3 and its follower M4 close a loop of their own inside the core. M3's gate
senses R2's top, ``core_r2``, its drain ``core_y`` drives M4's gate, and M4's
source holds ``core_r2`` at one VGS of M3. ``core_y`` is the loop's
high-impedance node, where M3's drain meets the cascoded PMOS leg, and it sets
the first pole, near 20 kHz at tt and 27 C. ``core_r2`` sits at M4's source
and sets the second pole. Capacitance at ``core_y`` therefore lowers the
unity-gain frequency and raises the margin, while capacitance at ``core_r2``
brings the second pole down towards the crossing and lowers it. The block's
layout will add wiring to both nets, so the margin has to be measured again on
the extracted netlist (design review, Review of the bias block as built,
smaller points).

Measurement
~~~~~~~~~~~

``python -m levrik.bias.loop`` copies the block's netlist with the wire from
``core_r2`` to M3's gates opened, and puts a probe into that wire. The probe is
a 0 V source in series and a current source into its ``core_r2`` side. Neither
source carries DC current, and neither does a gate wire, so the operating point
is the block's own. We break the loop there because all of its signal passes
that wire. M4 returns the signal to ``core_r2``, and from there it reaches
``core_y`` only through M3's gate. R2, the feed device and M4's source stay on
``core_r2``, as does the capacitance added there. M4's gate wire on ``core_y``
is the other such place, and ``--probe m4`` breaks the loop there as a check.

The command runs two AC sweeps from 1 Hz to 10 GHz at 50 points a decade, one
with the voltage source injecting and one with the current source injecting.
It combines them by Middlebrook's double injection into the loop gain

    T = (Tv Ti - 1) / (Tv + Ti + 2)

where Tv is the voltage ratio across the probe in the first sweep and Ti the
current ratio in the second. T counts the loading on both sides of the break,
here M3's gate capacitance against the impedance at M4's source. The command
prints the loop gain at 1 Hz in dB, the frequency where the magnitude of T
falls through 1 and the phase margin, which is 180 degrees plus the phase of T
there. Both are read between samples in log frequency.

A point fails, with its reason and no margin, when the magnitude of T does not
cross 1 in the sweep, crosses it more than once or rises through it, or when
the phase of T at 1 Hz is more than 45 degrees from 0, which means the loop
does not feed back negatively. It also fails when a sink carries under 1 uA,
since the block is then not running, when the probe did not hold or inject what
it should, and when a sweep file has a line that cannot be read or the wrong
number of points. The command then exits with 1.

===============  =================================  ==================================
Option           Default                            Meaning
===============  =================================  ==================================
``--netlist``    ``build/spice/levrik_bias.spice``  the block's netlist, schematic or
                                                    extracted
``--corner``     tt                                 one or more of the five corners
``--temp``       27                                 one or more temperatures in C
``--vdd``        3.3                                one or more supplies in V
``--core-y``     0                                  one or more capacitances in fF
                                                    from ``core_y`` to VSS
``--core-r2``    0                                  the same from ``core_r2``
``--probe``      m3                                 the gate wire that the probe
                                                    opens, M3's or M4's
``--folder``     ``build/bias/loop``                a run folder for each point is
                                                    made under it
===============  =================================  ==================================

The command measures every combination of the values it is given, two points
at a time, each in its own folder and with one thread for each ngspice run.
It prints a row for each point and then the least margin.

It finds M3 by its terminal nets, as the benches do, so it takes an extracted
netlist as well as the schematic. If extraction puts the gates of M3's two
units on separate pieces of ``core_r2``, the command joins the pieces into one
net, which puts their wire resistances in parallel. It needs nets named
``core_y`` and ``core_r2``. Both are among the probe nets that step 5 labels
in the top cell, and without the label the command fails with "has no net
core_y".

``tests/test_bias_loop.py`` runs the measurement on a stand-in whose M3 and M4
are ideal transconductors, each working into a resistor and a capacitor at its
net, with M3's gate capacitance on the far side of the probe. From the
stand-in's element values the test works out a two-pole loop of 46.02 dB with
its unity gain at 1.564 MHz and 52.19 degrees of margin. Added capacitance of
400 fF at ``core_r2`` or 1600 fF at ``core_y`` moves one pole by a factor of
two, and the test holds the measurement to the hand's figures within 0.2 % and
0.05 degrees at all three points and with the probe in M4's gate too. In a run
of the test's functions on commit 05a28aa they agreed within 0.008 % and
0.002 degrees. The same test file fails a stand-in with a DC loop gain of 0.5,
one that feeds back positively, sweep files with a garbled number, a short
row, too few points or the wrong vector, and loop gains that cross unity three
times or rise through it. On the block it compares the probe in M4's gate wire
with the one in M3's, within 1 degree and 2 %, and runs the extraction-like
copy of the command tests with ``core_y`` labelled, which must give the
schematic's margin within 0.05 degrees.

Margins on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

These figures come from ``make loop`` on commit 05a28aa, which ran its 99
points in 1 min 9 s on two workers. It runs ``python -m levrik.bias.loop``
with ``--corner tt ss ff --temp -40 27 125`` at 3.3 V and with
``--vdd 3.0 5.5`` at tt and 27 C, both times with
``--core-y 0 50 100 --core-r2 0 50 100``. The unity-gain frequency is the one
with nothing added, and the other columns are phase margins in degrees with
the capacitance added at the nets named.

======  =====  ====  ======  =======  =======  =======  =======  =======  =======  =======
Corner  Temp   VDD   Unity   None     core_r2  core_r2  core_y   core_y   Both     Both
        (C)    (V)   (MHz)            50 fF    100 fF   50 fF    100 fF   50 fF    100 fF
======  =====  ====  ======  =======  =======  =======  =======  =======  =======  =======
tt      -40    3.3   22.17   52.52    45.36    40.27    66.17    73.27    60.33    64.85
tt      27     3.3   20.26   52.98    45.61    40.42    65.53    72.47    59.39    63.39
tt      125    3.3   17.84   54.08    46.53    41.26    65.37    71.95    58.98    62.31
ss      -40    3.3   22.86   52.39    45.28    40.23    66.12    73.22    60.29    64.80
ss      27     3.3   20.90   52.80    45.47    40.31    65.44    72.40    59.30    63.32
ss      125    3.3   18.41   53.81    46.26    40.99    65.22    71.86    58.83    62.22
ff      -40    3.3   21.49   52.69    45.51    40.39    66.25    73.33    60.41    64.92
ff      27     3.3   19.63   53.20    45.82    40.63    65.64    72.54    59.51    63.48
ff      125    3.3   17.26   54.43    46.89    41.63    65.53    72.03    59.16    62.39
tt      27     3.0   20.20   53.33    46.03    40.88    65.70    72.53    59.59    63.46
tt      27     5.5   20.45   53.26    46.12    41.13    65.69    72.50    59.64    63.48
======  =====  ====  ======  =======  =======  =======  =======  =======  =======  =======

With 100 fF added at ``core_r2`` alone, the loop falls below 45 degrees at
every one of the eleven points, to 40.23 degrees at ss, -40 C and 3.3 V. With
50 fF there it holds 45.28 to 46.89 degrees. No row of the specification
judges this loop, and we have not changed the circuit. The first 50 fF at
``core_r2`` cost 7.1 to 7.6 degrees and the next 5.0 to 5.3. Capacitance at
``core_y`` buys the margin back, and with 100 fF at both nets the loop holds
62.22 to 64.92 degrees. The run also has the two mixed cases, 53.83 to 55.65
degrees with 50 fF at ``core_y`` and 100 fF at ``core_r2``, and 66.65 to 68.87
degrees the other way round. So the layout should keep ``core_r2``'s wiring
short, and the extracted figure, not the schematic's, decides the loop. The DC
loop gain reads 60.0 to 64.3 dB.

With nothing added, the nine points at 3.3 V give 52.39 to 54.43 degrees, where
the design review's own decks read 51.5 to 53.7 degrees at nine points (Review
of the bias block as built). At tt, 27 C and 3.3 V the probe in M4's gate wire
reads 53.64 degrees at 20.10 MHz (``python -m levrik.bias.loop --probe m4`` on
commit 05a28aa), against 52.98 degrees at 20.26 MHz with the probe in M3's. We
have not traced that difference of 0.66 degrees. Signal crosses the breaks in
both directions through M3's gate-drain and M4's gate-source capacitance, and
the overlap capacitances of the feed device and the mirror close small loops
through the multiplier that pass one gate wire and not the other, so two breaks
need not read the same.

Margins after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

On the block's extraction with capacitance (``signoff extract
signoff/bias.toml levrik_bias`` on commit d18efb3, copied to
``build/levrik_bias_extracted_c.spice``), ``python -m levrik.bias.loop
--netlist build/levrik_bias_extracted_c.spice --corner tt ss ff --temp -40 27
125`` gave 62.55 to 63.91 degrees with nothing added, at 10.2 to 13.0 MHz. The
extraction puts 48.8 fF on ``core_r2`` and 61.0 fF on ``core_y``, summed over
every capacitor that touches either net, so the capacitance at ``core_y`` more
than makes up for that at ``core_r2``, as the schematic's table foresaw. The
least margin is at ss, 125 C. The extraction has no wire resistance (see the
layout section), so these margins leave out the resistance of the two nets'
routes.

=======  =========  =========  =========
Corner   -40 C      27 C       125 C
=======  =========  =========  =========
tt       63.81      63.02      62.70
ss       63.76      62.93      62.55
ff       63.91      63.15      62.89
=======  =========  =========  =========


Start-up
--------

The start-up rows are judged by the ``startup`` deck (``benches/startup.sp``)
and its post script, ``python -m levrik.bias.t90``. The deck first solves the
running state, an operating point at the run's corner, temperature and VDD
from a ``.nodeset`` of the probe nets and the slice pins at their running
values. It then ramps VDD from 0 V in 1 us and runs 50 us past the ramp, and
does the same with a 1 ms ramp. A pulse source whose level stays at 0 V sets a
breakpoint every 0.5 us after each ramp, so the time step is held short only in
the 50 us that t90 reads. For each channel the post script takes the time from
the end of the ramp until the sink last rises through 90 % of its running
state. It reads 0 when the sink is already above at the end of the ramp and 50
when it is not above 50 us later, and it prints nothing when a running state is
under 1 uA. It reads each trace through a 1, 2, 1 average of neighbouring
samples, which takes out an alternation from step to step (design review C3)
and moves a sharp step by two samples at most.

Every start-up, stuck-state and zero-current run takes its settings from
``benches/startup_settings.spice``. It sets gear integration, ``rshunt`` of
1e12 ohm so that an open gate is pulled to VSS, and abstol of 10 pA and vntol of
10 uV. With ngspice's defaults of 1 pA and 1 uV the 1 ms ramp at 125 C took up
to 8,000 steps in its first 100 us, where every current is leakage, and one run
took 45 s. The file also holds the ``.nodeset`` of the running state. Each
PMOS-side net is written against VDD there, so one set serves every supply.

The zero-current state
~~~~~~~~~~~~~~~~~~~~~~

``python -m levrik.bias.stuck`` solves the block's zero-current state on a copy
of the schematic whose ``startup_en`` a 0 V source holds at VSS, so that no
start-up device conducts (design review C2). VDD rises in 1 ms, which does not
kick the core on through its capacitances, and the state is read 300 us later,
at tt and 27 C. It is kept in ``tests/cases/bias_stuck/states.toml`` at each
VDD from 3.0 to 5.5 V in 0.25 V steps, as the voltages of the output pins and
the probe nets and the three sink currents. Every cascode gate sits on its
blocking side there.

=========  =====  =====  =======  =======  =======  =======  ======  ========
VDD (V)    core   core   core_pc  dist_pc  VBPC1    core_nc  VBNC1   Sinks
           _ng    _pg                                                   (pA)
=========  =====  =====  =======  =======  =======  =======  ======  ========
3.0        0.116  2.707  2.766    2.760    2.825    0.169    0.063   10.8
5.5        0.207  4.943  5.050    5.023    5.162    0.338    0.113   10.8
=========  =====  =====  =======  =======  =======  =======  ======  ========

The voltages are in V. The ``startup_stuck`` command starts from the state at
its run's VDD, set by ``.ic`` without ``uic``, and reads t90 over 50 us as the
startup deck does, from the running state solved beside it. The ``.ic`` names
only pins and probe nets, which survive extraction. The state's enable is at VSS,
so the start-up first has to lift it through its leak stack.

The ``dcsweep`` command solves the running state at each of those eleven
supplies, sweeps VDD from 0 to 5.5 V and back down in 0.25 V steps, and runs a
200 us transient from the stored state at each supply. ``min_ratio`` is the
least sink of each channel, at each supply of 3.0 V and above, over the two
sweeps and the transients' ends, divided by its running state at that supply.
The command also prints the least ratio of each kind, ``up_ratio``,
``down_ratio`` and ``stuck_ratio``. An operating point from a ``.nodeset`` of
the stuck state would not do, since ngspice converged to the running state from
there even on a block with no start-up (design review C1).

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The signoff run named under "Sign-off on the schematic" gave these worst
figures. Each row runs at the five corners and at -40, 27 and 125 C, the
start-up rows at 3.0 and 5.5 V as well.

================  ==========  ======  ==============================
Row               Worst       Limit   Where
================  ==========  ======  ==============================
startup_fast      9.91 us     20 us   ss, 125 C, 3.0 V
startup_slow      0 us        20 us   every point
startup_stuck     3.10 us     20 us   sf, 27 C, 3.0 V
no_zero_state     0.9994      0.9     ss, 125 C
================  ==========  ======  ==============================

On the 1 ms ramp every channel was above 90 % of its running state before the
ramp ended. On the 1 us ramp the sinks overshoot to as much as 5.7 times their
running state (ss, -40 C, 3.0 V) while the core comes up, and from 20 us after
the ramp every run stays within 0.02 % of its running state, so the loop of M3
and M4 settles without ringing. These two figures come from the run folders of
the same signoff run.

We also ran the startup deck once at ss, -40 C and 3.0 V with ngspice's
trapezoidal method in place of gear. From 12 us on, the sinks alternated between
95.1 and 104.9 % of their running state from step to step, and t90 read
8.14 us (8.15 us without the post script's average) against 8.23 us with gear.
The review saw the alternation reach 15 % with the step held at 100 ns (design
review C3). With our breakpoints every 0.5 us it stayed above 90 %.

Blocks that must fail
~~~~~~~~~~~~~~~~~~~~~

``tests/cases/bias_blocks`` holds copies of the block's schematic with one
change each, and ``tests/test_bias_startup.py`` runs the benches on them at
the points below. The copies are of the schematic of commit 4fb6ecc, whose
sizing this page describes.

================  ===========================================  ================  ============================
Block             Change                                       Point             Printed
================  ===========================================  ================  ============================
no_startup        last leak device's drain off ``startup_en``  tt, 27 C, 3.0 V   50 on both ramps and from
                                                                                 the stuck state,
                                                                                 ``min_ratio`` 1.9e-6
gate_sensing      the sense and both cascode pull-downs        fs, -40 C, 3.0 V  50 on both ramps and from
                  replaced by a PMOS copy of the mirror on                       the stuck state,
                  ``core_pg`` that stops the injector once                       ``min_ratio`` 1.8e-6
                  the gate has fallen (design review R3)
slice_cascode     ``slice1_pn`` the cascode of a new PMOS on   tt, 27 C, 3.0 V   nothing: channel 1 has no
                  VBP1 (design review B2)                                        running state, 1.2e-11 A
slice1_vbp_copy   ``slice1_pn`` a copy of ``slice1_pd`` on     tt, 27 C, 3.0 V   50 from the stuck state and
                  VBP1 (design review B2)                                        ``min_ratio`` 7.5e-5 in
                                                                                 channel 1, channels 2 and 3
                                                                                 start in 3.93 us
slice3_vbp_copy   the same in slice 3                          tt, 27 C, 3.0 V   the same in channel 3
injector_open     ``startup_inject``'s gate on a net of its    tt, 27 C, 3.0 V   50 on both ramps
                  own                                          tt, 27 C, 5.5 V   8.71 us and 0
================  ===========================================  ================  ============================

``min_ratio`` is read at 27 C or -40 C over the supplies of 3.0 to 5.5 V. In
every case that sticks, the DC sweeps still read 0.9998 or more, and only the
transients from the stored state find the block stuck, which is design review
C1's failing case. The block with the injector's gate open still starts at 5.5 V,
where the cascode pull-downs alone start the core (design review C4), so its
test runs at 3.0 V. ``schematic.check`` refuses ``slice_cascode`` but passes
``slice1_vbp_copy``, whose feeding device has its source on VDD, and that
miss is listed. The same test file runs the block itself at tt, 27 C and
3.0 V, where it passes every start-up row.

Planted faults
--------------

Each fault of the specification's table, and one of our own, is a patch in
``tests/faults`` that signoff's faults check applies to a copy of the project,
with the build that remakes what the patch touches and the row or command that
must then fail. Each patch says in its first lines that it is a deliberate
test bug. These are the figures of ``signoff run signoff/bias.toml --only
faults`` on the files of commit 9e86107, which took 1,021 s on eight cores.

======================  ===================================  =================  ======================================
Fault                   Patch                                Caught by          Printed
======================  ===================================  =================  ======================================
startup_gate_open_fast  the start-up bank draws the          spec startup_fast  50 us at tt, -40 C, 3.0 V, 17 of 80
                        injector's gate on a net of its own                     values over 20 us
startup_gate_open_slow  the same patch                       spec startup_slow  50 us at tt, -40 C, 3.0 V, 5 of 30
                                                                                values over 20 us
distribution_missized   a copy of a tenth of an output's     spec mismatch      4.298e-3 against 2.25e-4 (6.6 %
                        width on VBN3, in the schematic and                     as sigma/mean)
                        as a cell of its own in the layout
block_swapped_units     the core NMOS group's M1 unit        make check         placement REJECTED levrik_bias, the
                        swapped with the M2 unit beside it                      multiplier's centroids 12.87 um apart
block_ring_dropped      slice 2's resistor array placed      make check         ring slice2_resistor: missing, no
                        without the tap of its ring                             closed ptap loop holds its devices
ring_strap_cut          the landing of slice 2's NMOS legs'  make check         ring slice2_nmos: on net (none), not
                        ring on the VSS route left out                          VSS, at 256 of 256 contacts
======================  ===================================  =================  ======================================

The injector's gate left open does not stop the block at every point. With
nothing but the cascode pull-downs the extracted block still starts at 27 C and
3.0 V (29.56 us on the 1 us ramp and 0 on the 1 ms ramp), where the schematic
copy of the same fault read 50 on both. Both rows fail at -40 C and 3.0 V, so
both faults are caught, but the test that runs the faulty layout at 27 C
(``tests/test_bias_layout.py``) fails and is listed on the pending list, and its
twin at -40 C passes. The ring strap fault is design review G2's case. LVS
still matches there, since Magic joins the ring's tap to the substrate, and
only the ring check, which follows metal and vias alone, sees that the ring
reaches no VSS pin.

The clean-clone CI run of commit 9e86107, on two cores with an empty home
folder, ran all six faults in 400 s and ended SIGNOFF PASS for both
configurations in 21 min 15 s, within the plan's 60 minutes, so no bench's work
was shortened. Of that time the bias spec check took 455 s, the bias faults
400 s, pytest 167 s, the library's faults 104 s and its DRC, LVS, extraction and
resistor bench 66 s together, and the bias block's DRC, LVS and extraction 12 s.
The rest went to set-up, the build and ``make check``.

The swapped units keep the group's count of isolating fingers, so the group
keeps its size and place and the block still builds. The mis-sized output is a
cell of its own that the patch places in the free space of the bottom row, since
the mirror generator draws every unit of a pattern at one width.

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

Each is met on the schematic and stands in the pending list until the block's
layout exists.
The chosen core has no res_xhigh_po body, so ``tempco_card`` will find none to
scale and print the tempco row's figure.
