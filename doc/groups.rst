Matched groups
==============

A group is a set of matched devices drawn as units from one pattern string and
closed in its own guard ring. The ``mirror`` and ``pair`` generators draw groups
of 5 V transistors, and ``resistor_array`` draws groups of res_xhigh_po units.
Devices that match nothing are drawn several to a ring by ``bank``, described
near the end with the series stack it uses.
This note explains how a group is put together, so that we can read a drawn
group and see why it looks the way it does, and how the placement, ring and
route checks judge it from its GDS. The plan behind it is in the architecture
plan (Groups and the placement checker, and Router).

Units and rows
--------------

A unit is an even number of fingers, two by default, each ``w`` wide and ``l``
long. Its drain columns lie inside and it has a source column at each outer
edge. Every unit therefore has as many fingers pointing left as right, so the
source and drain asymmetry of the implant cancels, and two neighbouring units
share the source column between them.

The units of one pattern row stand on one continuous diffusion. The row ends in
dummy fingers on the same diffusion, two at each end by default, so that every
active finger has the same poly neighbours and the same distance to the edge of
the diffusion. The dummies' gates run on li to the ring, which is the bulk net
B. Their diffusion is on the source net of the unit next to them, so they are in
the netlist as ``XDUMMY`` instances with their real terminals, and LVS matches
them like any other device.

Patterns
--------

A pattern has one capital letter a unit, and ``/`` splits it into rows, which
must all be the same length. Devices are lettered from A without a gap, and
device A's drain port is DA. The first row written is the bottom row of the
layout, and each row above is drawn mirrored about the line between the two
rows.

==============  ================================================
Pattern         Use
==============  ================================================
ABBA            two devices, common centroid along the row
ABBA/BAAB       two devices, common centroid in both directions
ABABBABA        two devices, interdigitated and symmetric
BAB             a mirror of ratio 1:2
ABCDDCBA        a reference and three outputs
==============  ================================================

A pattern also gives each device's centroid in unit pitches. We use that figure
only in tests and documents. The drawing never reads it, and the placement
checker will take its centroids from the GDS.

Wiring of gates, bulk and inner nets
------------------------------------

Each unit's fingers share a poly gate bar on the source side of the row. The
gate rises on met1 from the bar at the unit's drain columns, clear of the
source risers, to a met2 track of its net on that side of the row. Where a net
has tracks in several bands between rows, met1 columns past the ends of the
rows join them. The gate ports are labelled on met2 at the group's axis of
symmetry, on the lowest track of each net, and B is labelled on a met2 pad over
the bottom side of the ring. A cascode's inner nets (MID_A and so on) run on
tracks of their own in the band between the mirror row and the cascode row.
The sources and drains are the router's, described below.

Cascoded mirrors
----------------

With ``cascode=True`` each mirror row gets a cascode row of the same pattern,
with its own gate net GC. Each cascode's source is an internal net, MID_A for
device A, which it shares with its mirror device's drain on the tracks between
the two rows. The cascode's drain is the port DA. In a one-row pattern the
cascode row lies above the mirror row. In a two-row pattern the upper pair of
rows is mirrored like any row above, so the two cascode rows meet in the middle.

In the cascode row, neighbouring units of different devices have different
source nets and cannot share a column. We keep the diffusion whole and put an
isolating finger between them, with its gate on B so that it stays off. The
mirror row gets the same finger, so that the columns of both rows line up when
they have one size. In a
pattern of several rows, every row gets an isolating finger wherever any row
needs one, for the same reason, so ``AAB/ABB`` has two in each of its four rows.
Isolating fingers are ``XDUMMY`` instances in the netlist like the end dummies.
An isolating finger's gate rises to a B track on the source side of its row, and
that track runs out to the ring and is tied to it at both ends. The gate riser
has to fit between the two source risers on either side of it, which stand one
column pitch apart, and that takes a gate length of at least 0.51 um. A
cascoded mirror therefore refuses ``l`` under 0.51 um.

