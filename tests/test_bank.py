import random
import re

import klayout.db as db
import pytest

from levrik import library
from levrik.check import placement, rings
from levrik.draw import RequestError
from levrik.groups import bank as bank_module
from levrik.groups.bank import bank
from gds_files import read_back
from conftest import ROOT

NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
SINGLE = {"name": "a", "w": 1, "l": 1, "nf": 2, "drain": "D1", "gate": "G1", "source": "S1"}
STACK = {"name": "s", "w": 0.42, "l": 1, "count": 3, "top": "S1", "gate": "G2", "bottom": "D2"}
CELLS = [name for name, (generator, _parameters) in library.CELLS.items() if generator is bank]

# GDS layer and datatype, written out here so that the test does not read them from the code under test
DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, MET2_LABEL, NWELL = (68, 20), (68, 44), (69, 20), (69, 5), (64, 20)


def members(*changes):
    """The two members above, each updated by its own dict of changes."""
    return [{**SINGLE, **changes[0]} if changes else dict(SINGLE),
            {**STACK, **changes[1]} if len(changes) > 1 else dict(STACK)]


# Refusals, each next to the nearest request that is accepted
REFUSED = [
    ([], members(), r"a bank needs at least one member"),
    (members({"device": "pfet_g5v0d10v5"}), members({"device": "nfet_g5v0d10v5"}),
     r"member a is a pfet_g5v0d10v5, and this bank holds nfet_g5v0d10v5 devices only"),
    (members({}, {"device": "pfet_g5v0d10v5"}), members(),
     r"member s is a pfet_g5v0d10v5, and this bank holds nfet_g5v0d10v5 devices only"),
    (members({}, {"name": "a"}), members({}, {"name": "b_stack"}), r"member name a is used twice"),
    (members({}, {"name": "A"}), members({}, {"name": "A2"}), r"member names a and A are one name to SPICE"),
    (members({"drain": "B"}), members({"drain": "BD"}), r"member a has its drain on B, and B is the bank's bulk"),
    (members({}, {"gate": "b"}), members({}, {"gate": "G1"}), r"member s has its gate on b, and B is the bank's bulk"),
    (members({}, {"count": 1}), members({}, {"count": 2}), r"member s: count = 1 is under the minimum of 2"),
    (members({"w": 0.4201}), members({"w": 0.425}), r"member a: w = 0\.4201 um is off the 5 nm grid"),
    (members({}, {"l": 20.005}), members({}, {"l": 20}), r"member s: l = 20\.005 um is over the maximum length of 20 um"),
    (members({"nf": 0}), members({"nf": 1}), r"member a: nf = 0 is under the minimum of 1"),
    (members({"drain": "s_2"}), members({"drain": "s2"}), r"net s_2 is also an inner node of stack s"),
    (members({"fingers": 2}), members(), r"member a has unknown keys fingers"),
    ([{key: value for key, value in SINGLE.items() if key != "source"}], [SINGLE], r"member a lacks source"),
    (members({"gate": "G 1"}), members({"gate": "G_1"}), r"gate net of member a 'G 1' must be a letter or _"),
    (["a"], [SINGLE], r"member 1 must be a table"),
]


@pytest.mark.parametrize("request_members, neighbour, message", REFUSED, ids=[message for _, _, message in REFUSED])
def test_refuses(request_members, neighbour, message):
    with pytest.raises(RequestError, match=message):
        bank("nfet_g5v0d10v5", request_members)
    assert not bank("nfet_g5v0d10v5", neighbour).cell.bbox().empty()


def test_refuses_other_devices():
    with pytest.raises(RequestError, match=r"device 'nokit_fet' must be one of"):
        bank("nokit_fet", members())


def test_refuses_diffusion_out_of_latchup_reach():
    # Six PMOS of four 1 um fingers in one row. At w = 26.81 um the middle of the row lies just over 15 um from the
    # contacts of every side of the ring. Drawn without this refusal, that bank failed LU.3 in signoff's Magic DRC,
    # and the bank at 26.805 um passed.
    def members(w):
        return [{"name": f"m{index}", "w": w, "l": 1, "nf": 4, "drain": "D", "gate": "G", "source": "VDD"}
                for index in range(6)]

    with pytest.raises(RequestError, match=r"more than 15 um from every side of its ring, over the latch-up limit"):
        bank("pfet_g5v0d10v5", members(26.81))
    assert len(bank("pfet_g5v0d10v5", members(26.805)).parameters["rows"]) == 1


