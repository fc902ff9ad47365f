import contextlib
import io
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from levrik import library
from levrik.check import CheckError, devices, floorplan, placement
from levrik.groups import mos_group
from levrik.groups.mirror import mirror
from levrik.groups.pair import pair
from levrik.groups.resistor_array import resistor_array
from conftest import ROOT, group_floorplans

CASE_FOLDER = ROOT / "tests" / "cases" / "placement"
CASES = sorted(CASE_FOLDER.glob("*.toml"))
GENERATORS = {"mirror": mirror, "pair": pair, "resistor_array": resistor_array}

# GDS layer and datatype, written out here so that the test does not read them from the code under test
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "met2": (69, 20), "met2_label": (69, 5)}
GRID_UM = 0.005

REPORT_SET = re.compile(r"(?P<name>.+): worst offset (?P<size>-?[\d.]+) um in (?P<direction>[xy]) between "
                        r"(?P<first>\S+) and (?P<second>\S+) \(dx (?P<dx>-?[\d.]+), dy (?P<dy>-?[\d.]+) um\), "
                        r"(?P<verdict>within|over) the 5 nm grid step")
REPORT_HEAD = re.compile(r"placement (?P<cell>\S+): (?P<devices>\d+) devices?, (?P<dummies>\d+) dummy units left out")