The cascode rows take their own finger width, length and count, ``cascode_w``,
``cascode_l`` and ``cascode_fingers``, which default to the mirror's. The bias
block needs them, since its cascodes are 4 um long over mirrors of 16 or 20 um.
The cascode row keeps the mirror row's pattern and end dummies, and its dummies
take the cascode's size. When the two rows differ in size their columns cannot
line up anyway, so the mirror row takes isolating fingers only between units of
different source nets, and its units share source columns otherwise. That
saves a finger of the mirror's length at every change of device, six in the
bias block's distribution group. The cascode row always has its isolating
fingers, so ``cascode_l`` has the same 0.51 um floor as ``l``. The generator
also refuses a ``cascode_w`` under 0.42 um or off the 5 nm grid, a
``cascode_l`` over 20 um and an odd ``cascode_fingers``, and it refuses any of
the three without ``cascode=True``.

Rows of different sizes have different lengths. We centre every row on the axis
of the longest, with its left end on the grid, so that each row's centre lies
on the axis or half a grid step right of it, and each matched set keeps its
centroids on the axis. The tracks span the longest row. When the two rows
beside a band stand at different column pitches, a mirror drain riser from
below and a cascode source riser from above can come close in x. Each inner
net then gets one track for the risers from below and another for the risers
from above, and a join column past the row ends ties the two, as it ties the
tracks of a net in several bands. No riser then passes a slot that a riser from
the other side ends on.

A group has no tap but its ring, and Magic holds every diffusion within 15 um
of a tap (LU.2 and LU.3). The inner rows of a two-row pattern can lie further
than that. ``AB/BA`` at W 4 and L 16 um with 5/4 um cascodes of four fingers
failed both rules in a sign-off run that we made while writing this change, in
NMOS and in PMOS, so such a group waits for taps between its rows.

Router
------

The router, ``levrik/route.py``, connects the source S and the drain of every
device to its terminal. Every column that feeds a matched finger gets its own
branch, and the paths from a terminal label to all its columns have the same
number of squares on each layer and the same number of cuts of each kind. We
count squares along the middle of each piece, from cut centre to cut centre,
which is how Magic's resistance extraction joins a wire to a contact.

A column rises on a met1 riser to a via row of its net. From each via a met2
branch climbs to the net's trunk, which runs along the row on met2. The
terminal sits near the group's axis, and a branch close to it would be short,
so it is padded. It climbs to a level of its own, runs outward along the level
and climbs on to the trunk, and the level is long enough to give it as many
squares as the longest branch. A level that would overlap an outer branch's
level lies above it, so no leg crosses a level, and branches whose levels do
not overlap share one. The drain nets of a band take the source columns
nearest the axis for their tails, in the order that needs the fewest levels.

Every path has one met1 riser and one tail on met1, and the sum of the two is
the same for every net of a band. A net whose trunk lies nearer the row has a
shorter riser and a longer tail. The tail runs from a via on the trunk,
outward over a source column, to the label on met1. In the band between the two
rows of a two-row pattern, each drain net's two trunks are joined by one met1
line with the label at its middle. The source trunks of a two-row pattern lie
below and above the whole group, and a 0.14 um met1 line over a gate near the
axis joins them, with S labelled at its middle. Where the gate nearest the axis
lies within a met1 space of a column or an isolating finger's riser of another
row, as it can when the rows have different pitches, the line takes the clear
x nearest the axis.

Source columns need more care than drains (design review G4). An end column
feeds one finger, since its other neighbour is a dummy or an isolating finger,
while an inner column feeds two. The router therefore gives the riser of every
end column an li piece between two mcons, sized so that the end path has twice
the resistance of an inner one. Each finger then has the same source drop, the
path's resistance times the fingers its column feeds. The resistances are
Magic's, named once in the rules module: li 12.8, met1 and met2 0.125 ohm/sq,
185 ohm a licon on MV n-diffusion and 585 on MV p-diffusion, 9.3 ohm an mcon
and 4.5 ohm a via. Columns that feed only dummies join their neighbouring end
column on met1 at the far end of the strip, so no branch serves them.

Two choices keep the part that all source paths share small, since the path
count cannot see that the shared part carries the current of many fingers.
The source terminal lands on its trunk through six via cuts in a row, and the
source trunk is 1.28 um wide, four times a branch.

