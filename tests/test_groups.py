import re
from fractions import Fraction

import klayout.db as db
import pytest

from levrik import library
from levrik.draw import RequestError
from levrik.groups import mos_group, patterns
from levrik.groups.mirror import mirror
from levrik.groups.pair import pair
from gds_files import read_back

GENERATORS = {"mirror": mirror, "pair": pair}
MODELS = {"nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5", "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}
GATE_PORTS = {"mirror": ["G"], "cascode": ["G", "GC"], "pair": ["GA", "GB"]}
BASE = {"device": "nfet_g5v0d10v5", "w": 1, "l": 1, "pattern": "ABBA"}

# GDS layer and datatype, written out here so that the test does not read them from the code under test
DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, MET1_LABEL, MET2_LABEL = (68, 20), (68, 44), (69, 20), (68, 5), (69, 5)

# Contacted source/drain length between two gates, in nm
SOURCE_DRAIN = 290


def request(**change):
    return {**BASE, **change}


# Refusals, each next to the nearest request that is accepted
COMMON_REFUSED = [
    ({"fingers": 3}, {"fingers": 2}, r"fingers = 3 must be even"),
    ({"fingers": 5}, {"fingers": 4}, r"fingers = 5 must be even"),
    ({"fingers": 0}, {"fingers": 2}, r"fingers = 0 is under the minimum of 2"),
    ({"dummies": 5}, {"dummies": 4}, r"dummies = 5 is over the maximum of 4"),
    ({"dummies": -1}, {"dummies": 0}, r"dummies = -1 is under the minimum of 0"),
    ({"pattern": "AB/A"}, {"pattern": "AB/BA"}, r"rows of unequal length"),
    ({"pattern": "AB/BA/AB"}, {"pattern": "AB/BA"}, r"has 3 rows, and the router joins the sources of 2 at most"),
    ({"pattern": "abba"}, {"pattern": "ABBA"}, r"holds 'ab'"),
    ({"pattern": ""}, {"pattern": "ABBA"}, r"pattern is empty"),
    ({"w": 0.415}, {"w": 0.42}, r"minimum width of 0\.42 um"),
    ({"l": 0.495}, {"l": 0.5}, r"minimum length of 0\.5 um"),
    ({"l": 20.005}, {"l": 20}, r"maximum length of 20 um"),
    ({"w": 0.4201}, {"w": 0.42}, r"off the 5 nm grid"),
    ({"device": "nokit_fet"}, {"device": "nfet_g5v0d10v5"}, r"device 'nokit_fet' must be one of"),
    ({"name": "my cell"}, {"name": "my_cell"}, r"cell name 'my cell' must be a letter or _"),
    ({"name": "1cell"}, {"name": "cell1"}, r"cell name '1cell' must be a letter or _"),
]

PAIR_REFUSED = [
    ({"pattern": "AAAA"}, {"pattern": "ABBA"}, r"has 1 devices, and a pair has two"),
    ({"pattern": "ABCA"}, {"pattern": "ABBA"}, r"has 3 devices, and a pair has two"),
]

MIRROR_REFUSED = [
    ({"pattern": "AAAA"}, {"pattern": "ABBA"}, r"has one device, and a mirror has two or more"),
    ({"cascode": True, "l": 0.505}, {"cascode": True, "l": 0.51}, r"l = 0\.505 um is under 0\.51 um"),
    ({"cascode": 1}, {"cascode": True}, r"cascode must be True or False, not 1"),
    ({"cascode": "yes"}, {"cascode": True}, r"cascode must be True or False, not 'yes'"),
    ({"cascode": None}, {"cascode": False}, r"cascode must be True or False, not None"),
    ({"cascode": True, "cascode_l": 0.505}, {"cascode": True, "cascode_l": 0.51},
     r"cascode_l = 0\.505 um is under 0\.51 um, the least length at which an isolating finger"),
    ({"cascode": True, "cascode_l": 20.005}, {"cascode": True, "cascode_l": 20},
     r"cascode_l = 20\.005 um is over the maximum length of 20 um"),
    ({"cascode": True, "cascode_l": 4.0001}, {"cascode": True, "cascode_l": 4},
     r"cascode_l = 4\.0001 um is off the 5 nm grid"),
    ({"cascode": True, "cascode_w": 0.415}, {"cascode": True, "cascode_w": 0.42},
     r"cascode_w = 0\.415 um is under the minimum width of 0\.42 um"),
    ({"cascode": True, "cascode_w": 0.4201}, {"cascode": True, "cascode_w": 0.42},
     r"cascode_w = 0\.4201 um is off the 5 nm grid"),
    ({"cascode": True, "cascode_fingers": 3}, {"cascode": True, "cascode_fingers": 4},
     r"cascode_fingers = 3 must be even"),
    ({"cascode": True, "cascode_fingers": 0}, {"cascode": True, "cascode_fingers": 2},
     r"cascode_fingers = 0 is under the minimum of 2"),
    ({"cascode_l": 4}, {"cascode": True, "cascode_l": 4}, r"cascode_l size the cascode rows, and cascode is False"),
    ({"sources": {"C": "SC"}}, {"sources": {"B": "SC"}}, r"sources names device 'C', which pattern 'ABBA' lacks"),
    ({"sources": {"B": "DB"}}, {"sources": {"B": "SB"}}, r"source net 'DB' of device B must be S followed by"),
    ({"sources": {"B": "Sb"}}, {"sources": {"B": "SB"}}, r"source net 'Sb' of device B must be S followed by"),
    ({"sources": [("B", "SB")]}, {"sources": {"B": "SB"}}, r"sources must map devices to source nets"),
    ({"sources": {"B": "SB"}, "l": 0.505}, {"sources": {"B": "SB"}, "l": 0.51},
     r"l = 0\.505 um is under 0\.51 um, .* which a mirror of several source nets needs"),
]

REFUSED = ([(name, *case) for name in GENERATORS for case in COMMON_REFUSED]
           + [("pair", *case) for case in PAIR_REFUSED]
           + [("mirror", *case) for case in MIRROR_REFUSED])


@pytest.mark.parametrize("generator, change, neighbour, message", REFUSED,
                         ids=[f"{name}-{change!r}" for name, change, _, _ in REFUSED])
def test_refuses(generator, change, neighbour, message):
    with pytest.raises(RequestError, match=message):
        GENERATORS[generator](**request(**change))
    drawn = GENERATORS[generator](**request(**neighbour))
    assert not drawn.cell.bbox().empty()


# Netlist
GROUPS = [
    ("mirror", {"device": "nfet_g5v0d10v5", "w": 2, "l": 2, "pattern": "ABBA"}),
    ("pair", {"device": "pfet_g5v0d10v5", "w": 1, "l": 1, "pattern": "ABABBABA", "dummies": 1}),
    ("mirror", {"device": "nfet_g5v0d10v5", "w": 2, "l": 2, "pattern": "BAB", "fingers": 4}),
    ("mirror", {"device": "pfet_g5v0d10v5", "w": 1, "l": 0.51, "pattern": "ABCDDCBA", "dummies": 1, "cascode": True}),
    ("pair", {"device": "nfet_g5v0d10v5", "w": 1.5, "l": 0.5, "pattern": "ABBA/BAAB", "dummies": 3}),
    ("mirror", {"device": "nfet_g5v0d10v5", "w": 1, "l": 0.6, "pattern": "AAB/ABB", "cascode": True}),
    ("mirror", {"device": "pfet_g5v0d10v5", "w": 1, "l": 2, "pattern": "ABBA", "cascode": True,
                "cascode_w": 1.5, "cascode_l": 0.6, "cascode_fingers": 4}),
    ("mirror", {"device": "nfet_g5v0d10v5", "w": 1, "l": 1, "pattern": "AB/BA", "cascode": True,
                "cascode_w": 0.6, "cascode_l": 2.005, "cascode_fingers": 2}),
]
group_ids = [f"{name}-{'cascode-' if args.get('cascode') else ''}{args['device'][0]}-{args['pattern']}" for name, args in GROUPS]


def draw(name, args):
    drawn = GENERATORS[name](**args)
    settings = {"fingers": 2, "dummies": 2, "cascode": False, **args}
    for key in ("w", "l", "fingers"):
        settings.setdefault(f"cascode_{key}", settings[key])
    return drawn, settings


def size_of(settings, cascode_row):
    prefix = "cascode_" if cascode_row else ""
    return settings[f"{prefix}w"], settings[f"{prefix}l"]


def unit_changes(text):
    """Places between units where any row changes device; a cascoded group isolates there in every row."""
    return len({index for row in text.split("/") for index in range(1, len(row)) if row[index] != row[index - 1]})


@pytest.mark.parametrize("name, args", GROUPS, ids=group_ids)
def test_subcircuit(name, args):
    drawn, settings = draw(name, args)
    text, fingers, cascode = settings["pattern"], settings["fingers"], settings["cascode"]
    letters = sorted(set(text) - {"/"})
    lines = [line.split() for line in drawn.spice.splitlines() if line.strip() and not line.startswith("*")]

    assert lines[0] == [".subckt", drawn.name, *drawn.ports]
    assert lines[-1] == [".ends", drawn.name]
    assert drawn.ports == [f"D{letter}" for letter in letters] + GATE_PORTS["cascode" if cascode else name] + ["S", "B"]
    assert not re.search(r"\bm\s*=", drawn.spice, re.IGNORECASE)

    # Instances sorted by device and row, each at its own row's size. A dummy of a cascoded mirror belongs to the
    # mirror row when it touches the source S, and to the cascode row otherwise.
    rows = {}
    for words in lines[1:-1]:
        if words[0].startswith("XDUMMY"):
            rows.setdefault("dummy", []).append(words)
            w, l = size_of(settings, "S" not in (words[1], words[3]))
        else:
            found = re.fullmatch(r"X(C?)([A-Z])\d+", words[0])
            assert found, f"instance {words[0]} is neither a device nor a dummy"
            rows.setdefault(found.group(1) + found.group(2), []).append(words)
            w, l = size_of(settings, found.group(1) == "C")
        assert words[5:] == [MODELS[settings["device"]], f"w={w:g}", f"l={l:g}"], words
    expected = {letter: text.count(letter) * fingers for letter in letters}
    if cascode:
        expected.update({f"C{letter}": text.count(letter) * settings["cascode_fingers"] for letter in letters})
    assert {key: len(value) for key, value in rows.items() if key != "dummy"} == expected

    # Terminals of the active fingers
    ports = set(drawn.ports)
    internal = {}
    for letter in letters:
        for _instance, drain, gate, source, bulk in (words[:5] for words in rows[letter]):
            assert gate == ("G" if name == "mirror" else f"G{letter}")
            assert source == "S" and bulk == "B"
            if cascode:
                assert drain not in ports
                internal.setdefault(letter, set()).add(drain)
            else:
                assert drain == f"D{letter}"
    if cascode:
        assert all(len(nets) == 1 for nets in internal.values()), internal
        assert len(set.union(*internal.values())) == len(letters), "two devices share a mirror drain"
        for letter in letters:
            for _instance, drain, gate, source, bulk in (words[:5] for words in rows[f"C{letter}"]):
                assert (drain, gate, source, bulk) == (f"D{letter}", "GC", *internal[letter], "B")

    # Dummies: both ends of every row, and in a cascoded group an isolating finger in every cascode row wherever
    # two neighbouring units of any row belong to different devices. The mirror rows take the same fingers only
    # when they share the cascode's size, so that their columns line up.
    physical_rows = len(text.split("/")) * (2 if cascode else 1)
    dummies = rows.get("dummy", [])
    aligned = all(settings[f"cascode_{key}"] == settings[key] for key in ("w", "l", "fingers")) if cascode else True
    isolating = unit_changes(text) * (physical_rows if aligned else physical_rows // 2) if cascode else 0
    assert len(dummies) == 2 * settings["dummies"] * physical_rows + isolating
    sources = {words[3] for key, value in rows.items() if key != "dummy" for words in value}
    for _instance, drain, gate, source, bulk in (words[:5] for words in dummies):
        assert (gate, bulk) == ("B", "B")
        assert {drain, source} <= sources, "a dummy reaches a net that no active finger uses as its source"


# Drawn geometry
def extracted_devices(drawn, folder):
    """{name: [(gate net, other net, W, L, gate region)]} from the GDS, named by labelled drain, dummies left out.

    A finger is named by the letter of its drain label, with a C in front on the cascode row. A mirror finger
    under a cascode takes the name of the cascode finger whose source is its drain.
    """
    layout, cell = read_back(drawn, folder)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {spec: l2n.make_layer(layout.layer(*spec), str(spec)) for spec in (DIFF, TAP, POLY, LICON, LI, MCON, MET1, VIA, MET2)}
    gate = layers[POLY] & layers[DIFF]
    source_drain = layers[DIFF] - layers[POLY]
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    bulk = l2n.make_layer("bulk")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("MOS"), {"SD": source_drain, "G": gate, "P": layers[POLY], "W": bulk})

    # Connectivity
    chain = [layers[spec] for spec in (LICON, LI, MCON, MET1, VIA, MET2)]
    for layer in [source_drain, layers[TAP], layers[POLY]] + chain:
        l2n.connect(layer)
    for layer in (source_drain, layers[TAP], layers[POLY]):
        l2n.connect(layer, layers[LICON])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    for metal, label in ((MET1, MET1_LABEL), (MET2, MET2_LABEL)):
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*label), str(label)))
    l2n.connect_global(bulk, "SUBSTRATE")
    l2n.extract_netlist()

    # Fingers by net
    fingers = []
    for device in l2n.netlist().circuit_by_name(cell.name).each_device():
        nets = {terminal: device.net_for_terminal(terminal).expanded_name() for terminal in ("S", "G", "D")}
        if nets["G"] == "B":
            continue
        region = db.Region()
        for shapes in l2n.shapes_of_terminal(device.terminal_ref(db.DeviceClassMOS4Transistor.TERMINAL_G)).values():
            region += shapes
        fingers.append((nets["G"], {nets["S"], nets["D"]}, device.parameter("W"), device.parameter("L"), region))
    drains = [port for port in drawn.ports if port.startswith("D")]

    def drain_of(pair):
        found = [net for net in pair if net in drains]
        assert len(found) <= 1, f"one finger reaches two drains {found}"
        return found[0] if found else None

    below = {}
    for gate_net, pair, *_ in fingers:
        if gate_net == "GC":
            (other,) = pair - {drain_of(pair)}
            assert other not in drawn.ports, f"a cascode finger's source is the port {other}"
            assert below.setdefault(other, drain_of(pair)) == drain_of(pair), f"the net {other} feeds two cascodes"
    devices = {}
    for gate_net, pair, w, l, region in fingers:
        drain = drain_of(pair)
        if drain:
            (other,) = pair - {drain}
            name = ("C" if gate_net == "GC" else "") + drain[1:]
        else:
            assert "S" in pair and len(pair) == 2, f"a finger of gate {gate_net} reaches {pair} and no drain"
            (other,) = pair - {"S"}
            assert other in below, f"a finger of gate {gate_net} ends on {other}, which reaches no cascode"
            name, other = below[other][1:], "S"
        devices.setdefault(name, []).append((gate_net, other, w, l, region))
    return devices


