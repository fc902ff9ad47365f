import math
import re
from fractions import Fraction

import klayout.db as db
import pytest

from levrik.draw import RequestError
from levrik.groups.resistor_array import resistor_array
from gds_files import read_back

# GDS layer and datatype, written out here so that the test does not read them from the code under test
POLY, POLYRES, LICON, TAP, LI, MCON = (66, 20), (66, 13), (66, 44), (65, 44), (67, 20), (67, 44)
MET1, VIA, MET2, MET1_LABEL, MET2_LABEL = (68, 20), (68, 44), (69, 20), (68, 5), (69, 5)

URPM, RPM = (79, 20), (86, 20)
WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
BASE = {"w": 0.69, "l": 10, "pattern": "ABBA"}


# Refusals, each next to the nearest request that is accepted
REFUSED = [
    ({"w": 0.70}, {"w": 0.69}, r"w = 0\.7 um has no res_xhigh_po model"),
    ({"w": 0.68}, {"w": 0.69}, r"w = 0\.68 um has no res_xhigh_po model"),
    ({"w": 5.735}, {"w": 5.73}, r"w = 5\.735 um has no res_xhigh_po model"),
    ({"w": 0.70, "kind": "res_high_po"}, {"kind": "res_high_po"}, r"w = 0\.7 um has no res_high_po model"),
    ({"kind": "res_generic_po"}, {"kind": "res_high_po"}, r"no poly resistor kind 'res_generic_po'"),
    ({"l": 0.505}, {"l": 0.51}, r"l = 0\.505 um is under the minimum length of 0\.51 um"),
    ({"w": 0.6901}, {"w": 0.69}, r"w = 0\.6901 um is off the 5 nm grid"),
    ({"l": 10.0025}, {"l": 10.005}, r"l = 10\.0025 um is off the 5 nm grid"),
    ({"w": "0.69"}, {"w": 0.69}, r"w must be a number of um"),
    ({"l": None}, {"l": 10}, r"l must be a number of um"),
    ({"l": math.inf}, {"l": 10}, r"l must be a number of um"),
    ({"pattern": "AB/BA"}, {"pattern": "ABBA"}, r"pattern 'AB/BA' has 2 rows, and a resistor array has one row"),
    ({"pattern": "A/A"}, {"pattern": "AA"}, r"pattern 'A/A' has 2 rows, and a resistor array has one row"),
    ({"pattern": "AB/A"}, {"pattern": "ABA"}, r"rows of unequal length"),
    ({"pattern": "ABBA/"}, {"pattern": "ABBA"}, r"has an empty row 2"),
    ({"pattern": "abba"}, {"pattern": "ABBA"}, r"holds 'ab'"),
    ({"pattern": "AB BA"}, {"pattern": "ABBA"}, r"holds ' '"),
    ({"pattern": "ACCA"}, {"pattern": "ABBA"}, r"skips B"),
    ({"pattern": ""}, {"pattern": "A"}, r"pattern is empty"),
    ({"pattern": None}, {"pattern": "A"}, r"pattern must be a string"),
    ({"name": "res array"}, {"name": "res_array"}, r"cell name 'res array' must be a letter or _"),
    ({"name": "1array"}, {"name": "array1"}, r"cell name '1array' must be a letter or _"),
]


@pytest.mark.parametrize("change, neighbour, message", REFUSED, ids=[repr(change) for change, _, _ in REFUSED])
def test_refuses(change, neighbour, message):
    with pytest.raises(RequestError, match=message):
        resistor_array(**{**BASE, **change})
    drawn = resistor_array(**{**BASE, **neighbour})
    assert not drawn.cell.bbox().empty()


# Netlist
ARRAYS = [
    {"w": 0.69, "l": 10, "pattern": "ABBA"},
    {"w": 0.69, "l": 10, "pattern": "AAAAAAAA"},
    {"w": 0.35, "l": 2.5, "pattern": "ABAB"},
    {"w": 0.35, "l": 0.51, "pattern": "BABA"},
    {"w": 1.41, "l": 4, "pattern": "ABABBABA"},
    {"w": 2.85, "l": 3, "pattern": "ABCDDCBA"},
    {"w": 5.73, "l": 1, "pattern": "BAB"},
    {"w": 0.69, "l": 5, "pattern": "A"},
    {"w": 0.69, "l": 20, "pattern": "ABBA", "kind": "res_high_po"},
    {"w": 1.41, "l": 3, "pattern": "ABAB", "kind": "res_high_po"},
]
array_ids = [f"{args['pattern']}-w{args['w']:g}{'-high' if 'kind' in args else ''}" for args in ARRAYS]


def instances(spice):
    lines = [line.split() for line in spice.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0][0] == ".subckt" and lines[-1][0] == ".ends"
    return lines[0], lines[1:-1]