Mirrors with several source nets
--------------------------------

A mirror can put a device's source on a net of its own with ``sources``, for
example ``sources={"B": "SB"}``, and the other devices stay on S. This is the
bias core's NMOS group, where M2's sources sit on the top of R1 and M1's on
VSS. Every source net becomes a port, named S followed by capital letters,
digits or ``_``, and the floorplan file lists them all under ``sources``.

Units of different source nets cannot share a column. We break them apart with
the isolating finger of the cascoded mirrors, an off finger with its gate on B
between the two source columns, and keep the diffusion whole. That keeps every
unit's poly neighbours and diffusion edges as they are in a mirror of one
source, and costs one gate length a break. As in a cascoded mirror, every row
gets an isolating finger wherever any row needs one, and the group refuses
``l`` under 0.51 um. In ``BCBABDB/BDBABCB`` every unit is broken from the next,
so every source column is an end column and no column needs an li piece.

The router gives each source net its own via row, levels and trunk, stacked on
the source side of the row, and every source path has the same squares and
cuts as every other, whatever its net. The risers of the nets farther out pass
the trunks of the nets nearer the row, so each terminal's via pad keeps clear
of those risers, and the terminals keep clear of each other. In a one-row
pattern each net has a tail, and a net nearer the row has a shorter riser and
a longer tail, as the drains have. In a two-row pattern each net has a
crossing. The nets lie in one order below the group and in the reverse order
above it, so that every crossing spans as far. A net's riser is then shorter on
one side than on the other, and its label moves off the middle of its crossing
by as many squares of the 0.14 um crossing as the riser saves, so that both
halves of the path match. The source trunks of one side of a band all span the
union of their extents, because a path counts the trunk's width over its length
where it enters.

The route check judges every source net of the floorplan together, so S and SB
paths that feed as many fingers must match, and the mean source drops of a
matched set are compared across nets. The check still counts each path alone.
With every finger drawing 1 A, the extracted network of
nfet_mirror_bcbabdb_bdbabcb_sb gives B, whose 16 fingers share SB's crossing and
trunk, a mean source potential 15.8 % above the 12 fingers on S, in the library
sign-off run of the change that added it. In the bias core the two nets do not
carry equal currents a finger, and SB stands in series with R1.

Route report
------------

``make cells`` writes a route report for every mirror and pair cell,
``build/routes/CELL.csv``. A ``path`` row gives one column's path with the
devices its fingers belong to, the fingers it feeds, its squares on li, met1
and met2, its cuts and its resistance in ohm. A ``finger`` row gives a source
finger's drop per ampere of finger current. A ``terminal`` row gives each
device terminal's resistance to its units, the paths in parallel, and a
``mean_drop`` row each device's mean source drop, under its source net. This is the start of the
report of nfet_mirror_abba:

.. code-block:: text

   record,device,terminal,row,column_x_um,fingers,li_sq,met1_sq,met2_sq,licon,mcon,via,ohm
   path,G:DA,S,0,4.725,1,1.72,11.05,9.57,6,8,7,80.83
   path,G:DA+G:DB,S,0,9.305,2,0.00,12.70,9.57,6,6,7,40.42
   path,G:DA,DA,0,7.015,2,0.00,12.58,23.86,6,6,2,45.94
   finger,G:DA,S,0,4.725,1,,,,,,,80.83
   terminal,G:DA,S,,,,,,,,,,13.472
   mean_drop,G:DA,S,,,4,,,,,,,80.830

The end column's path (80.83 ohm) is twice the inner one's (40.42 ohm), so
both kinds of finger see 80.83 ohm of drop. Six licons in parallel carry most
of either path. ``tests/test_route_report.py`` checks the report against a
hand calculation of the drain path from the drawn shapes, and against Magic's
extraction of the same cell with resistance, which signoff leaves in
``build/signoff``. Magic puts each finger's terminal at its gate edge, so we
take off the diffusion between the contacts and the gate, 8.27 ohm a finger,
before comparing. In the extraction made for this change, Magic gave 50.26
ohm from DA to the two fingers of one drain column, against 45.94 in the
report plus 4.13 of diffusion. It gave 48.87 and 89.30 ohm to an inner and an
end source finger, against 40.42 and 80.83 plus 8.27.