@pytest.mark.parametrize("name, args", GROUPS, ids=group_ids)
def test_gate_area(name, args, run_folder):
    drawn, settings = draw(name, args)
    text, fingers, cascode = settings["pattern"], settings["fingers"], settings["cascode"]
    letters = sorted(set(text) - {"/"})
    devices = extracted_devices(drawn, run_folder)

    rows = [""] + (["C"] if cascode else [])
    assert sorted(devices) == sorted(row + letter for row in rows for letter in letters)
    for device, found in devices.items():
        letter, cascode_row = device[-1], len(device) == 2
        gate = "GC" if cascode_row else "G" if name == "mirror" else f"G{letter}"
        units = text.count(letter)
        count = units * (settings["cascode_fingers"] if cascode_row else fingers)
        size = size_of(settings, cascode_row)
        assert len(found) == count
        assert all(gate_net == gate for gate_net, *_ in found), f"{device} has gates {[entry[0] for entry in found]}"
        assert all((w, l) == pytest.approx(size) for _, _, w, l, _ in found)
        if not cascode_row:
            assert all(other == "S" for _, other, *_ in found)
        area = sum(region.area() for *_, region in found) * 1e-6
        assert area == pytest.approx(count * size[0] * size[1], abs=1e-9), device


def test_gate_area_by_hand(run_folder):
    # Units x fingers x W x L: A has 2 x 2 x 2 x 2 = 16 um2 in ABBA, and 1 x 2 x 2 x 2 = 8 um2 in BAB against 16 for B
    for text, expected in (("ABBA", {"A": 16, "B": 16}), ("BAB", {"A": 8, "B": 16})):
        devices = extracted_devices(mirror("nfet_g5v0d10v5", 2, 2, text), run_folder)
        areas = {device: sum(region.area() for *_, region in found) * 1e-6 for device, found in devices.items()}
        assert areas == pytest.approx(expected, abs=1e-9)