@pytest.mark.parametrize("args", ARRAYS, ids=array_ids)
def test_subcircuit(args):
    drawn = resistor_array(**args)
    header, lines = instances(drawn.spice)
    letters = sorted(set(args["pattern"]))
    assert header == [".subckt", drawn.name, *drawn.ports]
    assert drawn.ports == [port for letter in letters for port in (f"P{letter}", f"M{letter}")] + ["B"]
    assert not re.search(r"\bm\s*=", drawn.spice, re.IGNORECASE)
    for words in lines:
        model = f"sky130_fd_pr__{args.get('kind', 'res_xhigh_po')}_{WIDTHS[args['w']]}"
        assert words[4:] == [model, f"l={args['l']:g}"], words

    # Dummies: both ends of the row, every terminal on B
    dummies = [words for words in lines if words[0].startswith("XDUMMY")]
    assert len(dummies) == 2
    assert all(words[1:4] == ["B", "B", "B"] for words in dummies)

    # One instance a unit, in series from PX to MX through nodes of their own
    units = [words for words in lines if not words[0].startswith("XDUMMY")]
    assert len(units) == len(args["pattern"])
    inner_seen = set()
    for letter in letters:
        mine = [words for words in units if re.fullmatch(rf"X{letter}\d+", words[0])]
        assert len(mine) == args["pattern"].count(letter)
        assert all(words[3] == "B" for words in mine)
        path = [node for words in mine for node in words[1:3]]
        assert path[0] == f"P{letter}" and path[-1] == f"M{letter}"
        inner = path[1:-1]
        assert inner[0::2] == inner[1::2], f"{letter} is not one chain: {path}"
        assert len(set(inner[0::2])) == len(mine) - 1
        assert not set(inner) & set(drawn.ports)
        assert not set(inner) & inner_seen, "two resistors share a series node"
        inner_seen |= set(inner)


def test_ports_by_hand():
    assert resistor_array(0.69, 10, "ABBA").ports == ["PA", "MA", "PB", "MB", "B"]
    assert resistor_array(0.69, 10, "AAAAAAAA").ports == ["PA", "MA", "B"]
    assert resistor_array(0.69, 10, "BABA").ports == ["PA", "MA", "PB", "MB", "B"]


# Drawn geometry, read back from the GDS
class Extracted:
    """Poly bodies under the marker, each with the nets of its two heads, and the nets' shapes."""

    def __init__(self, drawn, folder):
        layout, cell = read_back(drawn, folder)
        self.layout, self.cell = layout, cell
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = {spec: l2n.make_layer(layout.layer(*spec), str(spec)) for spec in (POLY, POLYRES, LICON, TAP, LI, MCON, MET1, VIA, MET2)}
        heads = layers[POLY] - layers[POLYRES]
        l2n.register(heads, "heads")
        chain = [layers[spec] for spec in (LICON, LI, MCON, MET1, VIA, MET2)]
        for layer in [heads, layers[TAP]] + chain:
            l2n.connect(layer)
        l2n.connect(heads, layers[LICON])
        l2n.connect(layers[TAP], layers[LICON])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(lower, upper)
        for metal, label in ((MET1, MET1_LABEL), (MET2, MET2_LABEL)):
            l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*label), str(label)))
        l2n.extract_netlist()
        self.l2n, self.layers = l2n, layers

        body_region = (db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
                       & db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))).merged()
        head_region = (db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
                       - db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))).merged()
        self.bodies = []
        for polygon in body_region.each():
            ends = head_region.interacting(db.Region(polygon))
            assert ends.count() == 2, f"a body at {polygon.bbox()} touches {ends.count()} heads"
            nets = [l2n.probe_net(heads, end.bbox().center()) for end in ends.each()]
            self.bodies.append((polygon.bbox(), nets))

    @staticmethod
    def name(net):
        return net.expanded_name()

    def chain(self, letter):
        """Bodies and inner nets from PX to MX."""
        here, found, inner = f"P{letter}", [], []
        left = list(self.bodies)
        while here != f"M{letter}":
            step = [body for body in left if here in [self.name(net) for net in body[1]]]
            assert len(step) == 1, f"{here} reaches {len(step)} bodies"
            box, nets = step[0]
            left.remove(step[0])
            found.append(box)
            (following,) = [net for net in nets if self.name(net) != here]
            here = self.name(following)
            if here != f"M{letter}":
                assert here.startswith("$"), f"{letter} runs into the labelled net {here}"
                inner.append(following)
        return found, inner

    def count(self, nets, spec):
        return sum(self.l2n.shapes_of_net(net, self.layers[spec], True).count() for net in nets)

    def region(self, spec):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*spec))).merged()


def letters_of(pattern):
    return sorted(set(pattern))


