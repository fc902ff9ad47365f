import klayout.db as db
import pytest

from levrik.devices import stack
from levrik.draw import RequestError
from gds_files import read_back

MODELS = {"nfet_g5v0d10v5": "sky130_fd_pr__nfet_g5v0d10v5", "pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5"}
polarity = pytest.mark.parametrize("device", sorted(MODELS))

# GDS layer and datatype, written out here so that the test does not read them from the code under test
DIFF, POLY, LICON, LI, MCON, MET1, MET1_LABEL = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)

# Refusals, each next to the nearest request that is accepted
REFUSED = [
    ({"count": 1}, {"count": 2}, r"count = 1 is under the minimum of 2"),
    ({"count": 2.0}, {"count": 2}, r"count must be a whole number"),
    ({"count": None}, {"count": 6}, r"count must be a whole number"),
    ({"w": 0.415}, {"w": 0.42}, r"w = 0\.415 um is under the minimum width of 0\.42 um"),
    ({"l": 0.495}, {"l": 0.5}, r"l = 0\.495 um is under the minimum length of 0\.5 um"),
    ({"l": 20.005}, {"l": 20}, r"l = 20\.005 um is over the maximum length of 20 um"),
    ({"w": 0.4201}, {"w": 0.425}, r"w = 0\.4201 um is off the 5 nm grid"),
    ({"l": 1.0025}, {"l": 1.005}, r"l = 1\.0025 um is off the 5 nm grid"),
    ({"strips": 0}, {"strips": 1}, r"strips = 0 is under the minimum of 1"),
    ({"strips": 7}, {"strips": 6}, r"strips = 7 is over the maximum of 6"),
    ({"count": 5, "strips": 4}, {"count": 5, "strips": 3}, r"strips = 4 leaves the first strip empty"),
    ({"device": "nokit_fet"}, {"device": "pfet_g5v0d10v5"}, r"device 'nokit_fet' must be one of"),
    ({"name": "a stack"}, {"name": "a_stack"}, r"cell name 'a stack' must be a letter or _"),
    # Drawn without the refusal, the stack at 1.545 um failed LU.2 and LU.3 in signoff's Magic DRC, and the one
    # at 1.54 um passed
    ({"w": 1.545, "l": 0.5, "count": 16, "strips": 8}, {"w": 1.54, "l": 0.5, "count": 16, "strips": 8},
     r"lies 15\.035 um from its bulk strip's contacts, over the latch-up limit of 15 um"),
]


@pytest.mark.parametrize("change, neighbour, message", REFUSED, ids=[repr(change) for change, _, _ in REFUSED])
def test_refuses(change, neighbour, message):
    base = {"device": "nfet_g5v0d10v5", "w": 1, "l": 1, "count": 6}
    with pytest.raises(RequestError, match=message):
        stack(**{**base, **change})
    assert not stack(**{**base, **neighbour}).cell.bbox().empty()


# Netlist
def test_subcircuit_by_hand():
    drawn = stack("nfet_g5v0d10v5", 1, 2, 3)
    model = "sky130_fd_pr__nfet_g5v0d10v5"
    lines = [line for line in drawn.spice.splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt nfet_stack_w1_l2_n3 TOP GATE BOTTOM B",
        f"XM1 N1 GATE TOP B {model} w=1 l=2",
        f"XM2 N2 GATE N1 B {model} w=1 l=2",
        f"XM3 BOTTOM GATE N2 B {model} w=1 l=2",
        ".ends nfet_stack_w1_l2_n3",
    ]