def test_cascode_gate_area_by_hand(run_folder):
    # ABBA with the mirror at two fingers of 1 x 2 um and the cascode at four of 1.5 x 0.6 um: each mirror device
    # has 2 x 2 x 1 x 2 = 8 um2, each cascode 2 x 4 x 1.5 x 0.6 = 7.2 um2
    drawn = mirror("nfet_g5v0d10v5", 1, 2, "ABBA", cascode=True, cascode_w=1.5, cascode_l=0.6, cascode_fingers=4)
    devices = extracted_devices(drawn, run_folder)
    areas = {device: sum(region.area() for *_, region in found) * 1e-6 for device, found in devices.items()}
    assert areas == pytest.approx({"A": 8, "B": 8, "CA": 7.2, "CB": 7.2}, abs=1e-9)


def test_library_cascode_of_its_own_size():
    # Per device two units of two 4/16 um mirror fingers and of four 5/4 um cascode fingers. Each row has two
    # dummies at each end at its own size, and the cascode row six isolating fingers. The mirror row needs none,
    # since its columns need not line up with the cascode's.
    generator, parameters = library.CELLS["pfet_cascode_mirror_abcddcba_l16_l4"]
    drawn = generator(**parameters, name="pfet_cascode_mirror_abcddcba_l16_l4")
    counts = {}
    for words in (line.split() for line in drawn.spice.splitlines() if line.startswith("X")):
        key = (re.sub(r"\d+$", "", words[0]), words[6], words[7])
        counts[key] = counts.get(key, 0) + 1
    mirror_size, cascode_size = ("w=4", "l=16"), ("w=5", "l=4")
    expected = {(f"X{letter}", *mirror_size): 4 for letter in "ABCD"}
    expected.update({(f"XC{letter}", *cascode_size): 8 for letter in "ABCD"})
    expected.update({("XDUMMY", *mirror_size): 4, ("XDUMMY", *cascode_size): 10})
    assert counts == expected


