# Levrik

Levrik is a Python library that draws matched layout for the SKY130 5 V devices
(nfet_g5v0d10v5, pfet_g5v0d10v5 and the res_xhigh_po and res_high_po poly
resistors) with
klayout.db, and from those pieces the bias block of a multichannel detector
front end. Every layout is drawn by our own code, every schematic is plain SPICE,
and nothing of the kit's PCells or macros is copied.

Today the library has the four device generators, the generators of matched
groups (mirrors, differential pairs, unit-resistor arrays and their guard
rings), the matched router of the mirrors and pairs, and the placement, ring
and route checks that judge a drawn group from its GDS. The bias block follows
the order of work in the architecture plan. Its schematic holds every row that
has a bench, and its groups are drawn at their sizes and signed off as library
cells, and `python -m levrik.bias.layout` places and joins them into the
block's layout, on which signoff judges every row. `signoff/pending` lists
every part that is not built or not met yet.

## Set-up and use

On a fresh machine with the SKY130 kit in `$PDK_ROOT`, two commands do all the
set-up. The first runs the main job (build, tests and both sign-off runs) and the
second runs the tests alone.

```
bash .ci/run
bash .ci/test
```

Both install what they need, the Debian packages and a Python environment in
`build/venv`. While working, `make` draws every library cell into `build/gds`,
writes its netlist into `build/spice` and a route report for each mirror and
pair into `build/routes`, writes the bias block's schematic into
`build/spice/levrik_bias.spice`, and draws the block's layout into
`build/gds/levrik_bias.gds`. `make check` runs the placement, ring and route
checks on the group cells, and `make signoff` runs both sign-off
configurations. `make test` runs the tests, after signoff's extraction of the
library, since one test compares the route report with Magic's resistance
extraction.

## Device generators

| Generator | Parameters | Ports |
|---|---|---|
| `nfet_g5v0d10v5` | w per finger, l, nf, dummies per side (0 to 2), gate side, tap | D G S B |
| `pfet_g5v0d10v5` | w per finger, l, nf, dummies per side (0 to 2), gate side, tap | D G S B |
| `res_xhigh_po` | width (0.35, 0.69, 1.41, 2.85 or 5.73 um), body length, tap | P M B |
| `res_high_po` | width (0.35, 0.69, 1.41, 2.85 or 5.73 um), body length, tap | P M B |

Each returns the drawn cell and a SPICE subcircuit written from its parameters,
so that LVS compares two independent descriptions. Each cell draws its own bulk
tap strip labelled B on met1, and `tap=False` leaves it out. A request off the
5 nm grid, under a minimum, over the 20 um gate length where the model bins end,
with no fingers or with a resistor width that has no model is refused with a
message naming the limit. The two poly resistors are drawn by one step and
differ only in their implant marker, URPM for the 2 kohm/sq res_xhigh_po and
RPM for the 325 ohm/sq res_high_po, whose temperature coefficient ngspice
applies. The bias core's resistor is res_high_po.

```
from levrik.devices import res_high_po

drawn = res_high_po(w=0.69, l=20)
drawn.write_gds("res_high_po_w0p69_l20.gds")
drawn.write_spice("res_high_po_w0p69_l20.spice")
```

## Group generators

| Generator | Parameters | Ports |
|---|---|---|
| `mirror` | device, w per finger, l, pattern, fingers a unit (even, 2 by default), dummies at each row end (0 to 4, 2 by default), cascode | a drain a device (DA, DB, ...), G, GC when cascoded, S, B |
| `pair` | device, w per finger, l, pattern of two devices, fingers a unit, dummies at each row end | DA DB GA GB S B |
| `resistor_array` | unit width (a model width), unit body length, one-row pattern, kind (res_xhigh_po by default, or res_high_po) | PA MA for each resistor (PB MB, ...), B |
| `guard_ring` | kind (`p` or `n`), hole width and height, net (B by default) | the net |

A group is drawn as units from a pattern string such as `ABBA` or `ABBA/BAAB`,
one capital letter a unit and rows split by `/`, and sits in its own guard ring.
NMOS groups and resistor arrays get a p-tap ring and PMOS groups an n-tap ring
inside an n-well. A resistor array has one dummy unit at each end, and joins
the units of each resistor in series head to head in pattern order.
`mirror` and `pair` return the drawn cell and a netlist written from their
parameters, in which the dummy fingers stand as `XDUMMY` instances with their
real terminals. The router gives every source or drain column a path to its
terminal with as many squares on each layer and cuts of each kind as every
other column that feeds as many fingers, and gives the end source columns
twice an inner column's resistance. `guard_ring` draws a ring alone around an
empty hole, and its netlist is an empty subcircuit with the net as its one port.
Such a ring holds no device for LVS to compare, so the signed-off library has
its rings only inside the group cells.
The design note "Matched groups" explains units, patterns, wiring, the
router and its report, cascodes, resistor arrays and rings, and lists the
library's group cells with the area that routing costs.
Devices that match nothing, such as the start-up's, go several to a ring with
`bank`, whose members are single devices or series stacks drawn by `stack`.
The same note describes both.