Route check
-----------

``python -m levrik.check.routes GDS CELL FLOORPLAN`` reads the GDS and the
floorplan file alone. From each source terminal of the floorplan and each
matched device's drain label it walks the conductors, li, met1 and met2, and
their cut groups down to the diffusion columns. It counts the squares of each
path along horizontal slabs of every piece and prints a row for each path. It
then compares the paths whose columns feed as many matched fingers in the same
role. It rejects a group whose paths differ by more than one square on any
layer or at all in their cuts of any kind, and a matched set whose mean source
drops differ by more than 1 %. It prints the worst difference of each class and
set with the two paths or devices that give it. A missing or garbled file, a
terminal without a label or without a column, a loop that leaves a path
ambiguous and a matched finger whose source is not reached while its device's
other fingers are, are errors. ``make check`` runs it on every mirror and pair
cell. The cases in ``tests/cases/routes`` draw small rows with their own
wiring, among them a branch of the same length but narrower, a via fewer, a
met1 run longer by just over one square in both orders, and end columns given
an inner column's branch.

The check, like the report, counts each path on its own. With every finger
drawing current, a trunk carries the current of all branches beyond each point
of it. ``tests/test_route_report.py`` solves Magic's extracted source network
with 1 A in every finger and compares the devices' mean source potentials. The
four smaller groups stay within 0.87 %. The cascoded mirror, whose trunk runs
56 um each way from its axis, spreads 3.6 %, and that case stays on the
pending list. The cascoded mirror with its 16 um mirror row,
pfet_cascode_mirror_abcddcba_l16_l4, is 426 um long and spreads 16.1 % in the
library sign-off run of the change that added it.

Area
----

Padding and the stacks of each band make the groups taller. Their width is
unchanged. The areas are signoff's, from the sign-off run at the end of step 2
and from the one of this change.

============================  ==================  ==================
Cell                          First wiring (um2)  Router (um2)
============================  ==================  ==================
nfet_mirror_abba              176.86              321.35
pfet_cascode_mirror_abcddcba  1502.04             2410.40
nfet_mirror_bab               149.59              271.80
nfet_pair_abba_baab           220.92              375.49
pfet_pair_ababbaba            189.82              374.82
============================  ==================  ==================

Guard rings
-----------

Every group sits in a closed ring of tap diffusion 0.41 um wide. NMOS groups
and resistor arrays get a p-tap ring. PMOS groups get an n-tap ring inside
an n-well that reaches 0.33 um past the ring. HVI covers the whole group with
its ring. Li and met1 run around the whole loop, and licon and mcon sit along
every side and at the corners. We place the contacts at the tightest mcon pitch,
0.36 um, starting from the middle of each side, so that only the gap next to a
corner grows. That gap never exceeds ``RING_CONTACT_PITCH`` in the rules
module, 0.55 um. The ring's hole is the smallest that keeps every layer of the
group its rule's distance from the ring.

A group draws its rows itself and places no device cells, so there are no tap
strips inside it. The ring takes their place as the group's only bulk contact.
The ``guard_ring`` generator draws a ring alone around an empty hole, labelled
with its net on met1.

Resistor arrays
---------------

``resistor_array`` draws one row of poly resistor units of one kind, model
width and body length from a one-row pattern. The kind is res_xhigh_po
(2 kohm/sq, the default) or res_high_po (325 ohm/sq), and the units are drawn
by the same step as the primitives of both kinds. The bodies stand upright side
by side at a pitch of the width plus 0.21 um, the poly spacing that Magic holds
between precision resistors, so 0.90 um for 0.69 um units. One dummy unit
stands at each end of the row, and met1 ties both of its heads to the ring. One
NPC marker and one implant marker cover the whole row, URPM for res_xhigh_po
and RPM for res_high_po, and p-implant fills the ring's hole.

