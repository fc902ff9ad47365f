import io
import math
import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from levrik import library, tech
from levrik.check import CheckError, routes
from levrik.check.floorplan import Matched
from levrik.draw import Canvas, spread
from levrik.groups.mirror import mirror
from levrik.groups.pair import pair
from conftest import ROOT
from route_reports import report_rows

CASE_FOLDER = ROOT / "tests" / "cases" / "routes"
CASES = sorted(CASE_FOLDER.glob("*.toml"))
GROUP_CELLS = [name for name, (generator, _) in library.CELLS.items() if generator in (mirror, pair)]

# Scene sizes in nm
SD = 290                # contacted column
CUT = 170               # licon and mcon
VIA = 150
RISER = 260             # met1 riser and tail
STRIP = 230             # met1 over a column's mcons
BRANCH = 320            # met2 branch and trunk
VIA_STEP = 320          # centre to centre of the two cuts of a via group
VIA_REACH = 320         # via group centre to the end of the met1 or met2 over it
RISER_VIA = 2000        # diffusion edge to a riser's via group
JOG = 800               # riser via group to a padded branch's jog
TRUNK = 2500            # riser via group to the nearest trunk
TRUNK_STEP = 600        # trunk to trunk
TAIL = 2000             # tail via group to the label
TAIL_END = 130          # tail past its label
BAR = (350, 680)        # gate bar poly, above the drain edge of the row
BAR_CUT = (430, 600)
PIECE_TOP = 600         # row edge to the nearer mcon of an end column's li piece
PIECE_LENGTH = 500      # mcon to mcon along the li piece, before sizing
BRIDGE = (1070, 1330)   # met1 bar across two source risers


def nm(value):
    return round(value * 1000)


def snap(value):
    return round(value / tech.GRID) * tech.GRID


def jog_for(extra):
    """Jog of a padded branch that adds extra nm of straight branch, by the route check's count of a corner.

    A jog of j in a branch of width w adds 2j of length and turns two corners, which the slab count takes as
    2j/w - 1 + w/(j + w) squares, so we solve 2j - w + w^2/(j + w) = extra. The path enters the jog and the rise
    after it at the middle of their shared edges, wherever the via groups at the two ends lie, so j depends on the
    extra length alone.
    """
    if extra <= 0:
        return 0
    w = BRANCH
    u = ((extra + 3 * w) + math.sqrt((extra + 3 * w) ** 2 - 8 * w * w)) / 4
    return snap(u - w)