# Source nets of their own
SOURCE_GROUPS = [
    {"device": "nfet_g5v0d10v5", "w": 1, "l": 4, "pattern": "BCBABDB/BDBABCB", "sources": {"B": "SB"}},
    {"device": "pfet_g5v0d10v5", "w": 1, "l": 0.6, "pattern": "ABBA", "fingers": 4, "sources": {"A": "SA"}},
    {"device": "nfet_g5v0d10v5", "w": 1, "l": 1, "pattern": "ABCCBA", "sources": {"B": "SB", "C": "SC"}},
]


@pytest.mark.parametrize("args", SOURCE_GROUPS, ids=[args["pattern"] for args in SOURCE_GROUPS])
def test_source_nets(args, run_folder):
    drawn = mirror(**args)
    text, sources = args["pattern"], args["sources"]
    letters = sorted(set(text) - {"/"})
    source_of = {letter: sources.get(letter, "S") for letter in letters}
    nets = list(dict.fromkeys(source_of[letter] for letter in letters))
    assert drawn.ports == [f"D{letter}" for letter in letters] + ["G"] + nets + ["B"]

    # Each finger on its device's source, and an isolating finger wherever the source net changes along any row
    lines = [line.split() for line in drawn.spice.splitlines() if line.startswith("X")]
    for words in lines:
        if not words[0].startswith("XDUMMY"):
            assert (words[1], words[3]) == (f"D{words[0][1]}", source_of[words[0][1]]), words
    rows = text.split("/")
    changes = {index for row in rows for index in range(1, len(row))
               if source_of[row[index]] != source_of[row[index - 1]]}
    dummies = [words for words in lines if words[0].startswith("XDUMMY")]
    assert len(dummies) == len(rows) * (2 * 2 + len(changes))
    assert all({words[1], words[3]} <= set(nets) and words[2] == "B" for words in dummies)

    # The drawn fingers reach the same nets
    devices = extracted_devices(drawn, run_folder)
    for letter in letters:
        assert {other for _gate, other, *_ in devices[letter]} == {source_of[letter]}, letter
        assert len(devices[letter]) == text.count(letter) * args.get("fingers", 2)