```
from levrik.groups.mirror import mirror

drawn = mirror("nfet_g5v0d10v5", w=2, l=2, pattern="ABBA")
drawn.write_gds("nfet_mirror_abba.gds")
drawn.write_spice("nfet_mirror_abba.spice")
```

## Placement, ring and route checks

Each group cell has a floorplan file, `floorplan/CELL.toml`, written by hand
apart from the drawing code. It names the group's source terminals, its rings
with their nets and the devices each encloses, and its matched sets. Three
checks read the GDS and this file alone.

```
python -m levrik.check.placement build/gds/nfet_mirror_abba.gds nfet_mirror_abba floorplan/nfet_mirror_abba.toml
python -m levrik.check.rings build/gds/nfet_mirror_abba.gds nfet_mirror_abba floorplan/nfet_mirror_abba.toml
python -m levrik.check.routes build/gds/nfet_mirror_abba.gds nfet_mirror_abba floorplan/nfet_mirror_abba.toml
```

The placement check extracts the devices and rejects a group whose matched
devices have centroids more than one 5 nm grid step apart. The ring check
matches every ring of the file to a closed tap loop and rejects a ring that is
missing, open, short of contacts or not on its net. The route check traces
every source and drain path from its label and rejects a group whose paths
differ by more than one square on a layer or in their cuts, or whose matched
devices' mean source drops differ by more than 1 %. All three exit with 0 for
a pass, 1 for a rejection and 2 when they cannot run. The design note
"Matched groups" says what each reads and rejects.

## Block assembly

`levrik/assembly.py` builds a block from group cells. It places the groups of
the block's floorplan file by name, position and orientation, refuses groups
that overlap or break the spacing of wells, HVI and implants between them, and
joins the terminals of each net on met3 rows and met4 columns over the groups,
each terminal through a via stack. The command writes the block's GDS, its
netlist as placed groups and a route report with each net's lengths, cuts and
resistance. The design note "Block assembly" describes the floorplan entries,
the placement rules, the router and its report.

```
python -m levrik.assembly tests/cases/assembly/two_groups.toml --gds build/gds --spice build/spice --to build/assembly
```

## Bias block sizing

The block's sizing lives in `levrik/bias`. Two generators write committed data
from ngspice runs on the kit's models, and the hand analysis sizes every device
of the block from that data. `levrik/bias/sizing.py` holds the block's sizes and
its group table, which puts every device into a group cell with its pattern,
units and fingers, and refuses a sizing whose groups come to more than
34,000 um2. `levrik/bias/groups.py` draws those groups, and `make` builds them
as cells of the library, named `bias_*`, so that library sign-off checks each one.

| Command | What it writes or prints |
|---|---|
| `python -m levrik.bias.fit` | `levrik/bias/devices.toml`, the compact model's parameters of both 5 V devices at the five corners |
| `python -m levrik.bias.mismatch` | `levrik/bias/mismatch.toml`, the threshold mismatch coefficients from a two-device Monte Carlo |
| `python -m levrik.bias.hand` | every device of the block with the rule that set its size, the hand analysis' figures, and the block's groups with the area of each as our generators draw it |
| `python -m levrik.bias.schematic` | `build/spice/levrik_bias.spice`, the block's schematic from that sizing (`make` runs it) |
| `python -m levrik.bias.parts` | `doc/bias_parts.rst`, the design notes' device tables from the same sizing |
| `python -m levrik.bias.layout` | `build/gds/levrik_bias.gds`, the block's layout from its groups and `floorplan/levrik_bias.toml`, and its block route report in `build/routes` (`make` runs it) |
| `python -m levrik.bias.picture` | `doc/levrik_bias.png`, the design notes' picture of the block, from its GDS |
| `python -m levrik.bias.stuck` | `tests/cases/bias_stuck/states.toml`, the block's zero-current state at each VDD from 3.0 to 5.5 V, solved with the start-up's enable held at VSS |
| `make study` | the core study, each candidate core over the five corners, -40 to 125 C and 3.0 and 5.5 V |
| `python -m levrik.bias.loop` | the unity-gain frequency and phase margin of the core's loop of M3 and M4 on the block's netlist, with capacitance added at `core_y` and `core_r2`, at the corners, temperatures and supplies it is given |
| `make loop` | that loop at tt, ss and ff, -40, 27 and 125 C and 3.3 V, and at tt, 27 C, 3.0 and 5.5 V, with 0, 50 and 100 fF at each of the two nets |
| `make crossings` | the block's sink, replica, supply and tempco benches on its schematic at the transistor and resistor crossings of `signoff/crossings.toml`, and its start-up, stuck-state and zero-current benches at the resistor crossings |