# Hand-drawn rows
def draw_rows(name, w, l, islands):
    """An NMOS cell of diffusion islands drawn with klayout.db shapes, nm throughout.

    Each island is written left to right as a column, a gate, a column and so on. A column is a net name, or
    '-' for an uncontacted node between two gates in series. Nets that begin with a capital letter are labelled
    on their met1 track, and other nets are wired but not labelled. Column nets run on tracks above the row and
    gate nets on tracks below, and the gate net B reaches a p-tap, so its gates are dummies.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def label(text, x, y):
        cell.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.Text(text, db.Trans(x, y)))

    contacted, plain, gap, cut = 290, 210, 1000, 170
    columns, gates = {}, {}
    x = 0
    for island in islands:
        left = x
        for index, token in enumerate(island.split()):
            if index % 2:
                gates.setdefault(token, []).append(x)
                x += l
            elif token == "-":
                x += plain
            else:
                columns.setdefault(token, []).append(x + contacted // 2)
                x += contacted
        box("diff", left, 0, x, w)
        x += gap
    start, end = -gap, x

    # Column tracks above the row
    for number, (net, centres) in enumerate(columns.items()):
        y = w + 600 * (number + 1)
        for centre in centres:
            box("licon", centre - cut // 2, 60, centre + cut // 2, 60 + cut)
            box("li", centre - cut // 2, 60, centre + cut // 2, y + cut)
            box("mcon", centre - cut // 2, y, centre + cut // 2, y + cut)
        box("met1", start, y - 30, end, y + cut + 30)
        if net[0].isupper():
            label(net, start + 100, y + cut // 2)

    # Gate tracks below the row
    for number, (net, lefts) in enumerate(gates.items()):
        y = -800 - 600 * number
        for gate in lefts:
            centre = gate + l // 2
            box("poly", gate, y - 80, gate + l, w + 130)
            box("licon", centre - cut // 2, y, centre + cut // 2, y + cut)
            box("li", centre - cut // 2, y - 10, centre + cut // 2, y + cut + 10)
            box("mcon", centre - cut // 2, y, centre + cut // 2, y + cut)
        box("met1", start, y - 30, end, y + cut + 30)
        label(net, start + 100, y + cut // 2)
        if net == "B":
            tap = start - 1000
            box("tap", tap - 300, y - 200, tap + 300, y + cut + 200)
            box("licon", tap - cut // 2, y, tap + cut // 2, y + cut)
            box("li", tap - cut // 2, y - 10, start + 200, y + cut + 10)
            box("mcon", start + 10, y, start + 10 + cut, y + cut)
    return layout, cell


# Cascoded mirror rows through the engine
def stack_rows_as(mirror_rows, cascode_rows):
    """mos_group.stack_rows with the mirror rows and cascode rows drawn from letters of their own."""
    def stack_rows(pattern, kind, fingers, dummies, cascode_fingers=None, sources=None, aligned=True):
        assert kind == "cascode"
        lower = mirror_rows or list(pattern.rows)
        upper = cascode_rows or list(pattern.rows)
        # Isolating fingers wherever any row changes device keep the two rows' fingers one above the other
        breaks = {index for letters in lower + upper for index in range(1, len(letters))
                  if letters[index] != letters[index - 1]}
        rows = []
        for number, (bottom, top) in enumerate(zip(lower, upper)):
            flipped = number % 2 == 1
            both = [mos_group.build_row("mirror", bottom, fingers, dummies, breaks, flipped, cascoded=True,
                                        sources=sources),
                    mos_group.build_row("cascode", top, cascode_fingers or fingers, dummies, breaks, flipped)]
            rows += reversed(both) if flipped else both
        return rows
    return stack_rows


# Drawing a case
def draw_case(case, monkeypatch):
    """(layout, cell) of a case's layout, after its faults are put in."""
    spec = dict(case["layout"])
    kind = spec.pop("generator")
    name = spec.pop("name")
    if kind == "empty":
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
    elif kind == "rows":
        layout, cell = draw_rows(name, round(spec["w"] * 1000), round(spec["l"] * 1000), spec["islands"])
    else:
        mirror_rows, cascode_rows = spec.pop("mirror_rows", None), spec.pop("cascode_rows", None)
        with monkeypatch.context() as patch:
            if mirror_rows or cascode_rows:
                patch.setattr(mos_group, "stack_rows", stack_rows_as(mirror_rows, cascode_rows))
            drawn = GENERATORS[kind](**spec, name=name)
        layout, cell = drawn.layout, drawn.cell

    faults = case.get("faults", {})
    for layer in faults.get("remove", []):
        cell.shapes(layout.layer(*LAYERS[layer])).clear()
    if "move" in faults:
        move = faults["move"]
        axis = db.Region(cell.shapes(layout.layer(*LAYERS["diff"]))).bbox().center().x
        shapes = cell.shapes(layout.layer(*LAYERS[move["layer"]]))
        found = [shape for shape in shapes.each() if shape.bbox().left < axis < shape.bbox().right]
        assert len(found) == 1, f"{len(found)} {move['layer']} shapes cross the axis at x = {axis}"
        found[0].transform(db.Trans(move["dx"], 0))
    for extra in faults.get("label", []):
        metal = extra["layer"]
        left, bottom, right, top = extra.get("box", [0, 0, 0, 0])
        if right > left:
            cell.shapes(layout.layer(*LAYERS[metal])).insert(db.Box(left, bottom, right, top))
        x, y = extra.get("at", [(left + right) // 2, (bottom + top) // 2])
        cell.shapes(layout.layer(*LAYERS[f"{metal}_label"])).insert(db.Text(extra["text"], db.Trans(x, y)))
    return layout, cell


def write_inputs(case, folder, monkeypatch):
    """(GDS path, cell asked for, floorplan path) of a case in folder."""
    faults = case.get("faults", {})
    gds = folder / "group.gds"
    plan = folder / "floorplan.toml"
    layout, _cell = draw_case(case, monkeypatch)
    layout.write(str(gds))
    if faults.get("gds") == "missing":
        gds.unlink()
    elif faults.get("gds") == "garbled":
        gds.write_text("This is a list of units, not a GDS stream.\n")
    elif faults.get("gds") == "truncated":
        gds.write_bytes(gds.read_bytes()[:200])
    if faults.get("floorplan") != "missing":
        plan.write_text(case["floorplan"])
    return str(gds), faults.get("cell", case["layout"]["name"]), str(plan)


def read_report(text):
    lines = text.splitlines()
    head = REPORT_HEAD.fullmatch(lines[0])
    assert head, f"no report head in {lines[0]!r}"
    table = {}
    for line in lines[2:]:
        words = line.split()
        if len(words) != 5 or REPORT_SET.fullmatch(line):
            break
        table[words[0]] = {"units": int(words[1]), "area": float(words[2]), "x": float(words[3]), "y": float(words[4])}
    sets = {found["name"]: found for found in map(REPORT_SET.fullmatch, lines) if found}
    return head, table, sets, lines[-1]


def load(path):
    return tomllib.loads(Path(path).read_text())


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, run_folder, monkeypatch, capsys):
    case = load(path)
    expect = case["expect"]
    gds, cell, plan = write_inputs(case, run_folder, monkeypatch)

    # The command line's exit code, and the same check called directly
    code = placement.main([gds, cell, plan])
    printed = capsys.readouterr()
    assert code == expect["exit"], printed.err
    if expect["exit"] == 2:
        assert printed.err.startswith(f"placement ERROR {cell}: ")
        assert expect["error"] in printed.err
        with pytest.raises(CheckError, match=re.escape(expect["error"])):
            placement.run(gds, cell, plan, out=io.StringIO())
        return
    assert printed.err == ""
    out = io.StringIO()
    assert placement.run(gds, cell, plan, out=out) is (expect["exit"] == 0)

    # Report
    head, table, sets, last = read_report(out.getvalue())
    assert (head["cell"], int(head["devices"]), int(head["dummies"])) == (cell, expect["devices"], expect["dummies"])
    assert last == f"placement {'PASS' if expect['exit'] == 0 else 'REJECTED'} {cell}"
    assert sorted(sets) == sorted(entry["name"] for entry in expect["set"])
    for entry in expect["set"]:
        found = sets[entry["name"]]
        dx, dy = entry["dx"], entry["dy"]
        size = max(abs(dx), abs(dy))
        assert (found["first"], found["second"]) == tuple(entry["pair"]), found.group(0)
        assert float(found["dx"]) == pytest.approx(dx, abs=1e-4), found.group(0)
        assert float(found["dy"]) == pytest.approx(dy, abs=1e-4), found.group(0)
        assert float(found["size"]) == pytest.approx(size, abs=1e-4), found.group(0)
        assert found["direction"] == ("x" if abs(dx) >= abs(dy) else "y"), found.group(0)
        assert found["verdict"] == ("over" if round(size, 4) > GRID_UM else "within"), found.group(0)

    # Devices, and centroids from the reference device
    for name, units in expect.get("units", {}).items():
        assert table[name]["units"] == units, name
    for name, area in expect.get("area", {}).items():
        assert table[name]["area"] == pytest.approx(area, abs=1e-3), name
    reference = table[expect["reference"]] if "reference" in expect else None
    for name, (x, y) in expect.get("centroids", {}).items():
        assert table[name]["x"] - reference["x"] == pytest.approx(x, abs=1e-4), name
        assert table[name]["y"] - reference["y"] == pytest.approx(y, abs=1e-4), name


@pytest.mark.parametrize("stem", ["mirror_abba", "mirror_abba_swapped", "error_missing_cell"])
def test_command_line(stem, run_folder, monkeypatch):
    case = load(CASE_FOLDER / f"{stem}.toml")
    expect = case["expect"]
    gds, cell, plan = write_inputs(case, run_folder, monkeypatch)
    finished = subprocess.run([sys.executable, "-m", "levrik.check.placement", gds, cell, plan], cwd=ROOT,
                              capture_output=True, text=True, timeout=120)
    assert finished.returncode == expect["exit"], finished.stderr
    if expect["exit"] == 2:
        assert finished.stdout == ""
        assert finished.stderr.startswith(f"placement ERROR {cell}: ") and expect["error"] in finished.stderr
        return
    out = io.StringIO()
    placement.run(gds, cell, plan, out=out)
    assert (finished.stdout, finished.stderr) == (out.getvalue(), "")


def test_main_prints_to_the_stdout_of_its_caller(run_folder, monkeypatch):
    # A caller that redirects stdout, as a test or a batch script does, must get the report that it redirected
    case = load(CASE_FOLDER / "mirror_abba.toml")
    gds, cell, plan = write_inputs(case, run_folder, monkeypatch)
    out = io.StringIO()
    placement.run(gds, cell, plan, out=out)
    with contextlib.redirect_stdout(io.StringIO()) as printed:
        assert placement.main([gds, cell, plan]) == 0
    assert printed.getvalue() == out.getvalue()


def test_command_line_needs_three_arguments(capsys):
    with pytest.raises(SystemExit) as stopped:
        placement.main(["group.gds", "group"])
    assert stopped.value.code == 2
    assert "floorplan" in capsys.readouterr().err


# Worst offset
def test_worst_offset_unequal_in_both_orders():
    worst = placement.worst_offset({"A": (0, 0), "B": (30, 0), "C": (10, 0)})
    assert (worst.first, worst.second, worst.dx, worst.dy) == ("A", "B", 30, 0)
    worst = placement.worst_offset({"C": (10, 0), "B": (30, 0), "A": (0, 0)})
    assert (worst.first, worst.second, worst.dx, worst.dy) == ("B", "A", -30, 0)

    # The worst pair last of three, and then first
    worst = placement.worst_offset({"A": (0, 0), "B": (10, 0), "C": (-20, 0)})
    assert (worst.first, worst.second, worst.dx) == ("B", "C", -30)
    worst = placement.worst_offset({"B": (10, 0), "C": (-20, 0), "A": (0, 0)})
    assert (worst.first, worst.second, worst.dx) == ("B", "C", -30)


def test_worst_offset_takes_the_larger_of_x_and_y():
    worst = placement.worst_offset({"A": (0, 0), "B": (5, 20)})
    assert (worst.size, worst.direction()) == (20, "y")
    worst = placement.worst_offset({"A": (0, 0), "B": (20, -5)})
    assert (worst.size, worst.direction()) == (20, "x")
    worst = placement.worst_offset({"A": (0, 0), "B": (-5, -20), "C": (0, 15)})
    assert (worst.first, worst.second, worst.dy, worst.size) == ("B", "C", 35, 35)


def test_worst_offset_tie():
    # Every pair is 10 nm apart: the first pair found wins, and an equal dx and dy reads as x
    worst = placement.worst_offset({"A": (0, 0), "B": (10, 0), "C": (0, 10)})
    assert (worst.first, worst.second, worst.dx, worst.dy) == ("A", "B", 10, 0)
    worst = placement.worst_offset({"C": (0, 10), "B": (10, 0), "A": (0, 0)})
    assert (worst.first, worst.second, worst.dx, worst.dy) == ("C", "B", 10, -10)
    assert worst.direction() == "x"


# Floorplan files
PLAN = '''cell = "nfet_mirror_abba"
sources = ["S"]

[[ring]]
name = "guard"
kind = "ptap"
net = "B"
devices = ["G:DA", "G:DB"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
'''

# Refusals: (text of PLAN, the text that replaces it, message). PLAN itself is the accepted neighbour.
PLAN_REFUSED = [
    ('name = "mirror"\ndevices = ["G:DA", "G:DB"]', 'name = "mirror"\ndevices = ["G:DA"]',
     r"matched set 1: devices must be a list of at least 2 names"),
    ('name = "mirror"\ndevices = ["G:DA", "G:DB"]', 'name = "mirror"\ndevices = ["G:DA", "G:DA"]',
     r"matched set 1: devices names a device twice"),
    ('devices = ["G:DA", "G:DB"]\n\n[[matched]]', 'devices = ["G:DA", "G:DB", "G:DA"]\n\n[[matched]]',
     r"ring 1: devices names a device twice"),
    ('[[matched]]\nname = "mirror"\ndevices = ["G:DA", "G:DB"]\n',
     '[[matched]]\nname = "mirror"\ndevices = ["G:DA", "G:DB"]\n\n[[matched]]\nname = "mirror"\ndevices = ["G:DA", "G:DB"]\n',
     r"names the matched set mirror twice"),
    ('cell = "nfet_mirror_abba"', 'cell = "nfet_mirror_abba"\ncorner = "tt"', r"has unknown keys corner"),
    ('kind = "ptap"', 'kind = "pwell"', r"kind 'pwell' must be one of ptap, ntap"),
]


@pytest.mark.parametrize("accepted, refused, message", PLAN_REFUSED, ids=[message for *_, message in PLAN_REFUSED])
def test_floorplan_refuses(accepted, refused, message, tmp_path):
    assert accepted in PLAN
    path = tmp_path / "floorplan.toml"
    path.write_text(PLAN.replace(accepted, refused, 1))
    with pytest.raises(CheckError, match=message):
        floorplan.read(path)
    path.write_text(PLAN)
    plan = floorplan.read(path)
    assert plan.cell == "nfet_mirror_abba" and plan.sources == ("S",)
    assert [(matched.name, matched.devices) for matched in plan.matched] == [("mirror", ("G:DA", "G:DB"))]
    assert [(ring.name, ring.kind, ring.net) for ring in plan.rings] == [("guard", "ptap", "B")]


# Polygon moments
def test_polygon_moments_of_an_l():
    # A 4 by 1 um foot and a 1 by 2 um post on its left end:
    # area 4 + 2 = 6 um2, x (4 * 2 + 2 * 0.5) / 6 = 1.5 um, y (4 * 0.5 + 2 * 2) / 6 = 1 um
    points = [(0, 0), (4000, 0), (4000, 1000), (1000, 1000), (1000, 3000), (0, 3000)]
    for order in (points, points[::-1]):
        polygon = db.Polygon([db.Point(x, y) for x, y in order])
        area, (x, y) = devices.polygon_moments(polygon)
        assert area == pytest.approx(6e6)
        assert (x, y) == (pytest.approx(1500), pytest.approx(1000))


def test_polygon_moments_with_a_hole():
    # A 4 by 2 um plate less a 1 um square centred at (1, 1) um:
    # area 8 - 1 = 7 um2, x (8 * 2 - 1 * 1) / 7 = 15/7 um, y (8 * 1 - 1 * 1) / 7 = 1 um
    polygon = db.Polygon(db.Box(0, 0, 4000, 2000))
    polygon.insert_hole(db.Box(500, 500, 1500, 1500))
    area, (x, y) = devices.polygon_moments(polygon)
    assert area == pytest.approx(7e6)
    assert (x, y) == (pytest.approx(15000 / 7), pytest.approx(1000))


# Placed cells
def wrapped(run_folder, labels_on_top):
    """nfet_mirror_abba placed in a top cell; its labels are copied to the top cell or left in the group."""
    drawn = mirror("nfet_g5v0d10v5", w=2, l=2, pattern="ABBA")
    layout = drawn.layout
    top = layout.create_cell("wrapper")
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(db.Vector(3000, 2000))))
    if labels_on_top:
        for layer in (layout.layer(*LAYERS["met1_label"]), layout.layer(*LAYERS["met2_label"])):
            for shape in drawn.cell.shapes(layer).each(db.Shapes.STexts):
                top.shapes(layer).insert(shape.text.moved(db.Vector(3000, 2000)))
    path = run_folder / "wrapper.gds"
    layout.write(str(path))
    plan = run_folder / "wrapper.toml"
    plan.write_text((ROOT / "floorplan" / "nfet_mirror_abba.toml").read_text()
                    .replace('cell = "nfet_mirror_abba"', 'cell = "wrapper"'))
    return str(path), str(plan)


