import csv
import io
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from levrik import assembly, library
from levrik.assembly import AssemblyError, Net, Place
from levrik.check import CheckError, floorplan
from conftest import ROOT, block_floorplans, group_floorplans

CASES = ROOT / "tests" / "cases" / "assembly"
TWO_GROUPS = CASES / "two_groups.toml"
CELLS = ["nfet_mirror_abba", "nfet_mirror_bab", "pfet_pair_ababbaba"]
# Where signoff, which reads paths from the project's root, finds the two-group case
BUILD = ROOT / "build" / "assembly"

# Kit figures written out here, so that the hand calculation does not read them from the code under test: Magic's
# sky130A extraction style gives met3 and met4 0.047 ohm/sq and 3.41 ohm a via2 or via3 cut
SHEET, CUT = 0.047, 3.41
WIRE_UM = 0.4
LAYERS = {"via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "met3_label": (70, 5)}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    found = tmp_path_factory.mktemp("cells")
    library.build(CELLS, found)
    return found


def block(folder, *entries):
    built = assembly.Assembly("block")
    for entry in entries:
        built.add(entry, folder / "gds")
    return built


def outline(folder, cell):
    return block(folder, Place("alone", cell, 0, 0)).groups["alone"].outline


# Floorplan files
PLAN = '''cell = "block"

[[place]]
name = "left"
cell = "nfet_mirror_abba"
x = 0
y = 1.005

[[place]]
name = "right"
cell = "pfet_pair_ababbaba"
x = 30.4
y = 0
orientation = "MY"

[[net]]
name = "X"
terminals = ["left/DA", "right/DA"]
'''

# Refusals: (text of PLAN, the text that replaces it, message). PLAN itself is the accepted neighbour.
PLAN_REFUSED = [
    ('y = 1.005', 'y = 1.0025', r"place 1: y = 1.0025 um is off the 5 nm grid"),
    ('x = 30.4', 'x = "30.4"', r"place 2: x must be a number of um"),
    ('orientation = "MY"', 'orientation = "R45"', r"orientation 'R45' must be one of R0, R90, R180, R270, MX, MY"),
    ('orientation = "MY"', 'orientation = "MY"\nflip = true', r"place 2 has unknown keys flip"),
    ('cell = "nfet_mirror_abba"\n', '', r"place 1 lacks cell"),
    ('name = "right"', 'name = "left"', r"names the placed group left twice"),
    ('name = "right"', 'name = "right side"', r"place 2: name 'right side' must be a letter"),
    ('["left/DA", "right/DA"]', '["left/DA", "right"]', r"terminal 'right' must be written GROUP/TERMINAL"),
    ('["left/DA", "right/DA"]', '["left/DA", "left/DA"]', r"net 1 names a terminal twice"),
    ('["left/DA", "right/DA"]', '[]', r"terminals must be a list of at least 1"),
    ('name = "X"', 'name = "X"\nrow = 2.1', r"net 1 has unknown keys row"),
    ('[[net]]', '[net]', r"net must be a list of tables"),
]


@pytest.mark.parametrize("accepted, refused, message", PLAN_REFUSED, ids=[message for *_, message in PLAN_REFUSED])
def test_floorplan_refuses(accepted, refused, message, tmp_path):
    assert accepted in PLAN
    path = tmp_path / "block.toml"
    path.write_text(PLAN.replace(accepted, refused, 1))
    with pytest.raises(CheckError, match=message):
        floorplan.read(path)
    path.write_text(PLAN)
    plan = floorplan.read(path)
    assert plan.places == (Place("left", "nfet_mirror_abba", 0, 1005, "R0"),
                           Place("right", "pfet_pair_ababbaba", 30400, 0, "MY"))
    assert plan.nets == (Net("X", (("left", "DA"), ("right", "DA"))),)
    assert plan.rings == () and plan.matched == ()


def test_group_floorplans_read_as_before():
    for stem in group_floorplans():
        plan = floorplan.read(ROOT / "floorplan" / f"{stem}.toml")
        assert plan.places == () and plan.nets == () and (plan.rings or plan.matched), stem


def test_the_block_floorplan_places_every_group():
    assert block_floorplans() == ["levrik_bias"]
    plan = floorplan.read(ROOT / "floorplan" / "levrik_bias.toml")
    assert len(plan.places) == 20 and plan.nets == ()
    assert {ring.name for ring in plan.rings} == {place.name for place in plan.places}


@pytest.mark.parametrize("text, message", [(None, "no floorplan file"), ("cell = [", "is not TOML"),
                                           ('cell = "block"\n', "names no ring, no matched set and no placed group")])
def test_missing_or_garbled_floorplan(text, message, tmp_path, folder):
    path = tmp_path / "block.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        assembly.place(path, folder / "gds")
    with pytest.raises(CheckError, match=message):
        assembly.assemble(path, folder / "gds")
    assert assembly.main([str(path), "--gds", str(folder / "gds"), "--to", str(tmp_path)]) == 2


def test_floorplan_with_rings_only_places_nothing(folder):
    with pytest.raises(AssemblyError, match="places no group"):
        assembly.place(ROOT / "floorplan" / "nfet_mirror_abba.toml", folder / "gds")


# Placement
def test_orientations_put_the_outline_at_the_corner(folder):
    """Where a label lands under each orientation, worked from the unturned cell: R90 turns (x, y) to (-y, x),
    R270 to (y, -x), MX mirrors y and MY mirrors x."""
    alone = block(folder, Place("g", "nfet_mirror_bab", 0, 0)).groups["g"]
    box = alone.outline
    _metal, label = alone.label("G")
    dx, dy = label.x - box.left, label.y - box.bottom
    expected = {"R0": (dx, dy), "R90": (box.top - label.y, dx), "R180": (box.right - label.x, box.top - label.y),
                "R270": (dy, box.right - label.x), "MX": (dx, box.top - label.y), "MY": (box.right - label.x, dy)}
    for orientation, offset in expected.items():
        placed = block(folder, Place("g", "nfet_mirror_bab", 1005, -2340, orientation)).groups["g"]
        turned = orientation in ("R90", "R270")
        assert (placed.outline.left, placed.outline.bottom) == (1005, -2340), orientation
        assert (placed.outline.width(), placed.outline.height()) == \
            ((box.height(), box.width()) if turned else (box.width(), box.height())), orientation
        _metal, point = placed.label("G")
        assert (point.x - 1005, point.y + 2340) == offset, orientation


# Two groups at a gap: (left or lower cell, other cell, gap in nm, side, rule broken or None)
SPACED = [
    ("nfet_mirror_abba", "pfet_pair_ababbaba", 700, "x", None),
    ("nfet_mirror_abba", "pfet_pair_ababbaba", 695, "x", "hvi.5"),
    ("pfet_pair_ababbaba", "nfet_mirror_abba", 695, "x", "hvi.5"),
    ("nfet_mirror_abba", "pfet_pair_ababbaba", 700, "y", None),
    ("nfet_mirror_abba", "pfet_pair_ababbaba", 695, "y", "hvi.5"),
    ("nfet_mirror_abba", "pfet_pair_ababbaba", 0, "x", "diff/tap.20"),
    ("pfet_pair_ababbaba", "pfet_pair_ababbaba", 2000, "x", None),
    ("pfet_pair_ababbaba", "pfet_pair_ababbaba", 1995, "x", "nwell.8"),
    ("pfet_pair_ababbaba", "pfet_pair_ababbaba", 0, "y", "nwell.8"),
    ("nfet_mirror_abba", "nfet_mirror_bab", 700, "x", None),
    ("nfet_mirror_abba", "nfet_mirror_bab", 695, "x", "hvi.2a"),
    ("nfet_mirror_abba", "nfet_mirror_bab", 0, "y", "psdm.1"),
]


@pytest.mark.parametrize("first, second, spacing, side, rule", SPACED,
                         ids=[f"{first}-{second}-{spacing}{side}" for first, second, spacing, side, _ in SPACED])
def test_spacing_between_groups(first, second, spacing, side, rule, folder, tmp_path):
    box = outline(folder, first)
    x, y = (box.width() + spacing, 0) if side == "x" else (0, box.height() + spacing)
    built = block(folder, Place("one", first, 0, 0), Place("two", second, x, y))
    faults = built.faults()
    if rule is None:
        assert faults == []
    else:
        assert any(f"of {rule}" in fault for fault in faults), faults
        # The same placement written as a floorplan file is refused whole
        path = tmp_path / "block.toml"
        path.write_text(f'cell = "block"\n[[place]]\nname = "one"\ncell = "{first}"\nx = 0\ny = 0\n'
                        f'[[place]]\nname = "two"\ncell = "{second}"\nx = {x / 1000}\ny = {y / 1000}\n')
        with pytest.raises(AssemblyError, match=re.escape(rule)):
            assembly.place(path, folder / "gds")


def test_overlapping_outlines(folder):
    box = outline(folder, "nfet_mirror_abba")
    built = block(folder, Place("one", "nfet_mirror_abba", 0, 0), Place("two", "nfet_mirror_bab", box.width() - 5, 0))
    faults = built.faults()
    assert len(faults) == 1 and faults[0].startswith("groups one and two overlap"), faults


def test_missing_or_garbled_cell(folder, tmp_path):
    with pytest.raises(AssemblyError, match="no GDS .*absent.gds for cell absent"):
        block(folder, Place("one", "absent", 0, 0))
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    built = assembly.Assembly("block")
    with pytest.raises(AssemblyError, match="is not a GDS file"):
        built.add(Place("one", "garbled", 0, 0), tmp_path)
    shutil.copy(folder / "gds" / "nfet_mirror_bab.gds", tmp_path / "renamed.gds")
    with pytest.raises(AssemblyError, match="has no cell renamed"):
        built.add(Place("one", "renamed", 0, 0), tmp_path)
    with pytest.raises(AssemblyError, match="cell block is the block itself"):
        built.add(Place("one", "block", 0, 0), tmp_path)


def test_distance_takes_the_least_in_both_orders():
    near = db.Region(db.Box(0, 0, 100, 100))
    far = db.Region(db.Box(400, 0, 500, 100))
    middle = db.Region(db.Box(300, 0, 350, 100))
    for first, second in ((near + far, middle), (middle, far + near)):
        assert assembly.distance(first, second, 1000) == 50
    assert assembly.distance(near, far, 300) is None
    assert assembly.distance(near, db.Region(db.Box(100, 0, 200, 100)), 300) == 0


# Block routes
@pytest.fixture(scope="module")
def two_groups(folder):
    built, router = assembly.assemble(TWO_GROUPS, folder / "gds")
    return built, router, report_of(router)


def report_of(router):
    lines = router.report().splitlines()
    assert lines[0].startswith("# block route report of "), lines[0]
    rows = list(csv.DictReader(io.StringIO("\n".join(lines[1:]))))
    assert {row["record"] for row in rows} == {"landing", "net"}
    return {"landing": [row for row in rows if row["record"] == "landing"],
            "net": {row["net"]: row for row in rows if row["record"] == "net"}}


def net_shapes(layout, cell, label):
    """{layer: boxes} of the met3, met4 and cuts joined to a met3 label of the top cell."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in ("via2", "met3", "via3", "met4")}
    for name in layers:
        l2n.connect(layers[name])
    for lower, upper in (("via2", "met3"), ("met3", "via3"), ("via3", "met4")):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    text = next(text for text in db.Texts(cell.shapes(layout.layer(*LAYERS["met3_label"]))).each()
                if text.string == label)
    net = l2n.probe_net(layers["met3"], text.position())
    assert net is not None, f"label {label} lies on no met3"
    return {name: [polygon.bbox() for polygon in l2n.shapes_of_net(net, region, True).merged().each()]
            for name, region in layers.items()}


def test_two_groups_by_hand(two_groups, tmp_path):
    """Net X from the drawn shapes alone: every met3 and met4 bar counted from the centre of the first cut on it to
    the centre of the last, every cut at the kit's resistance. X has no branch, so its resistance is the sum."""
    built, _router, report = two_groups
    built.write(tmp_path / "block.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "block.gds"))
    shapes = net_shapes(layout, layout.cell("assembly_two_groups"), "X")
    cuts = [box.center() for box in shapes["via2"] + shapes["via3"]]

    def run(bar, along):
        on = [point for point in cuts if bar.contains(point)]
        return (max(along(point) for point in on) - min(along(point) for point in on)) / 1000

    met3 = sum(run(bar, lambda point: point.x) for bar in shapes["met3"])
    met4 = sum(run(bar, lambda point: point.y) for bar in shapes["met4"])
    assert all(bar.height() == 400 for bar in shapes["met3"]) and all(bar.width() == 400 for bar in shapes["met4"])
    by_hand = CUT * (len(shapes["via2"]) + len(shapes["via3"])) + SHEET * (met3 + met4) / WIRE_UM

    row = report["net"]["X"]
    landings = [row for row in report["landing"] if row["net"] == "X"]
    assert sorted((round(float(row["x_um"]) * 1000), round(float(row["y_um"]) * 1000)) for row in landings) == \
        sorted((point.x, point.y) for point in (box.center() for box in shapes["via2"]))
    # Written with 29.705 um of met3, 1.815 um of met4, two via2 and four via3 cuts and 24.16 ohm, both ways
    assert float(row["met3_um"]) == pytest.approx(met3, abs=0.001)
    assert float(row["met4_um"]) == pytest.approx(met4, abs=0.001)
    assert (row["via1"], int(row["via2"]), int(row["via3"])) == ("0", len(shapes["via2"]), len(shapes["via3"]))
    assert float(row["ohm"]) == pytest.approx(by_hand, abs=0.01)
    assert row["terminal"] == "mirror/DA to pair/DA"


def test_every_net_is_labelled_on_its_route(two_groups, tmp_path):
    built, router, report = two_groups
    built.write(tmp_path / "block.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "block.gds"))
    cell = layout.cell("assembly_two_groups")
    for net in ("VSS", "VDD", "X", "Y"):
        shapes = net_shapes(layout, cell, net)
        assert len(shapes["via2"]) == 2, net
    assert set(report["net"]) == {"VSS", "VDD", "X", "Y"}


def test_met1_terminals_land_through_a_via1(folder):
    # B of both groups is labelled on a met2 pad too small for a via2, so it lands on the ring's met1
    _built, router = assembly.assemble(TWO_GROUPS, folder / "gds")
    rows = {(row["net"], row["terminal"]): row for row in report_of(router)["landing"]}
    assert rows[("VSS", "mirror/B")]["via1"] == "1" and rows[("VSS", "mirror/S")]["via1"] == "0"
    assert report_of(router)["net"]["VSS"]["via1"] == "1"


def test_resistor_heads_land_with_a_met1_pad(tmp_path):
    library.build(["res_array_abba"], tmp_path)
    built = assembly.Assembly("block")
    built.add(Place("array", "res_array_abba", 0, 0), tmp_path / "gds")
    router = assembly.route(built, [Net("A", (("array", "PA"), ("array", "MA"))), Net("B", (("array", "PB"),))])
    landings = {landing.spelled: landing for landing in router.landings}
    assert landings["array/PA"].pad and landings["array/PA"].via1
    assert report_of(router)["net"]["B"]["terminal"] == "array/PB to label"


def test_worst_pair_in_both_orders():
    """Three terminals on one met3 row at columns 0, 1 and 5, each straight above its via2: the worst pair spans
    five pitches, 2 via2, 4 via3 and 3.5 um of met3, 6 * 3.41 + 0.047 * 3.5 / 0.4 = 20.871 ohm."""
    for order in ((0, 1, 5), (5, 1, 0)):
        landings = [assembly.Landing("N", f"g{i}", "T", i * 700, 0, False, False, (i * 700,), db.Box(), ((i, 0),),
                                     ((i, 0),)) for i in order]
        route = assembly.Route(Net("N", ()), landings, {(i, 0) for i in range(5)}, set(), {(0, 0), (1, 0), (5, 0)})
        ohm, first, second = route.resistance()
        assert ohm == pytest.approx(6 * 3.41 + 0.047 * 3.5 / 0.4, abs=1e-4)
        assert {first, second} == {"g0/T", "g5/T"}


def test_resistances_by_hand():
    # 10 ohm to a node, then 30 and 60 ohm in parallel on to the far end: 30 ohm; a dead end carries nothing
    network = [("a", "n", 10.0), ("n", "b", 30.0), ("n", "b", 60.0), ("n", "c", 5.0)]
    table = assembly.resistances(network, ["a", "b", "c"])
    assert table[0][1] == pytest.approx(30.0) and table[1][0] == pytest.approx(30.0)
    assert table[0][2] == pytest.approx(15.0) and table[1][2] == pytest.approx(25.0)


# Refusals of the router, each naming the net
ROUTE_REFUSED = [
    ([Net("X", (("mirror", "DA"), ("absent", "DA")))], r"net X: no placed group absent"),
    ([Net("X", (("mirror", "DA"), ("pair", "DC")))], r"net X: group pair \(pfet_pair_ababbaba\) has no terminal DC"),
    ([Net("X", (("mirror", "DA"),)), Net("Z", (("mirror", "DA"), ("pair", "DA")))],
     r"nets X and Z both name mirror/DA"),
    ([Net("X", (("mirror", "DA"),)), Net("X", (("pair", "DA"),))], r"nets X are named twice"),
    ([Net("X", ())], r"net X names no terminal"),
]


@pytest.mark.parametrize("nets, message", ROUTE_REFUSED, ids=[message for _, message in ROUTE_REFUSED])
def test_route_refuses(nets, message, folder):
    built = assembly.place(TWO_GROUPS, folder / "gds")
    with pytest.raises(AssemblyError, match=message):
        assembly.route(built, nets)


def test_no_free_track(folder):
    """Two nets cross from one group to the other within a band of three met3 rows. The first takes the row that
    both need, and the second finds no free track and is refused with the net in its way."""
    built = assembly.place(TWO_GROUPS, folder / "gds")
    band = db.Box(0, 7000, 60000, 9000)
    nets = [Net("X", (("mirror", "DA"), ("pair", "DA"))), Net("Z", (("mirror", "DB"), ("pair", "DB")))]
    assembly.route(assembly.place(TWO_GROUPS, folder / "gds"), nets[:1], band)
    with pytest.raises(AssemblyError, match=r"net Z: no free track joins .* tracks in the way belong to X"):
        assembly.route(built, nets, band)


def test_no_room_for_a_via_stack(folder):
    # Tracks only over the pair leave the mirror's drain no place to land
    built = assembly.place(TWO_GROUPS, folder / "gds")
    with pytest.raises(AssemblyError, match=r"net X: no room for a via stack on terminal mirror/DA"):
        assembly.route(built, [Net("X", (("mirror", "DA"), ("pair", "DA")))], db.Box(30400, 0, 58700, 13240))


def test_command_line(folder, tmp_path, capsys):
    assert assembly.main([str(TWO_GROUPS), "--gds", str(folder / "gds"), "--spice", str(folder / "spice"),
                          "--to", str(tmp_path)]) == 0
    assert "assembly assembly_two_groups: 2 groups, 4 nets" in capsys.readouterr().out
    netlist = (tmp_path / "assembly_two_groups.spice").read_text()
    assert ".subckt assembly_two_groups VSS VDD X Y\n" in netlist
    assert "Xmirror X mirror_DB Y VSS VSS nfet_mirror_abba\n" in netlist
    assert "Xpair X pair_DB Y pair_GB VDD VDD pfet_pair_ababbaba\n" in netlist
    assert (tmp_path / "assembly_two_groups.gds").is_file()
    assert (tmp_path / "assembly_two_groups_routes.csv").read_text().startswith("# block route report")
    assert assembly.main([str(TWO_GROUPS), "--gds", str(tmp_path / "absent"), "--to", str(tmp_path)]) == 2


# Magic's extraction with resistance
def magic_network(path):
    """({(x, y) in nm: [nodes]}, [(node, node, ohm)]) from Magic's resistance extraction. Its coordinates are in the
    kit's internal unit of 5 nm."""
    text = path.read_text()
    nodes = {}
    for name, x, y in re.findall(r'^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) ', text, re.M):
        nodes.setdefault((int(x) * 5, int(y) * 5), []).append(name)
    resistors = [(first, second, float(ohm)) for first, second, ohm in re.findall(r'^resist "([^"]+)" "([^"]+)" (\S+)',
                                                                                  text, re.M)]
    return nodes, resistors


def test_report_against_magic(folder):
    """Net X of the two-group case against Magic's extraction of the same cell with resistance, by signoff extract.

    Magic keeps a node at each via2 below its cut, where the report's terminal stands, and puts the label's node
    above the first one's cut, so we take the pair of nodes at the two via2 that lie farthest apart. When this test
    was written Magic gave 24.164 ohm between them and the report 24.16, whose met3 and met4 squares and six cuts it
    counts from cut centre to cut centre."""
    assert shutil.which("signoff"), "signoff is not installed"
    BUILD.mkdir(parents=True, exist_ok=True)
    built, router = assembly.assemble(TWO_GROUPS, folder / "gds")
    built.write(BUILD / "assembly_two_groups.gds")
    (BUILD / "assembly_two_groups.spice").write_text(built.netlist(floorplan.read(TWO_GROUPS).nets, folder / "spice"))
    done = subprocess.run(["signoff", "extract", str(CASES / "signoff.toml")], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = ROOT / "build" / "signoff" / "assembly_two_groups.extract" / "cells" / "assembly_two_groups" / "rc"
    nodes, resistors = magic_network(extracted / "flat.res.ext")
    landings = [landing for landing in router.landings if landing.net == "X"]
    ends = [nodes.get((landing.x, landing.y)) for landing in landings]
    assert None not in ends, f"no node of Magic's at the via2 of {[landing.spelled for landing in landings]}"
    joined = set(ends[0])
    while True:
        grown = joined | {node for first, second, _ohm in resistors if {first, second} & joined
                          for node in (first, second)}
        if grown == joined:
            break
        joined = grown
    network = [resistor for resistor in resistors if resistor[0] in joined]
    magic = max(assembly.resistances(network, [first, second])[0][1] for first in ends[0] for second in ends[1])
    report = report_of(router)["net"]["X"]
    print(f"net X: Magic {magic:.3f} ohm, report {report['ohm']} ohm")
    assert float(report["ohm"]) == pytest.approx(magic, rel=0.1)
    assert float(report["ohm"]) == pytest.approx(magic, rel=0.02)
