import re

import klayout.db as db
import numpy
import pytest

from levrik import library
from levrik.check import floorplan
from levrik.groups.mirror import mirror
from levrik.groups.pair import pair
from conftest import ROOT
from gds_files import read_back
from route_reports import report_rows

GROUP_CELLS = [name for name, (generator, _) in library.CELLS.items() if generator in (mirror, pair)]
SIGNOFF = ROOT / "build" / "signoff" / "library"

# Kit figures written out here, so that the hand calculation does not read them from the code under test:
# Magic's sky130A extraction style gives met1 and met2 0.125 ohm/sq, 185 ohm a licon on MV n-diffusion,
# 9.3 ohm an mcon, 4.5 ohm a via and 114 ohm/sq for MV n-diffusion
METAL_SHEET, LICON_N, MCON, VIA_CUT, MV_NDIFF = 0.125, 185.0, 9.3, 4.5, 114.0
RISER, TRACK = 260, 320
LAYERS = {"diff": (65, 20), "licon": (66, 44), "mcon": (67, 44), "via": (68, 44), "met1_label": (68, 5)}


def report_of(drawn):
    return report_rows(drawn.routes)


@pytest.fixture(scope="module")
def reports():
    return {name: report_of(generator(**parameters, name=name))
            for name, (generator, parameters) in library.CELLS.items() if name in GROUP_CELLS}


# The written report
@pytest.mark.parametrize("cell", GROUP_CELLS)
def test_paths_alike_in_each_class(reports, cell):
    classes = {}
    for row in reports[cell]["path"]:
        role = "source" if row["terminal"].startswith("S") else "drain"
        classes.setdefault((role, row["fingers"]), []).append(row)
    assert ("drain", "2") in classes and ("source", "1") in classes
    for members in classes.values():
        for layer in ("li_sq", "met1_sq", "met2_sq"):
            values = [float(row[layer]) for row in members]
            assert max(values) - min(values) <= 0.05, (layer, values)
        assert len({(row["licon"], row["mcon"], row["via"]) for row in members}) == 1


@pytest.mark.parametrize("cell", GROUP_CELLS)
def test_end_columns_double_the_inner_branch(reports, cell):
    paths = [row for row in reports[cell]["path"] if row["terminal"].startswith("S")]
    ends = [float(row["ohm"]) for row in paths if row["fingers"] == "1"]
    inner = [float(row["ohm"]) for row in paths if row["fingers"] == "2"]
    if inner:
        assert max(ends) / min(inner) == pytest.approx(2, rel=0.005)
    drops = [float(row["ohm"]) for row in reports[cell]["mean_drop"]]
    assert (max(drops) - min(drops)) / min(drops) < 0.002


def test_terminal_resistance_is_the_paths_in_parallel(reports):
    # nfet_mirror_abba: each drain reaches its device through two equal paths
    rows = reports["nfet_mirror_abba"]
    path = {row["terminal"]: float(row["ohm"]) for row in rows["path"] if row["terminal"] == "DA"}["DA"]
    terminal = {(row["device"], row["terminal"]): float(row["ohm"]) for row in rows["terminal"]}
    assert terminal[("G:DA", "DA")] == pytest.approx(path / 2, abs=0.002)


# Hand calculation of one path
def centre(box):
    return (box.left + box.right) // 2, (box.bottom + box.top) // 2


def test_drain_path_by_hand(run_folder):
    drawn = mirror("nfet_g5v0d10v5", w=2, l=2, pattern="ABBA", name="nfet_mirror_abba")
    layout, cell = read_back(drawn, run_folder)

    def boxes(name):
        return [shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).each()]

    label = next(text for text in db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS["met1_label"]))).each()
                 if text.string == "DA")
    rows = report_of(drawn)
    path = next(row for row in rows["path"] if row["terminal"] == "DA")
    column_x = round(float(path["column_x_um"]) * 1000)
    diffusion = boxes("diff")[0]

    # The tail's via on the trunk, and the column's via, mcons and licons
    tail_via = max((centre(box) for box in boxes("via") if centre(box)[0] == label.x and centre(box)[1] < label.y),
                   key=lambda point: point[1])
    column_via = min((centre(box) for box in boxes("via") if centre(box)[0] == column_x
                      and centre(box)[1] > diffusion.top), key=lambda point: point[1])
    mcons = [box for box in boxes("mcon") if centre(box)[0] == column_x and diffusion.contains(box.center())]
    licons = [box for box in boxes("licon") if centre(box)[0] == column_x and diffusion.contains(box.center())]
    assert (len(mcons), len(licons)) == (6, 6)
    mcon_middle = (min(box.bottom for box in mcons) + max(box.top for box in mcons)) / 2

    # Squares from cut centre to cut centre: the tail and the riser on met1, the trunk run and the leg on met2
    met1 = (label.y - tail_via[1]) / RISER + (column_via[1] - mcon_middle) / RISER
    met2 = abs(column_x - label.x) / TRACK + (tail_via[1] - TRACK / 2 - column_via[1]) / TRACK
    by_hand = LICON_N / 6 + MCON / 6 + 2 * VIA_CUT + METAL_SHEET * (met1 + met2)

    # Written with 45.94 ohm in the report and 45.94 by hand, 12.6 met1 and 23.8 met2 squares, 41.4 ohm in cuts
    assert float(path["met1_sq"]) == pytest.approx(met1, abs=0.01)
    assert float(path["met2_sq"]) == pytest.approx(met2, abs=0.02)
    assert float(path["ohm"]) == pytest.approx(by_hand, rel=0.01)