The two kinds differ only in that marker. The kit's KLayout deck holds RPM to
the rpm rules (1.27 um wide, 0.2 um past the body, PSDM 0.11 um and NPC
0.095 um past the body), and Magic's tech file reads RPM and URPM with the same
enclosures, so one set of values in ``levrik/tech.py`` serves both. The
placement and ring checks find the units by poly under the resistor marker
(66/13), which both kinds draw, so they read res_high_po units as they read
res_xhigh_po ones.

The units of one resistor are joined in series in pattern order, head to head.
The chain starts at the bottom head of its first unit, which is port PA for
resistor A, turns at every unit, and ends at port MA on the free head of its
last unit. A strap rises from each head on a met1 leg and runs across on met1
above or below the row. Straps of different resistors nest, the inner one
nearest the heads. Where two straps would cross, as in ``ABAB`` or ``BABA``,
both run across on met2, with a via at each leg. Resistors with the same number
of units then get the same number of straps, vias and head contacts, since we
raise the longest met1 straps of any resistor with fewer met2 runs until the
counts agree. ``ABBA`` and ``AAAAAAAA`` need met1 only.

The netlist has one kit instance a unit on its real nets, with the series nodes
named ``A_1``, ``A_2`` and so on, and the two dummies as instances with all
three terminals on B. The ports are labelled on met1, PA and MA on their heads
and B on the bottom of the ring. The plan asks for met1 straps, and the met2
runs of crossing patterns go beyond it. No library cell has such a pattern.

Banks of single devices
-----------------------

Some devices of the bias block sit in no matched group, among them the
cascode-bias diodes, the follower, the feed device at 0.7 of M1, the slice's
bias legs and the start-up's sense device, injector, pull-downs and leak.
``bank(device, members)`` draws such devices of one polarity side by side in
one guard ring, a p-tap ring for NMOS and an n-tap ring in its n-well for PMOS,
and joins their terminals on met2 tracks. A member is a table. A single device
names its fingers' width and length, its finger count and its three nets, and a
series stack names its gate count in place of fingers and its top, gate and
bottom nets.

.. code-block:: python

   {"name": "sense", "w": 8, "l": 4, "nf": 2, "drain": "EN", "gate": "NG", "source": "VSS"}
   {"name": "leak", "w": 0.42, "l": 20, "count": 24, "top": "VDD", "gate": "VSS", "bottom": "startup_en"}

A member may also name its ``device``, which must be the bank's, and a stack
may give its number of ``strips``.

Each member is drawn by its primitive with its tap strip left out and no
dummies, and placed whole. The members stand in a row under a band of met2
tracks, one track a net running the width of the bank, so every net that two
or more terminals share is one piece. A source leaves its device on the left
and a drain on the right, each on a met1 riser of its own that climbs beside
the device to its net's track, and a gate rises straight from its strap. Every
net is a port, labelled on its track at the middle of the bank, and B is the
ring, labelled on a met2 pad over its bottom side as in the groups. Every
device's body is B.

When two rows come out clearly smaller, at most 0.9 of one row's outline in our
estimate with the band and ring, the bank takes two. The upper row is mirrored
so that its gates face the band too, and members keep their order within a
row. Nets of both rows take the middle tracks of the band. Two risers from
different rows that stand less than 0.4 um apart must end on tracks with the
upper one higher, or be of one net on one x, so we try the orders of the
shared nets and then move the upper row right a riser column at a time until no
pair meets. NMOS members keep their diffusions 1.07 um apart, because Magic
draws HVNTM itself around each n-diffusion and bridges gaps under 0.7 um, which
left a piece under HVNTM's width between two offset devices in one of our
trial banks.

The subcircuit is written from the members' tables. A single device is one
instance a finger, ``Xsense_1`` and ``Xsense_2``, and a stack is one instance a
gate on its inner nets ``leak_1`` to ``leak_23``, with every body on B. The
ports are the nets in the order that the members first name them, then B.

Series stacks
^^^^^^^^^^^^^