def test_devices_of_a_placed_group(run_folder):
    gds, plan = wrapped(run_folder, labels_on_top=True)
    out = io.StringIO()
    assert placement.run(gds, "wrapper", plan, out=out)
    _head, table, _sets, _last = read_report(out.getvalue())

    # The group's own centroid, moved by the placement of 3 and 2 um
    alone = run_folder / "alone.gds"
    mirror("nfet_g5v0d10v5", w=2, l=2, pattern="ABBA").write_gds(alone)
    out = io.StringIO()
    assert placement.run(str(alone), "nfet_mirror_abba", str(ROOT / "floorplan" / "nfet_mirror_abba.toml"), out=out)
    _head, own, _sets, _last = read_report(out.getvalue())
    assert own["G:DA"]["x"] == pytest.approx(13.885, abs=1e-4)
    assert (table["G:DA"]["x"], table["G:DA"]["y"]) == pytest.approx((own["G:DA"]["x"] + 3, own["G:DA"]["y"] + 2), abs=1e-4)


@pytest.mark.parametrize("cell", group_floorplans())
def test_library_group_passes(cell, run_folder):
    library.build([cell], run_folder)
    gds = run_folder / "gds" / f"{cell}.gds"
    out = io.StringIO()
    assert placement.run(str(gds), cell, str(ROOT / "floorplan" / f"{cell}.toml"), out=out), out.getvalue()
    assert out.getvalue().splitlines()[-1] == f"placement PASS {cell}"


def test_labels_of_a_placed_group_name_nothing(run_folder):
    gds, plan = wrapped(run_folder, labels_on_top=False)
    with pytest.raises(CheckError, match="device G:DA of the floorplan has no unit"):
        placement.run(gds, "wrapper", plan, out=io.StringIO())