def test_source_nets_under_cascodes():
    # The cascode rows keep their sources on the mirror drains, and only the mirror row's B fingers move to SB
    drawn = mirror("nfet_g5v0d10v5", 1, 2, "ABBA", cascode=True, cascode_l=1, sources={"B": "SB"})
    assert drawn.ports == ["DA", "DB", "G", "GC", "S", "SB", "B"]
    sources = {}
    for words in (line.split() for line in drawn.spice.splitlines() if line.startswith("X")):
        if not words[0].startswith("XDUMMY"):
            sources.setdefault(re.sub(r"\d+$", "", words[0]), set()).add(words[3])
    assert sources == {"XA": {"S"}, "XB": {"SB"}, "XCA": {"MID_A"}, "XCB": {"MID_B"}}


# Terminals
@pytest.mark.parametrize("name, args", GROUPS, ids=group_ids)
def test_terminal_labels(name, args, run_folder):
    drawn, _settings = draw(name, args)
    layout, cell = read_back(drawn, run_folder)
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).bbox()
    labels = {}
    for metal, label in (("met1", MET1_LABEL), ("met2", MET2_LABEL)):
        for text in db.Texts(cell.begin_shapes_rec(layout.layer(*label))).each():
            assert text.string not in labels, f"port {text.string} is labelled twice"
            labels[text.string] = (metal, text.x, text.y)

    assert sorted(labels) == sorted(drawn.ports)
    assert {port: (x, y) for port, (_metal, x, y) in labels.items()} == drawn.terminals
    # Sources and drains end on the router's met1 tails, gates and the bulk on met2
    for port, (metal, x, y) in labels.items():
        assert metal == ("met1" if port == "S" or port.startswith("D") else "met2"), port
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*(MET1 if metal == "met1" else MET2))))
        assert shapes.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1, f"label {port} is off {metal}"
    axes = {x for port, (metal, x, _y) in labels.items() if metal == "met2" and port != "B"}
    assert len(axes) == 1, f"gate labels stand at x = {sorted(axes)}"
    # The axis is snapped down to the 5 nm grid, so it may lie half a grid step left of the middle
    axis = axes.pop()
    assert 0 <= (diff.left + diff.right) - 2 * axis <= 5