``stack(device, w, l, count, strips=None, tap=True)`` draws ``count`` equal
gates in series for either polarity. Each strip is one diffusion with a gate a
device and uncontacted junctions 0.21 um long between the gates, the poly.2
spacing (``SERIES_GATE_SPACE``). The strips lie 0.3 um apart, and each column of
gates is one poly bar across all of them up to a strap above the top strip,
since every gate of a stack is on one net. The first strip runs from TOP at its
left end, and the strips are joined at alternate ends by their contacted end
columns and a met1 link, so the last one ends on BOTTOM at the right for an
odd number of strips and at the left for an even one. When the gates do not
fill every strip, the first strip is the short one and its link turns along
its own row. By default the stack takes the fold of two or more gates a strip
whose outline with a 3 um margin is smallest. For the start-up's leak of 24
gates of 0.42 by 20 um that is 12 strips of two, 40.79 by 8.34 um of diffusion,
where one strip would be 485 um long. Drawn alone, a stack has its ports TOP,
GATE and BOTTOM on met1, a bulk strip below labelled B, and inner nets N1 to
N23.

Library banks
^^^^^^^^^^^^^

===================  ===================================================  ====  =================  ==========  ==========
Cell                 Members (W/L um, fingers or gates)                   Rows  Ring outline (um)  Ring (um2)  Gate (um2)
===================  ===================================================  ====  =================  ==========  ==========
nfet_bank_four       sense 8/4 nf 2, injector 2/4, two pull-downs 1/4     2     16.42 x 15.50      254.5       80.0
pfet_bank_four       pd 5.59/8 nf 2, pdc 11.29/4 nf 2, pb and pn 3.06/16  2     35.94 x 20.44      734.6       277.7
===================  ===================================================  ====  =================  ==========  ==========

The outline is that of the ring's tap. In one row the two banks of four would
take 361.2 and 1003.0 um2. These cells exercise the generator at sizes near the
bias block's, and the block's own banks are the library's ``bias_*`` cells,
among them ``bias_startup_leak``, the leak of 24 gates as a bank of one stack.
The ports and nets are these.

===================  ======================  =======================================================================
Cell                 Ports                   Member nets, drain/gate/source or top/gate/bottom
===================  ======================  =======================================================================
nfet_bank_four       EN NG VSS PG PC DC B    sense EN/NG/VSS, injector PG/EN/VSS, pull-downs PC/EN/VSS and DC/EN/VSS
pfet_bank_four       P1 VBP VDD VBPC VBNC B  pd P1/VBP/VDD, pdc VBP/VBPC/P1, pb VBPC/VBPC/VDD, pn VBNC/VBPC/VDD
===================  ======================  =======================================================================

The library also holds two stacks drawn alone, ``nfet_stack_w1_l2_n5`` (five
gates of 1 by 2 um in two strips, so the first strip holds two) and
``pfet_stack_w0p42_l1_n6`` (six gates in the default fold). The four cells
passed DRC and LVS in the library sign-off run that added them.

A bank refuses an empty member list, a member of the other polarity, a member
name used twice (SPICE ignores case, and so do we), a net named B, a net that
is also an inner node of a stack, and every refusal of its members' primitives.
A stack refuses a count under 2 and a fold that leaves its first strip empty,
and drawn alone it refuses a top strip more than 15 um from its bulk strip's
contacts. A bank whose diffusion lies more than 15 um from every side of its
ring's contacts is refused too, because Magic checks latch-up (LU.2 and LU.3)
from the tap contacts. Split such a bank into smaller ones.

Floorplan files
---------------

Every group cell of the library has a floorplan file, ``floorplan/CELL.toml``,
written by hand and apart from the drawing code. It names the group's source
terminals, its rings with their kind, net and the devices each must enclose,
and its matched sets. The checks read the file and the GDS and nothing of the
generators, so a drawing that loses a ring or swaps two units still has to meet
what the file says.

A device is named from the GDS. A transistor is ``GATE:DRAIN``, its gate
terminal and the terminal its drain reaches, directly or through the devices
above it, so the mirror device A of a cascoded mirror is ``G:DA`` and its
cascode is ``GC:DA``. The drain is the end that does not reach a source
terminal of the floorplan. A resistor is named by the terminals at its two ends
in sorted order, so resistor A of an array is ``MA-PA``. This is the floorplan
of the cascoded mirror:

.. code-block:: toml

   cell = "pfet_cascode_mirror_abcddcba"
   sources = ["S"]

   [[ring]]
   name = "guard"
   kind = "ntap"
   net = "B"
   devices = ["G:DA", "G:DB", "G:DC", "G:DD", "GC:DA", "GC:DB", "GC:DC", "GC:DD"]

   [[matched]]
   name = "mirror row"
   devices = ["G:DA", "G:DB", "G:DC", "G:DD"]

   [[matched]]
   name = "cascode row"
   devices = ["GC:DA", "GC:DB", "GC:DC", "GC:DD"]

The mirror row and the cascode row are two sets, because their centroids lie a
row pitch apart. A bank's file names its ring and every device in it, and no
matched set, so the placement check only lists its devices. The slice bank's
cascode pdc reaches no source terminal at either end, so it is named by both,
``VBPC:P1-VBP``, and the leak's 24 gates form one device, ``VSS:startup_en``.
The reader refuses a missing file, a file that is not TOML, an unknown key, a
ring kind other than ``ptap`` or ``ntap``, a matched set of fewer than two
devices, a device named twice in one list and a file with no ring, no matched
set and no placed group. A block's floorplan file also places its groups and
names its nets, which the design note "Block assembly" describes.

Placement check
---------------

``python -m levrik.check.placement GDS CELL FLOORPLAN`` extracts the
transistors and resistor units of the cell with klayout.db. Taps join their
well or the substrate as in Magic, and devices of placed cells count too, but
only the top cell's own labels name nets. Nets are followed from li up to met4,
so that a block's routes and the labels on them name the devices of its
groups, and the ring check follows the same metals. Fingers on the same gate and the same
pair of end nets are one device, whether those nets are labelled or not. Two
devices on one gate net that meet alone at an unlabelled node are one stack,
and resistor units in series inside the group are one resistor between the
nets that leave it. Dummies are left out: a transistor whose gate is on its own
bulk, which takes in the end dummies and isolating fingers, and a resistor unit
with both ends on the bulk.

The check takes the area-weighted centroid of each device's gates or bodies
and prints it with the device's gate or body count and area. For each matched
set it prints the worst offset and the pair of devices that gives it, and it
rejects the group when two devices of a set lie more than one grid step, 5 nm,
apart in x or in y. It exits with 0 for a pass, 1 for a rejection and 2 for an
error. These are errors and never a pass: a missing GDS, a file that is not GDS,
a missing cell, a cell with no device, a device of the floorplan that no unit
forms, two devices of one name, a terminal label that reaches no device and a
label that lies on no metal.

Ring check
----------

``python -m levrik.check.rings GDS CELL FLOORPLAN`` finds the closed tap loops
of the cell, p-tap outside the n-well and n-tap inside it. Each ring of the
floorplan takes the innermost closed loop of its kind whose hole holds all its
devices. When two rings would take one loop, the ring whose devices spread
widest gets it and the other is missing. A ring dropped inside an outer ring of
the same kind and net is therefore reported missing, and so is an outer ring
dropped around an inner one (design review G1). A ring whose devices sit in a
tap shape with a gap is reported open.

For every ring it then finds the licons on the loop's tap that have li, mcon
and met1 over them, and measures the gaps between them along the middle of the
loop, corners included. A gap over ``RING_CONTACT_PITCH``, 0.55 um, on any side
makes the ring untapped. The met1 over every contact must reach the ring's net
label through li, mcon, met1, via and met2 alone, never through tap, licon or
well. Otherwise the ring is on the wrong net, and so it is when its label lies
on two pieces of metal that meet only through tap or well (design review G2).
The check prints one line a ring with its loop, contacts a side, largest gap
and net, names each ring that is missing, open, untapped or on the wrong net,
and ends with ``rings PASS`` or ``rings FAIL``. Its exit codes are those of the
placement check.

``make check`` runs both checks on every cell that has a floorplan file, and
``.ci/run`` runs it after drawing the cells. It runs the route check only on the
cells whose names begin with nfet\_ or pfet\_, the mirrors and pairs, so not on
the banks. The route check stops on a file with no matched set.

Refusals
--------