# Magic's extraction with resistance
class Network:
    """One net's resistors from Magic's resistance extraction that signoff leaves for a cell with parasitics = "rc".

    Magic gives a device whose source and drain lie on one net a single node for both, which joins the diffusion
    on either side of a dummy that is off. Each resistor on such a node gets an end of its own instead.
    """

    def __init__(self, cell, net):
        extracted = SIGNOFF / "cells" / cell / "rc" / "flat.res.ext"
        netlist = SIGNOFF / "netlists" / f"{cell}.spice"
        assert extracted.is_file() and netlist.is_file(), f"no extraction of {cell}; make test runs signoff's pex first"
        names = dict(re.findall(r"\b([A-Z]+)__(label\d+x)", netlist.read_text()))
        names = {label: port for port, label in names.items()}
        text = extracted.read_text()
        self.port = next(label for label, port in names.items() if port == net)
        devices = []
        for line in text.splitlines():
            if line.startswith("device"):
                _bulk, gate, first, second = re.findall(r'"([^"]*)"', line)[:4]
                devices.append((names[gate.split(".")[0]], first, second))
        dummy = {node for gate, *ends in devices if gate == "B" for node in ends}
        active = {node for gate, *ends in devices if gate != "B" for node in ends}
        split = dummy - active
        self.resistors = []
        for number, (first, second, ohm) in enumerate(re.findall(r'^resist "([^"]*)" "([^"]*)" (\S+)', text, re.M)):
            if self.port not in (first.split(".")[0], second.split(".")[0]):
                continue
            first, second = (f"{node}#{number}" if node in split else node for node in (first, second))
            self.resistors.append((first, second, float(ohm)))
        # Each finger on this net: (its node, gate, the net at its other end)
        self.fingers = []
        for gate, first, second in devices:
            for node, other in ((first, second), (second, first)):
                if gate != "B" and node.split(".")[0] == self.port:
                    self.fingers.append((node, gate, names.get(other.split(".")[0], other.split(".")[0])))

    def voltages(self, currents):
        """Node voltages with the port grounded and currents {node: ampere} drawn into the net at its nodes."""
        nodes = sorted({node for first, second, _ in self.resistors for node in (first, second)} - {self.port})
        index = {node: number for number, node in enumerate(nodes)}
        matrix = numpy.zeros((len(nodes), len(nodes)))
        for first, second, ohm in self.resistors:
            for node, other in ((first, second), (second, first)):
                if node in index:
                    matrix[index[node], index[node]] += 1 / ohm
                    if other in index:
                        matrix[index[node], index[other]] -= 1 / ohm
        drawn = numpy.zeros(len(nodes))
        for node, ampere in currents.items():
            drawn[index[node]] += ampere
        # Dead ends left by the split nodes carry no current, so a least-squares solve treats them as open
        solved = numpy.linalg.lstsq(matrix, drawn, rcond=None)[0]
        return dict(zip(nodes, solved))

    def resistance(self, nodes):
        """Resistance from the port to nodes tied together, every other node open."""
        tied = Network.__new__(Network)
        tied.port = self.port
        tied.resistors = [tuple("tied" if node in nodes else node for node in (first, second)) + (ohm,)
                          for first, second, ohm in self.resistors]
        return tied.voltages({"tied": 1.0})["tied"]


