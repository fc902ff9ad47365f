Matched groups
==============

A group is a set of matched devices drawn as units from one pattern string and
closed in its own guard ring. The ``mirror`` and ``pair`` generators draw groups
of 5 V transistors, and ``resistor_array`` draws groups of res_xhigh_po units.
This note explains how a group is put together, so that we can read a drawn
group and see why it looks the way it does, and how the placement and ring
checks judge it from its GDS. The plan behind it is in the architecture plan
(Groups and the placement checker).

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

First wiring
------------

Each unit's fingers share a poly gate bar on the source side of the row. The
gate rises on met1 from the bar at the unit's drain columns, clear of the
source risers. Every source and drain column rises on met1 to its net's track on
that side of the row, one met2 track a net for each side of a row. The source S
is the exception, a met1 bus that lies outermost, beyond the gate tracks. Where
a net has tracks in several bands between rows, met1 columns past the ends of
the rows join them. The ports are labelled on met2 at the group's axis of symmetry, on
the lowest track of each net, and S gets a met2 pad there over its bus. B is
labelled on a met2 pad over the bottom side of the ring.

This wiring only has to be correct. It does not give the units equal paths to
their ports, and the matched router of step 3 replaces it.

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
mirror row gets the same finger, so that the columns of both rows line up. In a
pattern of several rows, every row gets an isolating finger wherever any row
needs one, for the same reason, so ``AAB/ABB`` has two in each of its four rows.
Isolating fingers are ``XDUMMY`` instances in the netlist like the end dummies.
An isolating finger's gate rises to a B track on the source side of its row, and
that track runs out to the ring and is tied to it at both ends. The gate riser
has to fit between the two source risers on either side of it, which stand one
column pitch apart, and that takes a gate length of at least 0.51 um. A
cascoded mirror therefore refuses ``l`` under 0.51 um.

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

``resistor_array`` draws one row of res_xhigh_po units of one model width and
body length from a one-row pattern. The bodies stand upright side by side at a
pitch of the width plus 0.21 um, the poly spacing that Magic holds between
precision resistors, so 0.90 um for 0.69 um units. One dummy unit stands at
each end of the row, and met1 ties both of its heads to the ring. One NPC and
one URPM marker cover the whole row, and p-implant fills the ring's hole.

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
row pitch apart. The reader refuses a missing file, a file that is not TOML,
an unknown key, a ring kind other than ``ptap`` or ``ntap``, a matched set of
fewer than two devices, a device named twice in one list and a file with no
ring and no matched set.

Placement check
---------------

``python -m levrik.check.placement GDS CELL FLOORPLAN`` extracts the
transistors and resistor units of the cell with klayout.db. Taps join their
well or the substrate as in Magic, and devices of placed cells count too, but
only the top cell's own labels name nets. Fingers on the same gate and the same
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
``.ci/run`` runs it after drawing the cells.

Refusals
--------

The generators refuse a request and name the limit it breaks. A group is
refused for an odd number of fingers or fewer than two, dummies outside 0 to 4
at each end, a device other than nfet_g5v0d10v5 or pfet_g5v0d10v5, or a pair
pattern with other than two devices. A pattern is refused when it is empty or
not a string, holds anything but capital letters and ``/``, has an empty row or
rows of unequal length, or skips a letter. Every refusal of the device
generators holds in a group too, among them sizes off the 5 nm grid, ``w``
under 0.42 um, ``l`` under 0.5 um and ``l`` over 20 um, where the model bins
end. A ring is refused for a kind other than ``p`` or ``n`` and for a hole
under 1 um a side. A resistor array is refused for a pattern of more than one
row and for every refusal of the res_xhigh_po generator, a width with no model
or a body under 0.51 um.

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
PA, MA, ...  first and last end of each resistor of an array
B            bulk, the guard ring
===========  ==========================================================

Library cells
-------------

The device library that sign-off judges holds these groups. For a transistor
group W is the width of one finger, every unit has two fingers and every row
two dummies at each end. For a resistor array W and L are the width and body
length of one unit, and the row has one dummy unit at each end.

============================  =======================  ======  ======  =========  =====================
Cell                          Device                   W (um)  L (um)  Pattern    Ports
============================  =======================  ======  ======  =========  =====================
nfet_mirror_abba              nfet_g5v0d10v5           2       2       ABBA       DA DB G S B
pfet_cascode_mirror_abcddcba  pfet_g5v0d10v5, cascode  2       4       ABCDDCBA   DA DB DC DD G GC S B
nfet_mirror_bab               nfet_g5v0d10v5           2       2       BAB        DA DB G S B
nfet_pair_abba_baab           nfet_g5v0d10v5           2       1       ABBA/BAAB  DA DB GA GB S B
pfet_pair_ababbaba            pfet_g5v0d10v5           2       1       ABABBABA   DA DB GA GB S B
res_array_aaaaaaaa            res_xhigh_po             0.69    10      AAAAAAAA   PA MA B
res_array_abba                res_xhigh_po             0.69    10      ABBA       PA MA PB MB B
============================  =======================  ======  ======  =========  =====================

It also holds two rings alone, ``ring_ptap`` and ``ring_ntap``, each around an
empty hole of 4 by 3 um with the one port B.