The study takes about 7 minutes on two cores and the crossings about 10 minutes, and both run outside CI. One of its
points runs in the tests, where the hand analysis is compared with ngspice. The
design notes "Bias block design notes" and "Bias block core study" give the
circuit, the rule behind each size and the study's figures.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and
is not part of this repository. It judges what we build: DRC in the kit's
KLayout deck and Magic's full rules, LVS in netgen, extraction, and the rows of
the specification over corners. `signoff run signoff/library.toml` judges the
device library and `signoff run signoff/bias.toml` the bias block. The last line
of a run gives the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the pending list.

The library configuration extracts the five routed groups with wire
resistance, and the route report's tests read that extraction. It extracts the
resistor cells with wire resistance too, and the resistor bench holds each
drawn resistor within 1 % of its schematic value at the library's corners.
Magic puts the resistance of each head's contacts and li between the port and
the kit's device, whose model already has a head resistance of its own, so every
drawn resistor reads a little high. In the library run that added res_high_po
the excess was 0.0005 to 0.85 %. The largest is on the short, wide
`res_high_po_w1p41_l10`, where Magic puts 10.8 ohm at each end of a
2.6 kohm resistor.

Signoff checks the bias block's layout for DRC and for LVS against its
schematic, extracts it with capacitance, and judges every row on the extracted
netlist. Its extraction with wire resistance stays open on the pending list,
since Magic's network of the substrate makes one start-up run take ten
minutes. Its benches are in `benches/`: `sink`, `tempco`,
`replica`, `mc`, `psrr`, `noise` and `startup` are plain ngspice decks, and
`supply`, `hand`, `tempco_card`, `startup_stuck` and `dcsweep` are commands of
`python -m levrik.bias.benches`. The startup deck's post script,
`python -m levrik.bias.t90`, reads each channel's start-up time from its
transients. `startup_stuck` and `dcsweep` start the block from the stored
zero-current state of `tests/cases/bias_stuck`. The commands find the block's
devices by their terminal nets, since extraction renumbers them, and every
bench reads only the pins, the probe nets of `levrik/bias/schematic.py` and its
own sources. The main job prints each bench's time, which
`python -m levrik.run_times` reads from the times of its run folders' files.

The limits are the locked files `signoff/library.limits.toml` and
`signoff/bias.limits.toml`, which are never edited here.

The library configuration also plants two faults of our own in a copy of the
project, each a patch in `tests/faults`. `swapped_units` swaps two units of the
`ABBA/BAAB` pair in the pattern reader, so LVS still matches, and `make check`
must report the placement rejected. `ring_dropped` leaves the ring out of
`nfet_mirror_abba`, and `make check` must report the ring missing.

The bias configuration plants the block's faults the same way. The start-up
injector's gate left open must fail both start-up rows, a distribution output
made 10 % wider must fail the mismatch row, and two swapped units of the core
NMOS group, a slice ring left out and a slice ring cut off its VSS route must
each make `make check` fail. The design notes (Planted faults) give what each
printed.

## Layout of the repository

| Path | Contents |
|---|---|
| `levrik/tech.py` | GDS layers, the grid, the rule values we draw to and the kit's wiring resistances |
| `levrik/devices/` | one generator a device, the series stack, and the drawing step that both poly resistors share |
| `levrik/groups/` | pattern strings, mirrors, differential pairs, resistor arrays, banks of single devices and guard rings |
| `levrik/route.py` | the matched router of the mirror and pair groups, and its route report |
| `levrik/assembly.py` | a block's groups placed from its floorplan file, and the block router on met3 and met4 |
| `levrik/check/` | the placement, ring and route checks and the floorplan reader |
| `levrik/bias/` | the bias block's device fit, mismatch coefficients, hand analysis, sizing, core study, schematic, command benches, t90 post script, zero-current state and the core loop's margin |
| `levrik/run_times.py` | each bench's time in a sign-off run |
| `floorplan/` | one floorplan file for each group and bank cell |
| `levrik/library.py` | the library cells that sign-off judges, and the command that draws them |
| `benches/` | ngspice decks for sign-off |
| `signoff/` | configurations, the locked limits and `pending` |
| `tests/` | pytest, with our own inputs in `tests/cases` and the planted faults in `tests/faults` |
| `doc/` | design notes and the design review |