# Drawn series chain
def extracted(drawn, folder):
    """[(gate, source/drain nets, W um, L um)] of every gate in the GDS, nets named by the met1 labels."""
    layout, cell = read_back(drawn, folder)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {spec: l2n.make_layer(layout.layer(*spec), str(spec)) for spec in (DIFF, POLY, LICON, LI, MCON, MET1)}
    gate = layers[POLY] & layers[DIFF]
    source_drain = layers[DIFF] - layers[POLY]
    l2n.register(gate, "gate")
    l2n.register(source_drain, "source_drain")
    bulk = l2n.make_layer("bulk")
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("MOS"), {"SD": source_drain, "G": gate, "P": layers[POLY], "W": bulk})
    chain = [layers[spec] for spec in (LICON, LI, MCON, MET1)]
    for layer in [source_drain, layers[POLY]] + chain:
        l2n.connect(layer)
    for layer in (source_drain, layers[POLY]):
        l2n.connect(layer, layers[LICON])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[MET1], l2n.make_text_layer(layout.layer(*MET1_LABEL), "label"))
    l2n.connect_global(bulk, "SUBSTRATE")
    l2n.extract_netlist()
    found = []
    for device in l2n.netlist().circuit_by_name(cell.name).each_device():
        nets = [device.net_for_terminal(terminal).expanded_name() for terminal in ("G", "S", "D")]
        found.append((nets[0], nets[1:], device.parameter("W"), device.parameter("L")))
    return found


FOLDS = [(2, None), (5, 2), (6, 3), (7, 2), (24, None), (3, 1)]


@polarity
@pytest.mark.parametrize("count, strips", FOLDS, ids=[f"n{count}-s{strips}" for count, strips in FOLDS])
def test_gates_form_one_series_chain(device, count, strips, run_folder):
    w, l = 0.42, 0.5
    gates = extracted(stack(device, w, l, count, strips), run_folder)

    assert len(gates) == count
    assert all(gate == "GATE" for gate, *_ in gates)
    assert all((width, length) == pytest.approx((w, l)) for *_, width, length in gates)
    # Walk from TOP: every inner node joins exactly two gates, and the walk ends on BOTTOM after count gates
    touching = {}
    for index, (_gate, ends, *_) in enumerate(gates):
        assert ends[0] != ends[1], f"gate {index} has both ends on {ends[0]}"
        for net in ends:
            touching.setdefault(net, []).append(index)
    assert len(touching["TOP"]) == len(touching["BOTTOM"]) == 1
    inner = {net: found for net, found in touching.items() if net not in ("TOP", "BOTTOM")}
    assert all(len(found) == 2 for found in inner.values()), inner
    assert all(net.startswith("$") for net in inner), f"an inner node carries a label: {sorted(inner)}"
    net, walked, used = "TOP", 0, set()
    while net != "BOTTOM":
        (index,) = [index for index in touching[net] if index not in used]
        used.add(index)
        ends = gates[index][1]
        net = ends[1] if ends[0] == net else ends[0]
        walked += 1
    assert walked == count


def test_leak_is_folded():
    # 24 gates of 20 um at the 0.21 um junction in one strip would be 24 x 20 + 23 x 0.21 + 2 x 0.29 = 485.41 um long.
    # The default fold is 12 strips of two: 2 x 20 + 0.21 + 2 x 0.29 = 40.79 um long, and 12 x 0.42 + 11 x 0.3 =
    # 8.34 um from the first strip's bottom edge to the last one's top.
    drawn = stack("pfet_g5v0d10v5", 0.42, 20, 24)
    diff = db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*DIFF)))
    assert drawn.parameters["strips"] == 12
    assert diff.count() == 12
    assert (diff.bbox().width(), diff.bbox().height()) == (40790, 8340)


def test_short_first_strip():
    # Five gates in two strips: three on each full strip, so the first strip holds the other two
    drawn = stack("nfet_g5v0d10v5", 1, 2, 5, strips=2)
    diff = sorted(polygon.bbox() for polygon in db.Region(drawn.cell.begin_shapes_rec(drawn.layout.layer(*DIFF))).each())
    widths = [box.width() for box in sorted(diff, key=lambda box: box.bottom)]
    assert widths == [2 * 290 + 2 * 2000 + 210, 2 * 290 + 3 * 2000 + 2 * 210]