The generators refuse a request and name the limit it breaks. A group is
refused for an odd number of fingers or fewer than two, dummies outside 0 to 4
at each end, a device other than nfet_g5v0d10v5 or pfet_g5v0d10v5, a pattern
of more than two rows, whose source trunks the router could not join, or a
pair pattern with other than two devices. A pattern is refused when it is empty or
not a string, holds anything but capital letters and ``/``, has an empty row or
rows of unequal length, or skips a letter. Every refusal of the device
generators holds in a group too, among them sizes off the 5 nm grid, ``w``
under 0.42 um, ``l`` under 0.5 um and ``l`` over 20 um, where the model bins
end. A ring is refused for a kind other than ``p`` or ``n`` and for a hole
under 1 um a side. A resistor array is refused for a pattern of more than one
row, for a kind other than res_xhigh_po and res_high_po, and for every refusal
of the resistor primitives, a width with no model or a body under 0.51 um. A mirror is refused for cascode
sizes without ``cascode=True``, and for a ``sources`` map that is not a map,
names a device that the pattern lacks or names a net other than S followed by
capital letters, digits or ``_``.

Ports
-----

===========  ==========================================================
Port         Net
===========  ==========================================================
DA, DB, ...  drain of each device, the cascode's drain when cascoded
G            common gate of a mirror
GC           common gate of the cascode row
GA, GB       gate of each device of a pair
S            common source
SB, ...      source of a device given a net of its own with ``sources``
PA, MA, ...  first and last end of each resistor of an array
B            bulk, the guard ring
===========  ==========================================================

Library cells
-------------

The device library that sign-off judges holds these groups. For a transistor
group W is the width of one finger, every unit has two fingers and every row
two dummies at each end. The cascode row of pfet_cascode_mirror_abcddcba_l16_l4
is the exception, with four fingers a unit, and its W and L are given after the
mirror row's. For a resistor array W and L are the width and body
length of one unit, and the row has one dummy unit at each end.

===================================  =======================  ======  ======  ===============  ====================
Cell                                 Device                   W (um)  L (um)  Pattern          Ports
===================================  =======================  ======  ======  ===============  ====================
nfet_mirror_abba                     nfet_g5v0d10v5           2       2       ABBA             DA DB G S B
pfet_cascode_mirror_abcddcba         pfet_g5v0d10v5, cascode  2       4       ABCDDCBA         DA DB DC DD G GC S B
pfet_cascode_mirror_abcddcba_l16_l4  pfet_g5v0d10v5, cascode  4, 5    16, 4   ABCDDCBA         DA DB DC DD G GC S B
nfet_mirror_bab                      nfet_g5v0d10v5           2       2       BAB              DA DB G S B
nfet_mirror_bcbabdb_bdbabcb_sb       nfet_g5v0d10v5           1       4       BCBABDB/BDBABCB  DA DB DC DD G S SB B
nfet_pair_abba_baab                  nfet_g5v0d10v5           2       1       ABBA/BAAB        DA DB GA GB S B
pfet_pair_ababbaba                   pfet_g5v0d10v5           2       1       ABABBABA         DA DB GA GB S B
res_array_aaaaaaaa                   res_xhigh_po             0.69    10      AAAAAAAA         PA MA B
res_array_abba                       res_xhigh_po             0.69    10      ABBA             PA MA PB MB B
res_high_po_array_abba               res_high_po              0.69    20      ABBA             PA MA PB MB B
===================================  =======================  ======  ======  ===============  ====================

The res_high_po array has the unit of the bias core's R1 and R2, 0.69 by
20 um. nfet_mirror_bcbabdb_bdbabcb_sb has B on SB, the shape of the bias core's
NMOS group: M2 with eight units, M1 and its two copies with two each.

The standalone rings that ``guard_ring`` draws are not in the signed-off
library. A ring alone holds no device, and signoff's LVS refuses a cell whose
schematic has none, so such a cell could never pass. Every ring of the library
is drawn inside a group or array cell instead. There it passes DRC and LVS as
part of the cell, and the ring check reads it. ``tests/test_guard_ring.py``
still draws rings alone and checks their loop, contacts and net.