# Netlist
def test_subcircuit_by_hand():
    drawn = bank("nfet_g5v0d10v5", members(), name="small")
    lines = [line for line in drawn.spice.splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt small D1 G1 S1 G2 D2 B",
        f"Xa_1 D1 G1 S1 B {NMOS} w=1 l=1",
        f"Xa_2 D1 G1 S1 B {NMOS} w=1 l=1",
        f"Xs_1 s_1 G2 S1 B {NMOS} w=0.42 l=1",
        f"Xs_2 s_2 G2 s_1 B {NMOS} w=0.42 l=1",
        f"Xs_3 D2 G2 s_2 B {NMOS} w=0.42 l=1",
        ".ends small",
    ]
    assert not re.search(r"\bm\s*=", drawn.spice, re.IGNORECASE)


# Drawn cells
def extracted(drawn, folder):
    """Sorted (drain and source, gate, W, L) of every gate in the GDS; nets by their met2 labels, '?' where unlabelled."""
    layout, cell = read_back(drawn, folder)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {spec: l2n.make_layer(layout.layer(*spec), str(spec)) for spec in (DIFF, POLY, LICON, LI, MCON, MET1, VIA, MET2)}
    gate = layers[POLY] & layers[DIFF]
    source_drain = layers[DIFF] - layers[POLY]
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    bulk = l2n.make_layer("bulk")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("MOS"), {"SD": source_drain, "G": gate, "P": layers[POLY], "W": bulk})
    chain = [layers[spec] for spec in (LICON, LI, MCON, MET1, VIA, MET2)]
    for layer in [source_drain, layers[POLY]] + chain:
        l2n.connect(layer)
    for layer in (source_drain, layers[POLY]):
        l2n.connect(layer, layers[LICON])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[MET2], l2n.make_text_layer(layout.layer(*MET2_LABEL), "label"))
    l2n.connect_global(bulk, "SUBSTRATE")
    l2n.extract_netlist()

    def name(net):
        return net.name or "?"

    found = []
    for device in l2n.netlist().circuit_by_name(cell.name).each_device():
        ends = tuple(sorted(name(device.net_for_terminal(terminal)) for terminal in ("S", "D")))
        found.append((ends, name(device.net_for_terminal("G")), round(device.parameter("W"), 3), round(device.parameter("L"), 3)))
    return sorted(found)


def expected(drawn):
    """The same list from the subcircuit, with the stacks' inner nets as '?'."""
    ports = set(drawn.ports)
    found = []
    for line in drawn.spice.splitlines():
        if line.startswith("X"):
            _instance, drain, gate, source, _bulk, _model, w, l = line.split()
            ends = tuple(sorted(net if net in ports else "?" for net in (drain, source)))
            found.append((ends, gate, float(w[2:]), float(l[2:])))
    return sorted(found)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drawn_as_its_subcircuit(cell, run_folder):
    generator, parameters = library.CELLS[cell]
    drawn = generator(**parameters, name=cell)
    assert extracted(drawn, run_folder) == expected(drawn)


def random_members(generator):
    """Three to six members of mixed kinds and sizes on a few shared nets."""
    nets = ["A", "C", "D", "VSS"]
    found = []
    for number in range(generator.randint(3, 6)):
        if generator.random() < 0.3:
            found.append({"name": f"s{number}", "w": generator.choice([0.42, 1]), "l": generator.choice([0.5, 3]),
                          "count": generator.randint(2, 6), "strips": generator.randint(1, 2), "top": generator.choice(nets),
                          "gate": generator.choice(nets), "bottom": generator.choice(nets)})
        else:
            found.append({"name": f"m{number}", "w": generator.choice([0.42, 2, 5.5]), "l": generator.choice([0.5, 2, 4]),
                          "nf": generator.randint(1, 3), "drain": generator.choice(nets), "gate": generator.choice(nets),
                          "source": generator.choice(nets)})
    return found


