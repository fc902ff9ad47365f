Matched groups
==============

A group is a set of matched 5 V transistors drawn as units from one pattern
string and closed in its own guard ring. The ``mirror`` and ``pair`` generators
draw them. This note explains how a group is put together, so that we can read
a drawn group and see why it looks the way it does. The plan behind it is in the
architecture plan (Groups and the placement checker).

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
get a p-tap ring, as resistor arrays will. PMOS groups get an n-tap ring inside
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
under 1 um a side.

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
B            bulk, the guard ring
===========  ==========================================================

Library cells
-------------

The device library that sign-off judges holds these groups. W is the width of
one finger, every unit has two fingers and every row two dummies at each end.

============================  =======================  ======  ======  =========  =====================
Cell                          Device                   W (um)  L (um)  Pattern    Ports
============================  =======================  ======  ======  =========  =====================
nfet_mirror_abba              nfet_g5v0d10v5           2       2       ABBA       DA DB G S B
pfet_cascode_mirror_abcddcba  pfet_g5v0d10v5, cascode  2       4       ABCDDCBA   DA DB DC DD G GC S B
nfet_mirror_bab               nfet_g5v0d10v5           2       2       BAB        DA DB G S B
nfet_pair_abba_baab           nfet_g5v0d10v5           2       1       ABBA/BAAB  DA DB GA GB S B
pfet_pair_ababbaba            pfet_g5v0d10v5           2       1       ABABBABA   DA DB GA GB S B
============================  =======================  ======  ======  =========  =====================

It also holds two rings alone, ``ring_ptap`` and ``ring_ntap``, each around an
empty hole of 4 by 3 um with the one port B.
