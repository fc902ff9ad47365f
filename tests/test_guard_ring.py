import klayout.db as db
import pytest

from levrik.draw import RequestError
from levrik.groups.guard_ring import guard_ring
from levrik.tech import RING_CONTACT_PITCH
from gds_files import read_back

# GDS layer and datatype, written out here so that the test does not read them from the code under test
NWELL, TAP, LICON, LI, MCON, MET1, MET1_LABEL = (64, 20), (65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 5)
PSDM, NSDM = (94, 20), (93, 44)
IMPLANTS = {"p": (PSDM, NSDM), "n": (NSDM, PSDM)}
WELL_ENCLOSURE = 330
kinds = pytest.mark.parametrize("kind", ["p", "n"])

# Refusals, each next to the nearest request that is accepted
REFUSED = [
    ({"kind": "nokit"}, {"kind": "p"}, r"ring kind 'nokit' must be 'p' or 'n'"),
    ({"kind": "x"}, {"kind": "n"}, r"ring kind 'x' must be 'p' or 'n'"),
    ({"kind": None}, {"kind": "p"}, r"ring kind None must be 'p' or 'n'"),
    ({"width": 0.995}, {"width": 1.0}, r"ring hole 0\.995 by 3 um is under 1 um a side"),
    ({"height": 0.995}, {"height": 1.0}, r"ring hole 4 by 0\.995 um is under 1 um a side"),
    ({"width": 4.0025}, {"width": 4.005}, r"width = 4\.0025 um is off the 5 nm grid"),
    ({"height": 3.0001}, {"height": 3.005}, r"height = 3\.0001 um is off the 5 nm grid"),
    ({"width": "4"}, {"width": 4}, r"width must be a number of um"),
    ({"net": ""}, {"net": "VSS"}, r"net '' must be a letter or _"),
    ({"net": "V SS"}, {"net": "V_SS"}, r"net 'V SS' must be a letter or _"),
    ({"name": "ring 1"}, {"name": "ring_1"}, r"cell name 'ring 1' must be a letter or _"),
]


@pytest.mark.parametrize("change, neighbour, message", REFUSED, ids=[repr(change) for change, _, _ in REFUSED])
def test_refuses(change, neighbour, message):
    with pytest.raises(RequestError, match=message):
        guard_ring(**{"kind": "p", "width": 4, "height": 3, **change})
    drawn = guard_ring(**{"kind": "p", "width": 4, "height": 3, **neighbour})
    assert not drawn.cell.bbox().empty()


# Drawn ring
def shapes(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def one_loop(region, what):
    assert region.count() == 1, f"{what} is {region.count()} pieces"
    polygon = next(iter(region.each()))
    assert polygon.holes() == 1, f"{what} has {polygon.holes()} holes"
    return polygon.bbox(), (db.Region(polygon.bbox()) - region).bbox()


def cuts_by_side(cuts, outer, hole):
    """Centres of the cuts on each side's centre line, in doubled nm to stay whole, and the cuts on no side."""
    left, right = outer.left + hole.left, outer.right + hole.right
    bottom, top = outer.bottom + hole.bottom, outer.top + hole.top
    centres = [(box.left + box.right, box.bottom + box.top) for box in (polygon.bbox() for polygon in cuts.each())]
    sides = {
        "bottom": (sorted(x for x, y in centres if y == bottom), left, right),
        "top": (sorted(x for x, y in centres if y == top), left, right),
        "left": (sorted(y for x, y in centres if x == left), bottom, top),
        "right": (sorted(y for x, y in centres if x == right), bottom, top),
    }
    stray = [(x, y) for x, y in centres if x not in (left, right) and y not in (bottom, top)]
    return sides, stray


SIZES = [(4, 3), (1, 1), (1.035, 1.04), (1.395, 3.915)]


@kinds
@pytest.mark.parametrize("width, height", SIZES, ids=[f"{width}x{height}" for width, height in SIZES])
def test_contacts_along_every_side(kind, width, height, run_folder):
    layout, cell = read_back(guard_ring(kind, width, height), run_folder)
    tap = shapes(layout, cell, TAP)
    outer, hole = one_loop(tap, "tap")
    assert (hole.width(), hole.height()) == (round(width * 1000), round(height * 1000))

    for cut, cover in ((LICON, tap), (MCON, shapes(layout, cell, MET1))):
        cuts = shapes(layout, cell, cut)
        assert (cuts - cover).is_empty(), f"{cut} cuts stand off the ring"
        sides, stray = cuts_by_side(cuts, outer, hole)
        assert not stray, f"{cut} cuts off every side's centre line at {stray}"
        for side, (centres, first, last) in sides.items():
            assert centres[0] == first and centres[-1] == last, f"{cut} {side} side misses a corner cut"
            gaps = [(following - previous) / 2 for previous, following in zip(centres, centres[1:])]
            assert max(gaps) <= RING_CONTACT_PITCH, f"{cut} {side} side has a gap of {max(gaps)} nm"


@kinds
def test_loops_label_and_well(kind, run_folder):
    layout, cell = read_back(guard_ring(kind, 4, 3), run_folder)
    tap = shapes(layout, cell, TAP)
    outer, _hole = one_loop(tap, "tap")
    met1 = shapes(layout, cell, MET1)
    one_loop(met1, "met1")

    texts = list(db.Texts(cell.begin_shapes_rec(layout.layer(*MET1_LABEL))).each())
    assert [text.string for text in texts] == ["B"]
    point = db.Box(texts[0].x - 1, texts[0].y - 1, texts[0].x + 1, texts[0].y + 1)
    assert met1.interacting(db.Region(point)).count() == 1, "label B is not on the met1 loop"

    implant, other = IMPLANTS[kind]
    assert (tap - shapes(layout, cell, implant)).is_empty()
    assert shapes(layout, cell, other).is_empty()

    nwell = shapes(layout, cell, NWELL)
    if kind == "n":
        needed = db.Region(outer.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))
        assert (needed - nwell).is_empty(), f"n-well encloses the tap by less than {WELL_ENCLOSURE} nm"
    else:
        assert nwell.is_empty()


# Connectivity, standing in for LVS on a cell with no device
@kinds
def test_one_net_named_b(kind, run_folder):
    layout, cell = read_back(guard_ring(kind, 4, 3), run_folder)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    chain = [l2n.make_layer(layout.layer(*spec), str(spec)) for spec in (TAP, LICON, LI, MCON, MET1)]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(chain[-1], l2n.make_text_layer(layout.layer(*MET1_LABEL), "met1_label"))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    holders = [net for net in circuit.each_net() if not l2n.shapes_of_net(net, chain[0], True).is_empty()]
    assert [net.name for net in holders] == ["B"]
    assert (l2n.shapes_of_net(holders[0], chain[0], True) ^ shapes(layout, cell, TAP)).is_empty()