def test_mixed_banks_drawn_as_their_subcircuits(run_folder):
    # Twelve banks from a fixed seed, among them two-row banks whose upper row had to move right
    generator = random.Random(11)
    for number in range(12):
        device = generator.choice(["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
        drawn = bank(device, random_members(generator), name=f"mixed{number}")
        assert extracted(drawn, run_folder) == expected(drawn), drawn.parameters


@pytest.mark.parametrize("cell", CELLS)
def test_every_net_labelled_on_one_track(cell, run_folder):
    generator, parameters = library.CELLS[cell]
    drawn = generator(**parameters, name=cell)
    layout, cell_object = read_back(drawn, run_folder)
    met2 = db.Region(cell_object.begin_shapes_rec(layout.layer(*MET2))).merged()
    texts = list(db.Texts(cell_object.begin_shapes_rec(layout.layer(*MET2_LABEL))).each())
    assert sorted(text.string for text in texts) == sorted(drawn.ports)
    for text in texts:
        assert met2.interacting(db.Region(text.bbox().enlarged(1))).count() == 1, f"label {text.string} is off met2"
    # One met2 piece for each net and the B pad
    assert met2.count() == len(drawn.ports)


@pytest.mark.parametrize("cell", CELLS)
def test_ring_and_placement_checks(cell, run_folder, capsys):
    generator, parameters = library.CELLS[cell]
    drawn = generator(**parameters, name=cell)
    path = run_folder / f"{cell}.gds"
    drawn.write_gds(path)
    plan = ROOT / "floorplan" / f"{cell}.toml"
    assert rings.run(path, cell, plan), capsys.readouterr().out
    assert placement.run(path, cell, plan), capsys.readouterr().out


def test_pmos_bank_in_one_well(run_folder):
    generator, parameters = library.CELLS["pfet_bank_four"]
    layout, cell = read_back(generator(**parameters, name="pfet_bank_four"), run_folder)
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged()
    assert nwell.count() == 1
    assert (db.Region(cell.begin_shapes_rec(layout.layer(*TAP))) - nwell).is_empty()


# Rows and tracks
def ring_area(drawn):
    return db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*TAP))).bbox().area() / 1e6


@pytest.mark.parametrize("cell", CELLS)
def test_two_rows_only_when_smaller(cell, monkeypatch):
    generator, parameters = library.CELLS[cell]
    chosen = generator(**parameters)
    monkeypatch.setattr(bank_module, "TWO_ROWS_GAIN", 0)
    one_row = generator(**parameters)
    assert len(one_row.parameters["rows"]) == 1
    if len(chosen.parameters["rows"]) == 2:
        assert ring_area(chosen) <= 0.9 * ring_area(one_row)
    else:
        assert ring_area(chosen) == ring_area(one_row)


def test_conflicts_between_rows():
    # Lower risers of X at x = 0 and Y at 1 um, upper risers of Y at 0 and X at 1 um: each order of the two
    # tracks puts one upper riser at or below the lower riser beside it
    lower = [(0, 0, "X"), (0, 1000, "Y")]
    upper = [(1, 0, "Y"), (1, 1000, "X")]
    assert bank_module.conflicts(lower, upper, ["X", "Y"]) == [((0, 1000, "Y"), (1, 1000, "X"))]
    assert bank_module.conflicts(lower, upper, ["Y", "X"]) == [((0, 0, "X"), (1, 0, "Y"))]
    # A column pitch apart the risers no longer meet, and 5 nm closer they do unless the upper track is higher
    shifted = [(1, 400, "Y"), (1, 1400, "X")]
    assert bank_module.COLUMN == 400
    assert bank_module.conflicts(lower, shifted, ["X", "Y"]) == []
    assert bank_module.conflicts(lower, [(1, 395, "Y")], ["X", "Y"]) == []
    assert bank_module.conflicts(lower, [(1, 395, "Y")], ["Y", "X"]) == [((0, 0, "X"), (1, 395, "Y"))]
    # Risers of one net meet unless they stand on one x, where their vias coincide
    assert bank_module.conflicts(lower, [(1, 0, "X")], ["X", "Y"]) == []
    assert bank_module.conflicts(lower, [(1, 5, "X")], ["X", "Y"]) == [((0, 0, "X"), (1, 5, "X"))]
    assert bank_module.conflicts(lower, [(1, 395, "X")], ["Y", "X"]) == [((0, 0, "X"), (1, 395, "X"))]