# Scene drawing
class Scene:
    """One row of NMOS fingers with dummies at its ends, wired from its source and drain labels to every column."""

    def __init__(self, case):
        spec = case.get("scene", {})
        self.w, self.l = nm(spec.get("w", 2)), nm(spec.get("l", 1))
        self.pattern, self.per_unit = spec.get("pattern", "ABBA"), spec.get("fingers", 2)
        self.outer = spec.get("outer", True)
        self.changes = case.get("change", [])
        self.canvas = Canvas("case")
        self.pitch = self.l + SD

        # Columns (net, role) and fingers
        self.columns, self.fingers = [("S", "outer"), ("S", "end")], ["dummy"]
        for letter in self.pattern:
            for finger in range(self.per_unit):
                self.fingers.append(letter)
                self.columns.append((f"D{letter}", "drain") if finger % 2 == 0 else ("S", "source"))
        self.columns[-1] = ("S", "end")
        self.fingers.append("dummy")
        self.columns.append(("S", "outer"))
        self.centre = self.column_x(len(self.columns) // 2)

        # Column cuts
        self.licons = spread(60, self.w - 60, CUT, 170)
        self.li = (self.licons[0] - 80, self.licons[-1] + CUT + 80)
        self.mcons = spread(self.li[0], self.li[1], CUT, 190)
        self.strip = (self.mcons[0] - 60, self.mcons[-1] + CUT + 60)
        self.piece_width, self.piece_length = self.size_piece()
        self.piece_length += nm(self.change("li_piece").get("longer", 0)) if self.change("li_piece") else 0

        self.draw_row()
        self.draw_gates()
        self.draw_sources()
        self.draw_drains()

    # Changes
    def change(self, do, **match):
        for change in self.changes:
            if change["do"] == do and all(change.get(key) == value for key, value in match.items()):
                return change
        return None

    # Coordinates
    def column_x(self, index):
        return index * self.pitch + SD // 2

    def y(self, side, distance):
        """Height of a point distance nm out from the row's source (lower) or drain (upper) edge."""
        return -distance if side == "source" else self.w + distance

    def box(self, layer, x0, x1, side, d0, d1):
        """A box from x0 to x1 and from distance d0 to d1 out from one edge of the row."""
        y0, y1 = sorted((self.y(side, d0), self.y(side, d1)))
        return self.canvas.box(layer, min(x0, x1), y0, max(x0, x1), y1)

    def label(self, metal, text, x, y):
        if not self.change("drop_label", text=text):
            self.canvas.label(metal, text, x, y)

    # Hand model of a straight source path
    def straight_source(self, distance, piece=None):
        """(squares by layer, cut groups, ohm) of a source path with a straight branch distance nm off the centre.

        Squares run between the centres of the cut groups. The riser runs from its via group's centre to the row
        edge, where the column's narrower met1 strip takes over up to the middle of the mcons. An li piece of mcon
        pitch p takes p off the riser and adds p of li.
        """
        reach = len(self.columns) // 2 - (0 if self.outer else 1)
        trunk_length = 2 * reach * self.pitch + BRANCH
        mcons = (self.mcons[0] + self.mcons[-1] + CUT) / 2
        licons = (self.licons[0] + self.licons[-1] + CUT) / 2
        squares = {
            "li": abs(mcons - licons) / CUT + (piece[1] / piece[0] if piece else 0),
            "met1": mcons / STRIP + (RISER_VIA - (piece[1] if piece else 0)) / RISER + TAIL / RISER,
            "met2": TRUNK / BRANCH + distance / BRANCH + BRANCH / 2 / trunk_length,
        }
        groups = [("licon_n", len(self.licons)), ("mcon", len(self.mcons)), ("via", 2), ("via", 2)]
        if piece:
            groups += [("mcon", 1), ("mcon", 1)]
        ohm = sum(squares[layer] * tech.SHEET_RESISTANCE[layer] for layer in squares)
        ohm += sum(tech.CONTACT_RESISTANCE[kind] / count for kind, count in groups)
        return squares, groups, ohm

    def size_piece(self):
        """(width, mcon pitch) of the li piece that gives an end source column twice an inner column's resistance."""
        inner = max(abs(self.column_x(index) - self.centre) for index, (_net, role) in enumerate(self.columns)
                    if role == "source")
        end = abs(self.column_x(1) - self.centre)
        need = 2 * self.straight_source(inner)[2] - self.straight_source(end)[2] - 2 * tech.CONTACT_RESISTANCE["mcon"]
        # Widths in even grid steps keep the piece on the grid about its column's centre. Of the first few that fit,
        # we take the one whose pitch lands nearest the grid, so that the drops of the base scene agree closely.
        li, met1 = tech.SHEET_RESISTANCE["li"], tech.SHEET_RESISTANCE["met1"]
        narrowest = max(CUT, math.ceil(li * PIECE_LENGTH / need / (2 * tech.GRID)) * 2 * tech.GRID)
        best = None
        for width in range(narrowest, narrowest + 8 * 2 * tech.GRID, 2 * tech.GRID):
            # Each nm of pitch adds li over the piece's width and takes met1 over the riser's width
            per_nm = li / width - met1 / RISER
            pitch = need / per_nm
            miss = abs(snap(pitch) - pitch) * per_nm
            if best is None or miss < best[0]:
                best = (miss, width, snap(pitch))
        return best[1], best[2]

    # Row
    def draw_row(self):
        right = len(self.columns) * SD + len(self.fingers) * self.l
        self.canvas.box("diff", 0, 0, right, self.w)
        self.canvas.box("nsdm", -125, -125, right + 125, self.w + 125)
        half = CUT // 2
        for index, (_net, role) in enumerate(self.columns):
            x = self.column_x(index)
            fewer = self.change("licon_fewer", column=index)
            licons = self.licons[:len(self.licons) - fewer["count"]] if fewer else self.licons
            for y in licons:
                self.canvas.box("licon", x - half, y, x + half, y + CUT)
            self.canvas.box("li", x - half, self.li[0], x + half, self.li[1])
            for y in self.mcons:
                self.canvas.box("mcon", x - half, y, x + half, y + CUT)
            self.canvas.box("met1", x - STRIP // 2, self.strip[0], x + STRIP // 2, self.strip[1])

    def draw_gates(self):
        half = CUT // 2
        actives = [index for index, finger in enumerate(self.fingers) if finger != "dummy"]
        for index, finger in enumerate(self.fingers):
            left = index * self.pitch + SD
            self.canvas.box("poly", left, -130, left + self.l, self.w + BAR[1])
            middle = snap(left + self.l // 2)
            self.canvas.box("licon", middle - half, self.w + BAR_CUT[0], middle + half, self.w + BAR_CUT[1])
            if finger == "dummy":
                self.dummy_tap(middle, index == 0)
        bar_left = actives[0] * self.pitch + SD
        bar_right = actives[-1] * self.pitch + SD + self.l
        self.box("poly", bar_left, bar_right, "drain", BAR[0], BAR[1])
        self.box("li", bar_left, bar_right, "drain", BAR_CUT[0] - 15, BAR_CUT[1] + 15)
        self.label("li", "G", self.centre, self.y("drain", (BAR_CUT[0] + BAR_CUT[1]) // 2))

    def dummy_tap(self, middle, left_end):
        """A p-tap beyond the row's end, joined in li to a dummy's gate, so that the dummy sits on the bulk."""
        right = len(self.columns) * SD + len(self.fingers) * self.l
        tap = (-1100, -500) if left_end else (right + 500, right + 1100)
        centre = (tap[0] + tap[1]) // 2
        half = CUT // 2
        self.box("tap", tap[0], tap[1], "drain", BAR[0] - 50, BAR[1] + 50)
        self.box("psdm", tap[0] - 125, tap[1] + 125, "drain", BAR[0] - 175, BAR[1] + 175)
        self.box("licon", centre - half, centre + half, "drain", BAR_CUT[0], BAR_CUT[1])
        self.box("li", centre - half - 80, middle + (half + 80) * (1 if left_end else -1), "drain",
                 BAR_CUT[0] - 15, BAR_CUT[1] + 15)

    # Risers, via groups and branches
    def via_group(self, x, side, distance, count, column):
        cuts = [distance - VIA_STEP // 2, distance + VIA_STEP // 2][:count]
        if self.change("drop_riser_via", column=column):
            cuts = []
        for centre in cuts:
            self.box("via", x - VIA // 2, x + VIA // 2, side, centre - VIA // 2, centre + VIA // 2)

    def riser(self, index, side):
        """The met1 riser of one column from the row to its via group; returns the via group's distance."""
        x = self.column_x(index)
        further = self.change("via_further", column=index)
        via = RISER_VIA + (nm(further["by"]) if further else 0)
        end = via + VIA_REACH
        role = self.columns[index][1]
        if role == "end" and not self.change("plain", column=index):
            upper, lower = PIECE_TOP, PIECE_TOP + self.piece_length
            half, width = CUT // 2, self.piece_width
            self.box("met1", x - RISER // 2, x + RISER // 2, side, 0, upper + half + 60)
            self.box("mcon", x - half, x + half, side, upper - half, upper + half)
            self.box("li", x - width // 2, x + width // 2, side, upper - half, lower + half)
            self.box("mcon", x - half, x + half, side, lower - half, lower + half)
            self.box("met1", x - RISER // 2, x + RISER // 2, side, lower - half - 60, end)
        else:
            self.box("met1", x - RISER // 2, x + RISER // 2, side, 0, end)
        cuts = self.change("via_cuts", column=index)
        self.via_group(x, side, via, cuts["count"] if cuts else 2, index)
        return via

    def branch(self, index, side, via, trunk, jog):
        """A met2 branch from a via group to a trunk, with a jog of jog nm along x (signed) when padded."""
        x = self.column_x(index)
        narrow = self.change("narrow", column=index)
        half = nm(narrow["width"]) // 2 if narrow else BRANCH // 2
        start = via - VIA_REACH
        if not jog:
            self.box("met2", x - half, x + half, side, start, trunk)
            return x
        level = via + JOG
        self.box("met2", x - half, x + half, side, start, level)
        self.box("met2", x - half if jog > 0 else x + half, x + jog + (half if jog > 0 else -half), side,
                 level, level + 2 * half)
        self.box("met2", x + jog - half, x + jog + half, side, level + 2 * half, trunk)
        return x + jog

    def trunk(self, net, side, distance, entries, direction):
        """A met2 trunk over its branches, a two-cut via group at the centre and a met1 tail to the label."""
        left = min(entries + [self.centre - VIA_STEP]) - BRANCH // 2
        right = max(entries + [self.centre + VIA_STEP]) + BRANCH // 2
        self.box("met2", left, right, side, distance, distance + BRANCH)
        middle = distance + BRANCH // 2
        if not self.change("drop_tail_via", terminal=net):
            for x in (self.centre - VIA_STEP // 2, self.centre + VIA_STEP // 2):
                self.box("via", x - VIA // 2, x + VIA // 2, side, middle - VIA // 2, middle + VIA // 2)
        longer = self.change("tail", terminal=net)
        label = self.centre + direction * (TAIL + (nm(longer["longer"]) if longer else 0))
        self.box("met1", self.centre - direction * VIA_REACH, label + direction * TAIL_END, side,
                 middle - RISER // 2, middle + RISER // 2)
        self.label("met1", net, label, self.y(side, middle))
        for change in self.changes:
            if change["do"] == "extra_label" and change["on"] == net:
                # On the tail at this terminal's label, or on the trunk two via steps from its centre
                x = label if change["metal"] == "met1" else self.centre + 2 * VIA_STEP
                self.canvas.label(change["metal"], change["text"], x, self.y(side, middle))

    def outward(self, index):
        return 1 if self.column_x(index) >= self.centre else -1

    def draw_sources(self):
        roles = {index: role for index, (net, role) in enumerate(self.columns) if net == "S"}
        inner = [index for index, role in roles.items() if role == "source"]
        reference = max(abs(self.column_x(index) - self.centre) for index in inner)
        trunk = RISER_VIA + TRUNK
        entries = []
        for index, role in roles.items():
            if role == "outer" and not self.outer:
                continue
            via = self.riser(index, "source")
            jog = 0
            if role == "source":
                jog = self.outward(index) * jog_for(reference - abs(self.column_x(index) - self.centre))
            entries.append(self.branch(index, "source", via, trunk, jog))
        bridge = self.change("bridge")
        if bridge:
            first, second = (self.column_x(index) for index in bridge["columns"])
            self.box("met1", first, second, "source", *BRIDGE)
        self.trunk("S", "source", trunk, entries, -1)

    def draw_drains(self):
        nets = {}
        for index, (net, role) in enumerate(self.columns):
            if role == "drain":
                nets.setdefault(net, []).append(index)
        # The net whose columns lie nearest the centre takes the nearest trunk, so farther branches pass it by
        spread_of = {net: max(abs(self.column_x(index) - self.centre) for index in found)
                     for net, found in nets.items()}
        order = sorted(nets, key=lambda net: spread_of[net])
        farthest = order[-1]
        for number, net in enumerate(order):
            trunk = RISER_VIA + TRUNK + number * TRUNK_STEP
            # A padded branch makes up the trunk steps and the run along its trunk that it lacks
            extra = (len(order) - 1 - number) * TRUNK_STEP + spread_of[farthest]
            entries = []
            for index in nets[net]:
                via = self.riser(index, "drain")
                jog = self.outward(index) * jog_for(extra - abs(self.column_x(index) - self.centre))
                entries.append(self.branch(index, "drain", via, trunk, jog))
            self.trunk(net, "drain", trunk, entries, -1 if number % 2 == 0 else 1)

    def write(self, path):
        self.canvas.layout.write(str(path))


# Running a case
ROW = re.compile(r"^(?P<terminal>\S+)\s+(?P<x>-?[\d.]+)\s+(?P<y>-?[\d.]+)\s+(?P<devices>\S+)\s+(?P<fingers>\d+)\s+"
                 r"(?P<li>[\d.]+)\s+(?P<met1>[\d.]+)\s+(?P<met2>[\d.]+)\s+(?P<licon>\d+)\s+(?P<mcon>\d+)\s+"
                 r"(?P<via>\d+)\s+(?P<ohm>[\d.]+)$")


def write_inputs(case, folder):
    gds, plan = folder / "case.gds", folder / "case.toml"
    Scene(case).write(gds)
    source = case.get("gds", "drawn")
    if source == "missing":
        gds.unlink()
    elif source == "text":
        gds.write_text("cell case\ncolumns S DA S DB S\n")
    elif source == "truncated":
        gds.write_bytes(gds.read_bytes()[:300])
    elif source != "drawn":
        raise AssertionError(f"unknown gds {source}")
    if case.get("floorplan_file") == "missing":
        plan.unlink(missing_ok=True)
    else:
        plan.write_text(case["floorplan"])
    return str(gds), case.get("check_cell", "case"), str(plan)


def table(out):
    return [found.groupdict() for found in map(ROW.match, out.splitlines()) if found]


def load(path):
    return tomllib.loads(path.read_text())


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, run_folder, capsys):
    case = load(path)
    gds, cell, plan = write_inputs(case, run_folder)
    status = routes.main([gds, cell, plan])
    out, err = capsys.readouterr()
    expect = case["expect"]
    if expect == "error":
        assert status == 2, out + err
        assert err.startswith(f"routes ERROR {cell}: "), err
        assert case["message"] in err, err
        assert out == ""
        return
    assert err == "", err
    lines = out.splitlines()
    assert (status, lines[-1]) == ((0, "routes PASS case") if expect == "pass" else (1, "routes REJECTED case")), out
    for phrase in case.get("lines", []):
        assert any(phrase in line for line in lines), f"{phrase!r} not in\n{out}"
    assert len(table(out)) == case.get("paths", 11), out


# Base scene
@pytest.fixture
def base(run_folder):
    case = load(CASE_FOLDER / "matched.toml")
    gds, cell, plan = write_inputs(case, run_folder)
    out = io.StringIO()
    passed = routes.run(gds, cell, plan, out=out)
    return Scene(case), passed, out.getvalue()


def row_at(rows, terminal, x_um):
    found = [row for row in rows if row["terminal"] == terminal and float(row["x"]) == pytest.approx(x_um, abs=5e-4)]
    assert len(found) == 1, rows
    return found[0]


def test_hand_calculation(base):
    # The inner source column left of the centre has a straight branch 2 column pitches from the trunk's tail via
    scene, passed, out = base
    assert passed, out
    index = 3
    distance = scene.centre - scene.column_x(index)
    squares, _groups, ohm = scene.straight_source(distance)
    row = row_at(table(out), "S", scene.column_x(index) / 1000)
    assert float(row["ohm"]) == pytest.approx(ohm, abs=0.002), (row, ohm)
    for layer in ("li", "met1", "met2"):
        assert float(row[layer]) == pytest.approx(squares[layer], abs=0.01), (layer, row, squares)
    assert int(row["licon"]) == 6 and int(row["mcon"]) == 6 and int(row["via"]) == 4, row

    # By hand: 6 licons, 6 mcons and two via groups of two. The mcons and licons share their middle, 1000 nm from
    # the row edge, so the column's li adds nothing. On met1, 1000 nm of strip from the row edge to the middle of
    # the mcons, 2000 nm of riser from its via group's centre and 2000 nm of tail from the trunk's via group to the
    # label. On met2, 2500 nm of branch from the via group's centre to the trunk, 2580 nm along the trunk to its
    # via group and 160 nm across a trunk 13220 nm long.
    by_hand = (185 / 6 + 9.3 / 6 + 2 * 4.5 / 2 + 0.125 * (1000 / 230 + 2000 / 260 + 2000 / 260)
               + 0.125 * (2500 / 320 + 2580 / 320 + 160 / 13220))
    assert float(row["ohm"]) == pytest.approx(by_hand, rel=0.01)


def test_base_table(base):
    scene, _passed, out = base
    rows = table(out)
    sources = [row for row in rows if row["terminal"] == "S"]
    assert len(sources) == 7 and len(rows) == 11
    by_fingers = {}
    for row in sources:
        by_fingers.setdefault(int(row["fingers"]), []).append(row)
    assert sorted((count, len(found)) for count, found in by_fingers.items()) == [(0, 2), (1, 2), (2, 3)]
    assert all(row["devices"] == "-" for row in by_fingers[0])
    assert [row["devices"] for row in by_fingers[1]] == ["G:DA", "G:DA"]
    assert sorted(row["devices"] for row in by_fingers[2]) == ["G:DA+G:DB", "G:DA+G:DB", "G:DB"]

    # End columns: twice the inner resistance, through their li piece and its two mcons
    inner = [float(row["ohm"]) for row in by_fingers[2]]
    end = scene.straight_source(scene.centre - scene.column_x(1), (scene.piece_width, scene.piece_length))[2]
    for row in by_fingers[1]:
        assert float(row["ohm"]) == pytest.approx(end, rel=0.001)
        assert float(row["ohm"]) == pytest.approx(2 * inner[0], rel=0.005)
        assert float(row["li"]) == pytest.approx(scene.piece_length / scene.piece_width, abs=0.01)
        assert int(row["mcon"]) == 8
    assert max(inner) - min(inner) < 0.01
    drops = dict(re.findall(r"^(G:D[AB]): mean source drop ([\d.]+) ohm over 4 fingers$", out, re.M))
    assert float(drops["G:DA"]) == pytest.approx(float(drops["G:DB"]), rel=0.001)
    assert float(drops["G:DB"]) == pytest.approx(2 * inner[0], rel=0.001)


def test_command_line(run_folder):
    case = load(CASE_FOLDER / "matched.toml")
    gds, cell, plan = write_inputs(case, run_folder)
    done = subprocess.run([sys.executable, "-m", "levrik.check.routes", gds, cell, plan], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    out = io.StringIO()
    routes.run(gds, cell, plan, out=out)
    assert (done.returncode, done.stdout, done.stderr) == (0, out.getvalue(), "")
    done = subprocess.run([sys.executable, "-m", "levrik.check.routes", gds, "absent", plan], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.startswith("routes ERROR absent: ")


def test_command_line_needs_three_arguments(capsys):
    with pytest.raises(SystemExit) as stopped:
        routes.main(["group.gds", "group"])
    assert stopped.value.code == 2
    assert "floorplan" in capsys.readouterr().err


# The library's group cells
def check_cell(name, folder):
    """(the check's report, its verdict, the router's route report) of one library cell drawn into folder."""
    generator, parameters = library.CELLS[name]
    drawn = generator(**parameters, name=name)
    gds = folder / f"{name}.gds"
    drawn.write_gds(gds)
    out = io.StringIO()
    passed = routes.run(str(gds), name, str(ROOT / "floorplan" / f"{name}.toml"), out=out)
    return out.getvalue(), passed, drawn.routes


@pytest.mark.parametrize("cell", GROUP_CELLS)
def test_library_cell_passes(cell, run_folder):
    out, passed, _report = check_cell(cell, run_folder)
    assert passed and out.splitlines()[-1] == f"routes PASS {cell}", out


@pytest.mark.parametrize("cell", GROUP_CELLS)
def test_library_cell_agrees_with_the_router(cell, run_folder):
    out, _passed, report = check_cell(cell, run_folder)
    rows = report_rows(report)
    checked = [row for row in table(out) if int(row["fingers"])]

    # Paths by terminal and column x. Rows stack upward from row 0, so the check's path heights in order give the
    # router's row numbers where one x occurs in two rows.
    heights = sorted({row["y"] for row in checked}, key=float)
    assert len(heights) == len({path["row"] for path in rows["path"]}), (heights, report)
    used = []
    for path in rows["path"]:
        found = [index for index, row in enumerate(checked)
                 if row["terminal"] == path["terminal"] and row["x"] == path["column_x_um"]]
        if len(found) > 1:
            found = [index for index in found if checked[index]["y"] == heights[int(path["row"])]]
        assert len(found) == 1, (path, out)
        used += found
        row = checked[found[0]]
        assert set(row["devices"].split("+")) == set(path["device"].split("+")), (path, row)
        assert row["fingers"] == path["fingers"], (path, row)
        for layer in ("li", "met1", "met2"):
            assert float(row[layer]) == pytest.approx(float(path[f"{layer}_sq"]), abs=0.05), (layer, path, row)
        assert [row[kind] for kind in ("licon", "mcon", "via")] == [path[kind] for kind in ("licon", "mcon", "via")]
        assert float(row["ohm"]) == pytest.approx(float(path["ohm"]), rel=0.001), (path, row)
    assert sorted(used) == list(range(len(checked))), out

    # Mean source drops, of the devices with a traced source only
    drops = {name: (float(ohm), fingers) for name, ohm, fingers
             in re.findall(r"^(\S+): mean source drop ([\d.]+) ohm over (\d+) fingers?$", out, re.M)}
    router = {row["device"]: (float(row["ohm"]), row["fingers"]) for row in rows["mean_drop"]}
    assert sorted(drops) == sorted(router), out
    for device, (ohm, fingers) in router.items():
        assert drops[device][0] == pytest.approx(ohm, rel=0.001), (device, drops[device], ohm)
        assert drops[device][1] == fingers, (device, drops[device], fingers)


def test_library_cell_judges_two_source_nets_together(run_folder):
    # A 0.3 um wide piece 4 um long over the middle of SB's 0.14 um crossing takes about 2000 / 140 - 2000 / 300 =
    # 7.6 squares of met1 off both halves of every SB path, which leaves the SB paths alike and apart from S
    cell = "nfet_mirror_bcbabdb_bdbabcb_sb"
    generator, parameters = library.CELLS[cell]
    drawn = generator(**parameters, name=cell)
    x, y = drawn.terminals["SB"]
    drawn.cell.shapes(drawn.layout.layer(68, 20)).insert(db.Box(x - 150, y - 2000, x + 150, y + 2000))
    gds = run_folder / f"{cell}.gds"
    drawn.write_gds(gds)
    out = io.StringIO()
    assert not routes.run(str(gds), cell, str(ROOT / "floorplan" / f"{cell}.toml"), out=out)
    found = re.search(r"^source paths feeding 1 finger: worst difference ([\d.]+) squares on met1 between (SB?) at .* "
                      r"and (SB?) at ", out.getvalue(), re.M)
    assert found and float(found.group(1)) == pytest.approx(7.6, abs=0.3), out.getvalue()
    assert {found.group(2), found.group(3)} == {"S", "SB"}


# Squares in one conductor
def polygon_of(*boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*box))
    found = list(region.merged().each())
    assert len(found) == 1
    return found[0]


def squares(polygon, entry, leaving, layer="met2"):
    """Squares from entry to leaving, each a label point (x, y) or a cut group's box (left, bottom, right, top)."""
    conductors = routes.Conductors.__new__(routes.Conductors)
    conductors.nodes = [routes.Node(layer, polygon)]
    ends = [end if len(end) == 4 else (*end, *end) for end in (entry, leaving)]
    return conductors.squares(0, *ends)


def test_squares_of_a_straight_wire():
    # 3000 nm of a 300 nm wide wire is 10 squares, either way along it and either way up
    assert squares(polygon_of((0, 0, 3000, 300)), (0, 150), (3000, 150)) == pytest.approx(10)
    assert squares(polygon_of((0, 0, 300, 3000)), (150, 3000), (150, 0)) == pytest.approx(10)


def test_squares_between_two_cuts():
    # Cuts of 170 nm at 2400 nm centre to centre on a 300 nm wide wire are 8 squares apart
    wire = polygon_of((0, 0, 3000, 300))
    first, second = (215, 65, 385, 235), (2615, 65, 2785, 235)
    assert squares(wire, first, second) == pytest.approx(2400 / 300)
    assert squares(wire, second, first) == pytest.approx(2400 / 300)
    # A label counts from its own point
    assert squares(wire, (0, 150), second) == pytest.approx(2700 / 300)


def test_squares_of_a_riser_to_a_column_of_mcons():
    # A 260 nm riser below the row edge at y = 0 and a 230 nm strip over the column: from the via's centre at
    # -2000 to the row edge on the riser, then 1000 nm on the strip to the middle of the mcons
    met1 = polygon_of((-130, -2130, 130, 0), (-115, -45, 115, 2045))
    via, mcons = (-75, -2075, 75, -1925), (-85, 15, 85, 1985)
    assert squares(met1, via, mcons, "met1") == pytest.approx(2000 / 260 + 1000 / 230)
    assert squares(met1, mcons, via, "met1") == pytest.approx(2000 / 260 + 1000 / 230)


def test_squares_of_a_column_strip_are_none():
    # The li strip of a column runs from its mcons to its licons, which overlap it along the column
    li = polygon_of((-85, -15, 85, 2015))
    mcons, licons = (-85, 15, 85, 1985), (-85, 65, 85, 1935)
    assert squares(li, mcons, licons, "li") == 0
    assert squares(li, licons, mcons, "li") == 0


def test_squares_between_offset_groups_in_one_slab():
    # Centre to centre, 900 nm along and 1400 nm up a 2000 nm square plate, the same either way
    plate = polygon_of((0, 0, 2000, 2000))
    first, second = (100, 100, 300, 300), (1000, 1500, 1200, 1700)
    assert squares(plate, first, second) == pytest.approx(900 / 2000 + 1400 / 2000)
    assert squares(plate, second, first) == pytest.approx(900 / 2000 + 1400 / 2000)


def test_squares_of_an_l():
    # Up 2200 nm in a 200 nm wide leg to the foot, then 1900 nm along and 100 nm up a foot 200 nm wide and 2000 nm
    # long: 2200/200 + 1900/200 + 100/2000 = 20.55 squares, and the same backwards
    polygon = polygon_of((0, 0, 200, 2200), (0, 2200, 2000, 2400))
    assert squares(polygon, (100, 0), (2000, 2300)) == pytest.approx(20.55)
    assert squares(polygon, (2000, 2300), (100, 0)) == pytest.approx(20.55)
    # With a cut at each end, from the centre of the lower one 2075 nm up to the foot, then from the middle of the
    # foot's lower edge 1675 nm along and 100 nm up to the centre of the cut at the foot's end
    lower, end = (25, 50, 175, 200), (1700, 2225, 1850, 2375)
    assert squares(polygon, lower, end) == pytest.approx(2075 / 200 + 1675 / 200 + 100 / 2000)
    assert squares(polygon, end, lower) == pytest.approx(2075 / 200 + 1675 / 200 + 100 / 2000)


def test_squares_of_a_trunk_and_its_branches():
    # A 6000 nm trunk 320 nm wide with a branch below at x = -2000 and one above at x = 1000:
    # the lower branch 2000/320, the trunk 3000/320 along and 320/6000 across, the upper branch 1680/320 to its end
    polygon = polygon_of((-3000, 0, 3000, 320), (-2160, -2000, -1840, 0), (840, 320, 1160, 2000))
    assert squares(polygon, (-2000, -2000), (1000, 2000)) == pytest.approx((2000 + 3000 + 1680) / 320 + 320 / 6000)


def test_squares_refuse_a_hole():
    polygon = db.Polygon(db.Box(0, 0, 3000, 3000))
    polygon.insert_hole(db.Box(1000, 1000, 2000, 2000))
    with pytest.raises(CheckError, match="has a hole"):
        routes.slabs_of(polygon, "met1")


# Worst difference
def path(name, x, met1=0.0, via=4):
    found = routes.Path("S", "source", 0, x, 0, {"li": 0.0, "met1": met1, "met2": 0.0},
                        {"licon_n": 6, "licon_p": 0, "mcon": 6, "via": via}, 0.0)
    found.name = name
    return found


def test_worst_difference_in_both_orders():
    worst = routes.worst_difference([path("P1", 1, met1=10), path("P2", 2, met1=11.5), path("P3", 3, met1=10.2)])
    assert (worst.first.name, worst.second.name, worst.what) == ("P1", "P2", "met1")
    assert worst.size == pytest.approx(1.5) and worst.over()
    worst = routes.worst_difference([path("P1", 1, met1=11.5), path("P2", 2, met1=10.2), path("P3", 3, met1=10)])
    assert (worst.first.name, worst.second.name) == ("P1", "P3")
    worst = routes.worst_difference([path("P1", 1, met1=10), path("P2", 2, met1=10.5), path("P3", 3, met1=9.9)])
    assert (worst.first.name, worst.second.name) == ("P2", "P3")
    assert worst.size == pytest.approx(0.6) and not worst.over()


def test_worst_difference_at_the_square_limit():
    assert not routes.worst_difference([path("P1", 1, met1=10), path("P2", 2, met1=11)]).over()
    assert routes.worst_difference([path("P1", 1, met1=10), path("P2", 2, met1=11.01)]).over()


def test_worst_difference_puts_a_cut_above_squares():
    worst = routes.worst_difference([path("P1", 1, met1=10), path("P2", 2, met1=10.9, via=3)])
    assert (worst.what, worst.size, worst.over()) == ("via", 1, True)
    assert "worst difference 1 via cut between P1 and P2" in worst.spell()
    worst = routes.worst_difference([path("P1", 1, met1=10, via=3), path("P2", 2, met1=12, via=4)])
    assert worst.what == "via"


# Mean source drops
def test_drops_in_both_orders():
    pair = Matched("mirror", ("G:DA", "G:DB"))
    line, within = routes.compare_drops(pair, {"G:DA": 101.05, "G:DB": 100.0})
    assert not within and "1.050 % between G:DB and G:DA, over the 1 % limit" in line
    line, within = routes.compare_drops(pair, {"G:DA": 100.0, "G:DB": 101.05})
    assert not within and "1.050 % between G:DA and G:DB" in line
    line, within = routes.compare_drops(pair, {"G:DA": 100.0, "G:DB": 100.95})
    assert within and "0.950 % between G:DA and G:DB, within the 1 % limit" in line


def test_drops_of_three_devices_take_the_extremes():
    three = Matched("mirror", ("G:DA", "G:DB", "G:DC"))
    line, within = routes.compare_drops(three, {"G:DA": 100.5, "G:DB": 101.2, "G:DC": 100.0})
    assert not within and "1.200 % between G:DC and G:DB" in line


def test_drops_of_a_set_without_traced_sources():
    line, within = routes.compare_drops(Matched("cascode row", ("GC:DA", "GC:DB")), {"G:DA": 1.0})
    assert within and line.startswith("cascode row: no source path reaches its devices")
    with pytest.raises(CheckError, match="device GC:DB of matched set cascode row has no source column"):
        routes.compare_drops(Matched("cascode row", ("GC:DA", "GC:DB")), {"GC:DA": 1.0})
