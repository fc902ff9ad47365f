import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from levrik import library
from levrik.check import rings
from levrik.devices import mos
from levrik.draw import Canvas
from levrik.groups import guard_ring
from conftest import ROOT, group_floorplans

CASES = sorted((ROOT / "tests" / "cases" / "rings").glob("*.toml"))
GROUP_CELLS = group_floorplans()
FAULT = re.compile(r"^ring (.+?): (missing|open|untapped|on net)\b")

# GDS layer and datatype, written out here so that the test does not read them from the code under test
LAYERS = {"tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
          "met2": (69, 20), "met2_label": (69, 5), "psdm": (94, 20), "nsdm": (93, 44)}
RING_LAYERS = ("tap", "licon", "li", "mcon", "met1", "psdm", "nsdm")
IMPLANT_ENCLOSURE = 125
CONTACT, CONTACT_STEP, PITCH = 170, 360, 550
VIA, STRAP = 150, 320


def um(value):
    return round(value * 1000)


def snap_out(box):
    return db.Box(box.left - box.left % 5, box.bottom - box.bottom % 5,
                  box.right + (-box.right) % 5, box.top + (-box.top) % 5)


# Scene drawing
class Scene:
    def __init__(self, case):
        self.canvas = Canvas("case")
        self.layout, self.cell = self.canvas.layout, self.canvas.cell
        self.boxes, self.rings = {}, {}
        for spec in case.get("transistor", []):
            self.transistor(spec)
        for spec in case.get("ring", []):
            self.ring(spec)
        for spec in case.get("strap", []):
            self.strap(spec)
        for change in case.get("change", []):
            self.change(change)

    def shapes(self, name):
        return self.cell.shapes(self.layout.layer(*LAYERS[name]))

    def transistor(self, spec):
        """A transistor without its tap strip, pasted flat with its labels renamed by the case."""
        drawn = mos.draw(spec["kind"], spec.get("w", 1), spec.get("l", 0.5), tap=False, name=spec["name"])
        dx, dy = um(spec["at"][0]), um(spec["at"][1])
        renamed = {"G": spec["gate"], "D": spec["drain"], "S": spec["source"]}
        for index in drawn.layout.layer_indexes():
            info = drawn.layout.get_info(index)
            target = self.cell.shapes(self.layout.layer(info.layer, info.datatype))
            for shape in drawn.cell.shapes(index).each():
                if shape.is_text():
                    target.insert(db.Text(renamed[shape.text.string], db.Trans(shape.text.x + dx, shape.text.y + dy)))
                else:
                    target.insert(shape.polygon.moved(dx, dy))
        self.boxes[spec["name"]] = drawn.cell.bbox().moved(dx, dy)

    def ring(self, spec):
        around = db.Box()
        for name in spec["around"]:
            around += self.boxes[name]
        hole = snap_out(around.enlarged(um(spec.get("margin", 1)), um(spec.get("margin", 1))))
        drawn = guard_ring.draw(self.canvas, spec["kind"], hole)
        self.rings[spec["name"]] = drawn
        self.boxes[spec["name"]] = drawn.marker
        if spec.get("net"):
            line = drawn.centreline()
            self.canvas.label("met1", spec["net"], line.center().x - line.center().x % 5, line.bottom)

    def strap(self, spec):
        """A met2 strap from outside the rings across their left sides, with a via onto each, labelled at its far end."""
        lines = [self.rings[name].centreline() for name in spec["rings"]]
        y = lines[0].center().y
        y -= y % 5
        left, right = min(line.left for line in lines) - 1000, max(line.left for line in lines) + STRAP // 2
        self.canvas.box("met2", left, y - STRAP // 2, right, y + STRAP // 2)
        for line in lines:
            self.canvas.box("via", line.left - VIA // 2, y - VIA // 2, line.left + VIA // 2, y + VIA // 2)
        self.canvas.label("met2", spec["net"], left + STRAP // 2, y)

    # Faults
    def band(self, name):
        ring = self.rings[name]
        return db.Region(ring.outer) - db.Region(ring.inner)

    def side(self, name, side):
        """(the side's band between its corner contact centres, its start and end along the side, True if upright)"""
        ring = self.rings[name]
        line, outer, inner = ring.centreline(), ring.outer, ring.inner
        if side in ("bottom", "top"):
            low, high = (outer.bottom, inner.bottom) if side == "bottom" else (inner.top, outer.top)
            return db.Box(line.left, low, line.right, high), line.left, line.right, False
        low, high = (outer.left, inner.left) if side == "left" else (inner.right, outer.right)
        return db.Box(low, line.bottom, high, line.top), line.bottom, line.top, True

    def side_cuts(self, name, side):
        """The licon and mcon cuts of one side between its corner contacts, by their centre along the side."""
        across, start, end, vertical = self.side(name, side)
        found = []
        for layer in ("licon", "mcon"):
            for shape in self.shapes(layer).each():
                box = shape.bbox()
                centre = box.center().y if vertical else box.center().x
                if across.contains(box.center()) and start < centre < end:
                    found.append((layer, shape, centre))
        return found

    def cut_box(self, name, side, middle, width):
        across, _start, _end, vertical = self.side(name, side)
        half = width // 2
        if vertical:
            return db.Box(across.left - 5, middle - half, across.right + 5, middle + half)
        return db.Box(middle - half, across.bottom - 5, middle + half, across.top + 5)

    def contact(self, name, side, centre):
        _across, _start, _end, vertical = self.side(name, side)
        line = self.rings[name].centreline()
        fixed = (line.left if side == "left" else line.right) if vertical else (line.bottom if side == "bottom" else line.top)
        x, y = (fixed, centre) if vertical else (centre, fixed)
        half = CONTACT // 2
        for layer in ("licon", "mcon"):
            self.canvas.box(layer, x - half, y - half, x + half, y + half)

    def subtract(self, layer, region):
        shapes = self.shapes(layer)
        kept = db.Region(shapes) - region
        shapes.clear()
        shapes.insert(kept)

    def change(self, change):
        name = change["ring"]
        if change["do"] == "drop":
            band = self.band(name)
            for layer in RING_LAYERS:
                grown = band.sized(IMPLANT_ENCLOSURE) if layer in ("psdm", "nsdm") else band
                self.subtract(layer, grown)
        elif change["do"] == "cut":
            # A cut midway between the two contacts around a point of the side, so that no contact is lost
            _across, start, end, _vertical = self.side(name, change["side"])
            point = start + (end - start) * change["at"]
            centres = sorted({start, end} | {centre for _layer, _shape, centre in self.side_cuts(name, change["side"])})
            before = max(centre for centre in centres if centre <= point)
            after = min(centre for centre in centres if centre > point)
            middle = (before + after) // 2
            middle -= middle % 5
            box = self.cut_box(name, change["side"], middle, um(change["width"]))
            for layer in change["layers"]:
                self.subtract(layer, db.Region(box))
        elif change["do"] == "strip":
            for layer, shape, _centre in self.side_cuts(name, change["side"]):
                self.shapes(layer).erase(shape)
        elif change["do"] == "respace":
            # Contacts at the tightest step from one corner, with one gap of the given size next to that corner
            _across, start, end, _vertical = self.side(name, change["side"])
            for layer, shape, _centre in self.side_cuts(name, change["side"]):
                self.shapes(layer).erase(shape)
            offsets = [um(change["gap"])]
            while (end - start) - offsets[-1] > PITCH:
                offsets.append(offsets[-1] + CONTACT_STEP)
            for offset in offsets:
                self.contact(name, change["side"], start + offset if change["at"] == "start" else end - offset)
        elif change["do"] == "clear":
            for layer in change["layers"]:
                self.subtract(layer, self.band(name))
        else:
            raise AssertionError(f"unknown change {change['do']}")

    def write(self, path):
        self.layout.write(str(path))


def run_check(capsys, gds, cell, plan):
    status = rings.main([str(gds), cell, str(plan)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def faults(out):
    return sorted(f"{match.group(1)}: {match.group(2)}" for match in map(FAULT.match, out.splitlines()) if match)


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, run_folder, capsys):
    case = tomllib.loads(path.read_text())
    gds, plan = run_folder / "case.gds", run_folder / "case.toml"
    plan.write_text(case["floorplan"])
    source = case.get("gds", "drawn")
    if source == "drawn":
        Scene(case).write(gds)
    elif source == "text":
        gds.write_text("cell case\nend\n")
    elif source != "missing":
        raise AssertionError(f"unknown gds {source}")
    status, out, err = run_check(capsys, gds, case.get("check_cell", "case"), plan)

    expect = case["expect"]
    if expect == "error":
        assert status == 2, out + err
        assert err.startswith(f"rings ERROR {case.get('check_cell', 'case')}: ")
        assert case["message"] in err
        assert "PASS" not in out
    elif expect == "pass":
        assert (status, err) == (0, ""), out + err
        assert out.splitlines()[-1] == "rings PASS case"
        assert faults(out) == []
    else:
        assert status == 1, out + err
        assert out.splitlines()[-1] == "rings FAIL case"
        assert faults(out) == sorted(case["faults"]), out


# Library group cells
@pytest.fixture(scope="module")
def group_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings_library")
    library.build(GROUP_CELLS, folder)
    return folder / "gds"


@pytest.mark.parametrize("cell", GROUP_CELLS)
def test_library_group_passes(cell, group_gds, capsys):
    status, out, err = run_check(capsys, group_gds / f"{cell}.gds", cell, ROOT / "floorplan" / f"{cell}.toml")
    assert (status, err) == (0, ""), out + err
    assert out.splitlines()[-1] == f"rings PASS {cell}"
    assert re.search(r"^ring guard: (ptap|ntap) loop .* closed, .* met1 on B \(\d+ contacts\)$", out, re.M), out


def library_cell(group_gds, cell):
    layout = db.Layout()
    layout.read(str(group_gds / f"{cell}.gds"))
    return layout, layout.cell(cell)


def test_library_group_ring_dropped(group_gds, run_folder, capsys):
    layout, cell = library_cell(group_gds, "nfet_mirror_abba")
    tap = db.Region(cell.shapes(layout.layer(*LAYERS["tap"]))).merged()
    loop = next(iter(tap.each()))
    band = db.Region(loop)
    for layer in ("tap", "licon", "li", "mcon", "met1", "psdm"):
        shapes = cell.shapes(layout.layer(*LAYERS[layer]))
        kept = db.Region(shapes) - band.sized(IMPLANT_ENCLOSURE if layer == "psdm" else 0)
        shapes.clear()
        shapes.insert(kept)
    layout.write(str(run_folder / "dropped.gds"))
    status, out, _err = run_check(capsys, run_folder / "dropped.gds", "nfet_mirror_abba",
                                  ROOT / "floorplan" / "nfet_mirror_abba.toml")
    assert status == 1
    assert faults(out) == ["guard: missing"], out


def test_library_group_label_cut_from_ring(group_gds, run_folder, capsys):
    # The via under the B label is the only metal path from the label to the ring
    layout, cell = library_cell(group_gds, "nfet_mirror_abba")
    texts = cell.shapes(layout.layer(*LAYERS["met2_label"])).each(db.Shapes.STexts)
    label = next(shape.text for shape in texts if shape.text.string == "B")
    vias = cell.shapes(layout.layer(*LAYERS["via"]))
    under = [shape for shape in vias.each() if shape.bbox().contains(db.Point(label.x, label.y))]
    assert len(under) == 1
    vias.erase(under[0])
    layout.write(str(run_folder / "cut.gds"))
    status, out, _err = run_check(capsys, run_folder / "cut.gds", "nfet_mirror_abba",
                                  ROOT / "floorplan" / "nfet_mirror_abba.toml")
    assert status == 1
    assert faults(out) == ["guard: on net"], out


def test_command_line(group_gds):
    cell = "nfet_pair_abba_baab"
    command = [sys.executable, "-m", "levrik.check.rings", str(group_gds / f"{cell}.gds"), cell,
               str(ROOT / "floorplan" / f"{cell}.toml")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-1] == f"rings PASS {cell}"
    done = subprocess.run(command[:4] + ["absent"] + command[5:], cwd=ROOT, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 2
    assert done.stderr.startswith("rings ERROR absent: ")
