import math
import re

import klayout.db as db
import pytest

from levrik.devices import nfet_g5v0d10v5, pfet_g5v0d10v5
from levrik.draw import RequestError
from gds_files import read_back

GENERATORS = {
    "nfet": (nfet_g5v0d10v5, "sky130_fd_pr__nfet_g5v0d10v5"),
    "pfet": (pfet_g5v0d10v5, "sky130_fd_pr__pfet_g5v0d10v5"),
}
polarity = pytest.mark.parametrize("kind", sorted(GENERATORS))

# GDS layer and datatype, written out here so that the test does not read them from the code under test
POLY, DIFF, LICON, LI, MCON, MET1, MET1_LABEL = (66, 20), (65, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)


def generator(kind):
    return GENERATORS[kind][0]


# Refusals
REFUSED = [
    ({"w": 0.415}, r"minimum width of 0\.42 um"),
    ({"l": 0.495}, r"minimum length of 0\.5 um"),
    ({"l": 20.005}, r"maximum length of 20 um, where the model bins end"),
    ({"w": 0.4201}, r"off the 5 nm grid"),
    ({"l": 1.0025}, r"off the 5 nm grid"),
    ({"nf": 0}, r"nf = 0 is under the minimum of 1"),
    ({"dummies": 3}, r"dummies = 3 is over the maximum of 2"),
    ({"dummies": -1}, r"dummies = -1 is under the minimum of 0"),
    ({"w": "1"}, r"w must be a number of um"),
    ({"w": None}, r"w must be a number of um"),
    ({"w": math.nan}, r"w must be a number of um"),
    ({"w": True}, r"w must be a number of um"),
    ({"l": "1"}, r"l must be a number of um"),
    ({"l": None}, r"l must be a number of um"),
    ({"l": math.nan}, r"l must be a number of um"),
    ({"l": True}, r"l must be a number of um"),
    ({"nf": "2"}, r"nf must be a whole number"),
    ({"nf": None}, r"nf must be a whole number"),
    ({"nf": math.nan}, r"nf must be a whole number"),
    ({"nf": True}, r"nf must be a whole number"),
    ({"gate": "left"}, r"must be 'top' or 'bottom'"),
    ({"name": "a b"}, r"cell name 'a b' must be a letter or _"),
]

ACCEPTED = [
    {"w": 0.42, "l": 0.5},
    {"w": 0.425, "l": 1.005},
    {"l": 20},
    {"nf": 1, "dummies": 0},
    {"dummies": 2},
    {"gate": "bottom"},
]


@polarity
@pytest.mark.parametrize("change, message", REFUSED, ids=[repr(change) for change, _ in REFUSED])
def test_refuses(kind, change, message):
    request = {"w": 1, "l": 1, **change}
    with pytest.raises(RequestError, match=message):
        generator(kind)(**request)


@polarity
@pytest.mark.parametrize("change", ACCEPTED, ids=[repr(change) for change in ACCEPTED])
def test_accepts_limits(kind, change):
    request = {"w": 1, "l": 1, **change}
    drawn = generator(kind)(**request)
    assert not drawn.cell.bbox().empty()


# Netlist
@polarity
@pytest.mark.parametrize("nf, dummies", [(1, 0), (4, 1), (2, 2)])
def test_subcircuit(kind, nf, dummies):
    model = GENERATORS[kind][1]
    drawn = generator(kind)(w=2, l=1, nf=nf, dummies=dummies)
    lines = [line.split() for line in drawn.spice.splitlines() if line.strip() and not line.startswith("*")]

    assert lines[0] == [".subckt", drawn.name, "D", "G", "S", "B"]
    assert lines[-1] == [".ends", drawn.name]
    instances = lines[1:-1]
    assert all(words[0].upper().startswith("X") for words in instances)
    assert all(words[5:] == [model, "w=2", "l=1"] for words in instances), instances
    assert sum(words[1:5] == ["D", "G", "S", "B"] for words in instances) == nf
    assert sum(words[1:5] == ["B", "B", "B", "B"] for words in instances) == 2 * dummies
    assert len(instances) == nf + 2 * dummies
    assert not re.search(r"\bm\s*=", drawn.spice, re.IGNORECASE)


# Drawn geometry
def gate_net_poly(layout, cell):
    """The poly of the net labelled G, by connectivity from poly through licon, li and mcon to met1."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {spec: l2n.make_layer(layout.layer(*spec), str(spec)) for spec in (POLY, LICON, LI, MCON, MET1)}
    labels = l2n.make_text_layer(layout.layer(*MET1_LABEL), "met1_label")
    chain = [POLY, LICON, LI, MCON, MET1]
    for spec in chain:
        l2n.connect(layers[spec])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[MET1], labels)
    l2n.extract_netlist()
    net = l2n.netlist().circuit_by_name(cell.name).net_by_name("G")
    assert net is not None, "no net is labelled G on met1"
    return l2n.shapes_of_net(net, layers[POLY], True)


@polarity
def test_gate_area_and_fingers(kind, run_folder):
    w, l, nf, dummies = 2, 1, 4, 1
    layout, cell = read_back(generator(kind)(w=w, l=l, nf=nf, dummies=dummies), run_folder)
    region = lambda spec: db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    diff = region(DIFF)

    fingers = (region(POLY) & diff).merged()
    assert fingers.count() == nf + 2 * dummies

    gates = (gate_net_poly(layout, cell) & diff).merged()
    area_um2 = gates.area() * layout.dbu ** 2
    assert gates.count() == nf
    assert area_um2 == pytest.approx(nf * w * l, abs=1e-6)


@polarity
def test_port_labels(kind, run_folder):
    layout, cell = read_back(generator(kind)(w=2, l=1, nf=4, dummies=1), run_folder)
    met1 = db.Region(cell.begin_shapes_rec(layout.layer(*MET1)))
    texts = list(db.Texts(cell.begin_shapes_rec(layout.layer(*MET1_LABEL))).each())
    assert sorted(text.string for text in texts) == ["B", "D", "G", "S"]
    for text in texts:
        assert met1.interacting(db.Region(text.bbox().enlarged(1))).count() == 1, f"label {text.string} is not on met1"


@polarity
def test_bottom_gate_mirrors_top(kind):
    top = generator(kind)(w=2, l=8, nf=2, dummies=2, gate="top")
    bottom = generator(kind)(w=2, l=8, nf=2, dummies=2, gate="bottom")

    def shapes(drawn, trans=db.Trans()):
        found = {}
        for index in drawn.layout.layer_indexes():
            info = drawn.layout.get_info(index)
            iterator = drawn.cell.begin_shapes_rec(index)
            found[(info.layer, info.datatype)] = (
                db.Region(iterator).transformed(trans),
                sorted((text.string, text.x, text.y) for text in db.Texts(iterator).transformed(trans).each()),
            )
        return found

    mirrored, drawn = shapes(top, db.Trans.M0), shapes(bottom)
    assert sorted(mirrored) == sorted(drawn)
    for layer, (region, texts) in mirrored.items():
        assert (region ^ drawn[layer][0]).is_empty(), f"layer {layer} differs after the mirror"
        assert texts == drawn[layer][1], f"labels on {layer} differ after the mirror"