@pytest.mark.parametrize("args", ARRAYS, ids=array_ids)
def test_bodies(args, run_folder):
    found = Extracted(resistor_array(**args), run_folder)
    pattern = args["pattern"]
    assert len(found.bodies) == len(pattern) + 2
    assert {(box.width(), box.height()) for box, _ in found.bodies} == {(round(args["w"] * 1000), round(args["l"] * 1000))}
    lefts = sorted(box.left for box, _ in found.bodies)
    assert len({right - left for left, right in zip(lefts, lefts[1:])}) == 1, "units are not at one pitch"

    # End dummies on B, and every other body in its resistor's chain
    dummies = [box for box, nets in found.bodies if [found.name(net) for net in nets] == ["B", "B"]]
    assert sorted(box.left for box in dummies) == [lefts[0], lefts[-1]]
    for letter in letters_of(pattern):
        boxes, inner = found.chain(letter)
        assert sorted(box.left for box in boxes) == [lefts[1 + index] for index, unit in enumerate(pattern) if unit == letter]
        assert len(inner) == pattern.count(letter) - 1


@pytest.mark.parametrize("pattern", ["ABBA", "ABABBABA", "ABCDDCBA", "ABCCBA", "ABCBCBA", "ABACCABA", "AABBAABB",
                                     "ABAB", "BABA"])
def test_matched_wiring(pattern, run_folder):
    # Resistors of one unit count have the same straps, vias and head slots, in these interleaved patterns too
    found = Extracted(resistor_array(0.69, 2, pattern), run_folder)
    wiring = {}
    for letter in letters_of(pattern):
        _boxes, inner = found.chain(letter)
        ends = [found.l2n.netlist().circuit_by_name(found.cell.name).net_by_name(f"{end}{letter}") for end in "PM"]
        nets = inner + ends
        wiring.setdefault(pattern.count(letter), {})[letter] = (len(inner), found.count(nets, VIA), found.count(nets, LICON))
    for units, alike in wiring.items():
        assert len(set(alike.values())) == 1, f"resistors of {units} units differ: {alike}"


def test_abba_by_hand(run_folder):
    # Two units a resistor: one strap, no via and four head slots of one licon each at w = 0.69 um
    found = Extracted(resistor_array(0.69, 10, "ABBA"), run_folder)
    for letter in "AB":
        _boxes, inner = found.chain(letter)
        ends = [found.l2n.netlist().circuit_by_name(found.cell.name).net_by_name(f"{end}{letter}") for end in "PM"]
        assert (len(inner), found.count(inner + ends, VIA), found.count(inner + ends, LICON)) == (1, 0, 4)


@pytest.mark.parametrize("pattern, metals", [("ABBA", {"met1"}), ("AAAAAAAA", {"met1"}), ("ABCDDCBA", {"met1"}),
                                              ("ABAB", {"met1", "met2"}), ("BABA", {"met1", "met2"})])
def test_second_metal_only_where_straps_cross(pattern, metals, run_folder):
    found = Extracted(resistor_array(0.69, 2, pattern), run_folder)
    drawn = {"met1"} | ({"met2"} if not found.region(MET2).is_empty() else set())
    assert drawn == metals
    assert found.region(VIA).is_empty() == (metals == {"met1"})


def centroid_x(boxes):
    return Fraction(sum(box.left + box.right for box in boxes), 2 * len(boxes))


def test_centroids(run_folder):
    found = Extracted(resistor_array(0.69, 2, "ABBA"), run_folder)
    assert centroid_x(found.chain("A")[0]) == centroid_x(found.chain("B")[0])

    # ABAB draws, with B one unit pitch right of A
    found = Extracted(resistor_array(0.69, 2, "ABAB"), run_folder)
    lefts = sorted(box.left for box, _ in found.bodies)
    assert centroid_x(found.chain("B")[0]) - centroid_x(found.chain("A")[0]) == lefts[1] - lefts[0]


@pytest.mark.parametrize("args", ARRAYS, ids=array_ids)
def test_labels_and_ring(args, run_folder):
    drawn = resistor_array(**args)
    found = Extracted(drawn, run_folder)
    labels = {text.string: (text.x, text.y) for text in db.Texts(found.cell.begin_shapes_rec(found.layout.layer(*MET1_LABEL))).each()}
    assert sorted(labels) == sorted(drawn.ports)
    assert labels == drawn.terminals
    met1 = found.region(MET1)
    for port, (x, y) in labels.items():
        assert met1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, f"label {port} is not on met1"

    # One tap loop on B around every body
    tap = found.region(TAP)
    assert tap.count() == 1
    (loop,) = tap.each()
    assert loop.holes() == 1
    hole = db.Region(loop.bbox()) - tap
    bodies = db.Region([box for box, _ in found.bodies])
    assert (bodies - hole).is_empty()
    assert found.l2n.probe_net(found.layers[TAP], loop.bbox().p1 + db.Vector(1, 1)).expanded_name() == "B"


@pytest.mark.parametrize("kind, marker, other", [("res_xhigh_po", URPM, RPM), ("res_high_po", RPM, URPM)])
def test_one_marker_of_its_kind(kind, marker, other, run_folder):
    found = Extracted(resistor_array(0.69, 2, "ABBA", kind=kind), run_folder)
    assert found.region(other).is_empty()
    drawn = found.region(marker)
    assert drawn.count() == 1
    bodies = db.Region([box for box, _ in found.bodies])
    assert (bodies - drawn).is_empty()