@pytest.mark.parametrize("name, args", GROUPS, ids=group_ids)
def test_rows_share_the_axis(name, args, run_folder):
    # Every row's diffusion is centred on the gate labels' axis, or half a grid step right of it
    drawn, _settings = draw(name, args)
    layout, cell = read_back(drawn, run_folder)
    rows = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*DIFF))).merged().each()]
    (axis, _y) = drawn.terminals["G" if name == "mirror" else "GA"]
    assert len(rows) == len(args["pattern"].split("/")) * (2 if args.get("cascode") else 1)
    assert all(0 <= (row.left + row.right) - 2 * axis <= 5 for row in rows), (axis, rows)


def test_risers_from_both_sides_of_a_band():
    # Risers 0.26 um wide need 0.14 um between them: a lower riser at x = 0 ending at y = 1000 and an upper one
    # from 0.4 um away in x or ending at 1140 clear it, while 0.395 um and 1135 do not
    drawing = mos_group.Drawing.__new__(mos_group.Drawing)
    cases = [((400, 1000), True), ((395, 1000), False), ((-395, 1000), False), ((0, 1140), True), ((0, 1135), False),
             ((395, 1140), True)]
    for (x, end), clear in cases:
        drawing.risers = [(1, 0, True, 1000, "MID_A"), (1, x, False, end, "MID_B")]
        if clear:
            drawing.check_risers()
        else:
            with pytest.raises(AssertionError, match="risers of MID_A at x = 0 and MID_B"):
                drawing.check_risers()
        # One net, or two bands, never clash
        drawing.risers = [(1, 0, True, 1000, "MID_A"), (1, x, False, end, "MID_A")]
        drawing.check_risers()
        drawing.risers = [(1, 0, True, 1000, "MID_A"), (2, x, False, end, "MID_B")]
        drawing.check_risers()


# Centroids
def test_interleaved_centroids(run_folder):
    pattern = patterns.read("ABAB")
    assert pattern.centroid("B")[0] - pattern.centroid("A")[0] == 1
    assert pattern.centroid("B")[1] == pattern.centroid("A")[1]

    # A unit of two fingers at l = 2 um steps along by two gates and two contacted source/drain columns,
    # 2 x (2000 + 290) = 4580 nm, so B's gates sit 4580 nm right of A's
    devices = extracted_devices(mirror("nfet_g5v0d10v5", 2, 2, "ABAB"), run_folder)
    unit_pitch = 2 * (2000 + SOURCE_DRAIN)

    def centre_x(found):
        moment, area = Fraction(0), 0
        for *_, region in found:
            for polygon in region.each():
                box = polygon.bbox()
                box_area = box.width() * box.height()
                assert polygon.area() == box_area, "a gate that is not a rectangle"
                moment += Fraction(box_area * (box.left + box.right), 2)
                area += box_area
        return moment / area

    assert centre_x(devices["B"]) - centre_x(devices["A"]) == unit_pitch