def test_network_by_hand(tmp_path, monkeypatch):
    # 10 ohm from the port to a node, then 30 and 60 ohm in parallel on to the target: 10 + 20 = 30 ohm
    network = Network.__new__(Network)
    network.port = "P"
    network.resistors = [("P", "n", 10.0), ("n", "t", 30.0), ("n", "t", 60.0), ("n", "open", 5.0)]
    assert network.resistance(["t"]) == pytest.approx(30.0)
    # Two targets tied together: 10 ohm to the node, then 20 and 5 ohm in parallel
    assert network.resistance(["t", "open"]) == pytest.approx(10 + 1 / (1 / 20 + 1 / 5))
    # Currents drawn at two nodes at once: 2 A through the 10 ohm, 1 A on through 20 ohm
    voltages = network.voltages({"n": 1.0, "t": 1.0})
    assert (voltages["n"], voltages["t"]) == (pytest.approx(20.0), pytest.approx(40.0))


def test_report_against_magic():
    """Path resistances of nfet_mirror_abba against Magic's extraction of the same cell with resistance.

    Magic ends each finger's terminal at its gate edge, so its figure adds the 145 nm of 2 um wide MV n-diffusion
    between the column's contacts and the gate, 114 * 0.145 / 2 = 8.27 ohm a finger, which we take off. When this
    test was written Magic gave 50.26 ohm from DA to the two fingers of one drain column, against
    45.94 + 8.27 / 2 = 50.07 from the report, 48.87 ohm from S to one finger of an inner source column against
    40.42 + 8.27 = 48.69, and 89.30 ohm to an end finger against 80.83 + 8.27 = 89.10.
    """
    report = report_of(mirror("nfet_g5v0d10v5", w=2, l=2, pattern="ABBA", name="nfet_mirror_abba"))
    finger = MV_NDIFF * 145 / 2000
    paths = {}
    for row in report["path"]:
        paths.setdefault((row["terminal"], row["fingers"]), set()).add(float(row["ohm"]))
    assert all(len(values) == 1 for values in paths.values()), paths

    # A drain column: its two fingers are the pair of DA finger nodes with the least resistance between them
    drains = Network("nfet_mirror_abba", "DA")
    nodes = sorted({node for node, _gate, _other in drains.fingers})
    assert len(nodes) == 4
    (drain_path,) = paths[("DA", "2")]

    def between(first, second):
        voltages = drains.voltages({first: 1.0, second: -1.0})
        return voltages[first] - voltages[second]

    first = nodes[0]
    partner = min(nodes[1:], key=lambda node: between(first, node))
    magic = drains.resistance([first, partner])
    print(f"DA column: Magic {magic:.2f} ohm, report {drain_path:.2f} + {finger / 2:.2f} ohm")
    assert drain_path + finger / 2 == pytest.approx(magic, rel=0.1)
    assert drain_path + finger / 2 == pytest.approx(magic, rel=0.03)

    # Source fingers one at a time, sorted: six on inner columns and the two on the end columns
    sources = Network("nfet_mirror_abba", "S")
    assert len(sources.fingers) == 8
    magic = sorted(sources.resistance([node]) - finger for node, _gate, _other in sources.fingers)
    (inner,), (end,) = paths[("S", "2")], paths[("S", "1")]
    print("S fingers: Magic", [f"{value:.2f}" for value in magic], "report", [inner] * 6 + [end] * 2)
    for found, wanted in zip(magic, [inner] * 6 + [end] * 2):
        assert wanted == pytest.approx(found, rel=0.03)


@pytest.mark.parametrize("cell", GROUP_CELLS)
def test_mean_source_potentials_with_every_finger_on(cell):
    """Every finger draws 1 A from the extracted source network; each device's mean finger potential must agree.

    This is what the route check's drop stands for. The check counts each path on its own, while here the shared
    trunk carries the current of every branch beyond each point of it. A device on a source net of its own is
    measured from that net's terminal.
    """
    devices = {}
    for net in floorplan.read(ROOT / "floorplan" / f"{cell}.toml").sources:
        sources = Network(cell, net)
        voltages = sources.voltages({node: 1.0 for node, _gate, _other in sources.fingers})
        for node, gate, other in sources.fingers:
            devices.setdefault((gate, other), []).append(voltages[node])
    means = {device: sum(values) / len(values) for device, values in devices.items()}
    spread = (max(means.values()) - min(means.values())) / min(means.values())
    print(cell, {f"{gate}:{other}": round(mean, 2) for (gate, other), mean in means.items()}, f"{spread:.3%}")
    assert spread < 0.01
