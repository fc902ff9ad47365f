"""Group cells placed into a block from its floorplan file, and the block routes that join their terminals."""

import argparse
import heapq
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

from . import tech
from .check import CheckError, devices, floorplan
# The floorplan's entries, for callers that build a block in code
from .check.floorplan import Net, Place  # noqa: F401

# Rotation and mirror of each orientation; KLayout mirrors about the x axis before it rotates
ORIENTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                "MX": (0, True), "MY": (2, True)}

# Least distance between the layers of two placed groups: (layer, layer, nm, rule, whether shapes that touch or
# overlap merge and pass, as Magic's touching_ok). Wells never merge across groups, since a shared well would join
# two rings through the well, which the ring check does not accept.
SPACING = (
    ("nwell", "nwell", tech.MV_WELL_SPACE, "nwell.8", False),
    ("hvi", "hvi", tech.HVI_SPACE, "hvi.2a", True),
    ("hvi", "nwell", tech.HVI_SPACE, "hvi.5", True),
    ("well_diffusion", "ptap", tech.MV_WELL_DIFF_TO_PTAP, "diff/tap.20", False),
    ("ptap", "nwell", tech.PTAP_TO_WELL, "diff/tap.11", False),
    ("ndiff", "nwell", tech.MV_NDIFF_TO_WELL, "diff/tap.9", False),
    ("difftap", "difftap", tech.DIFF_TAP_SPACE, "diff/tap.3", False),
    ("nsdm", "nsdm", tech.IMPLANT_SPACE, "nsdm.1", True),
    ("psdm", "psdm", tech.IMPLANT_SPACE, "psdm.1", True),
    ("marker", "ndiff", tech.RESISTOR_TO_MV_NDIFF, "rpm.3 with rpm.9 and hvntm.3", False),
    ("li", "li", tech.LI_SPACE, "li.3", False),
    ("met1", "met1", tech.MET1_SPACE, "m1.2", False),
    ("met2", "met2", tech.MET2_SPACE, "m2.2", False),
)
SPACING_REACH = max(rule[2] for rule in SPACING)

# Block routes, our own values. A wire of 0.4 um is a via cut with 0.1 um round it, which meets every enclosure of
# via2 and via3 on either side, and the tracks stand one wire and one space apart.
WIRE3 = WIRE4 = 400
PITCH3 = WIRE3 + tech.MET3_SPACE       # met3 rows, horizontal
PITCH4 = WIRE4 + tech.MET4_SPACE       # met4 columns, vertical
HALF3, HALF4 = WIRE3 // 2, WIRE4 // 2
MIN3 = -(-tech.MET3_AREA // WIRE3 // tech.GRID) * tech.GRID      # least length of a met3 piece, for its area
PAD1 = tech.VIA + 2 * tech.VIA_ENCLOSURE_END                    # met1 pad of a via1 where the met1 is narrow
PAD2 = tech.VIA2 + 2 * tech.VIA2_MET2_ENCLOSURE_END             # met2 pad of a met1 terminal's via stack
ATTEMPTS = 200                         # points tried on one locus, nearest first
# A landing keeps its columns from the landings of other nets within this in y, so that its stubs and the first
# steps of its route stay clear
COLUMN_REACH = 5000
VIA_COST = 2 * PITCH3                  # a via3 weighs as much as two pitches of track in the search


class AssemblyError(ValueError):
    """A placement or a route that the assembly refuses to draw."""


def um(nanometres):
    return f"{nanometres / 1000:.3f}"


def gap(first, second):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(0, first.left - second.right, second.left - first.right)
    dy = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(dx, dy)


def distance(first, second, limit):
    """Least distance between two regions when it is under limit, 0 when they touch or overlap, else None."""
    if first.is_empty() or second.is_empty():
        return None
    if not first.interacting(second).is_empty():
        return 0
    pairs = first.separation_check(second, limit, False, db.Region.Euclidian)
    found = [pair.distance() for pair in pairs.each()]
    return min(found) if found else None


# Group cells
class GroupCell:
    """A group cell read from its GDS: its outline, the layers that placement judges, and its terminals."""

    def __init__(self, name, path, layout):
        self.name = name
        self.path = Path(path)
        try:
            source, cell = devices.read_layout(path, name)
        except CheckError as error:
            raise AssemblyError(f"cell {name}: {error}") from None
        self.outline = cell.bbox()
        if self.outline.empty():
            raise AssemblyError(f"cell {name} in {path} draws nothing")
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(cell)
        self.layers = derived_layers(source, cell)
        self.labels = {}
        for text, metal, point in devices.top_labels(source, cell):
            self.labels.setdefault(text, (metal, point))
        self.loci = {}

    def landing_loci(self, terminal):
        """The Loci of one terminal's via stack on the metal of its net, in the cell's own coordinates, in order of
        preference: a via2 on its met2, a via1 inside its met1, and a via1 with a met1 pad over its met1's edge."""
        if terminal not in self.loci:
            self.loci[terminal] = self.find_loci(terminal)
        return self.loci[terminal]

    def freedom(self, terminal):
        """How far the terminal's via stack may move along x, at most."""
        return max(locus.region.bbox().width() for locus in self.landing_loci(terminal))

    def find_loci(self, terminal):
        layout, cell = devices.read_layout(self.path, self.name)
        labels = devices.top_labels(layout, cell)
        cell.flatten(True)
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        names = ("li", "mcon", "met1", "via", "met2")
        layers = {name: devices.layer(l2n, layout, name) for name in names}
        for name in names:
            l2n.connect(layers[name])
        for lower, upper in zip(names, names[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.extract_netlist()
        metal, point = next((metal, point) for text, metal, point in labels if text == terminal)
        net = l2n.probe_net(layers[metal], point)
        if net is None:
            raise AssemblyError(f"cell {self.name}: label {terminal} lies on no {metal}")
        own = {name: l2n.shapes_of_net(net, layers[name], True).merged() for name in ("met1", "met2")}
        met1 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met1"]))).merged()
        met2 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met2"]))).merged()
        via2_half, via1_half = tech.VIA2 // 2, tech.VIA // 2
        on_met2 = within(own["met2"], via2_half + tech.VIA2_MET2_ENCLOSURE, via2_half + tech.VIA2_MET2_ENCLOSURE_END)
        clear_met2 = met2.sized(PAD2 // 2 + tech.MET2_SPACE)
        on_met1 = within(own["met1"], via1_half + tech.VIA_ENCLOSURE, via1_half + tech.VIA_ENCLOSURE_END) - clear_met2
        # A pad may reach past its own piece of met1, clear of every other piece, net's own or not
        padded = db.Region()
        for piece in own["met1"].each():
            piece = db.Region(piece)
            padded += piece.sized(-via1_half) - (met1 - piece).sized(PAD1 // 2 + tech.MET1_SPACE)
        padded = padded.merged() - clear_met2
        # Pads stay inside the outline, so that they keep the spacing of met1 and met2 from every other group
        inside = db.Region(self.outline).sized(-(PAD2 // 2))
        return [Locus(on_met2, False, None), Locus(on_met1 & inside, True, None),
                Locus(padded & inside, True, own["met1"])]


@dataclass
class Locus:
    """Where a terminal's via2 centre may stand: through a via1 or not, and with a met1 pad over the net's met1
    (own) that must leave no notch."""
    region: db.Region
    via1: bool
    own: db.Region

    def pad_fits(self, point):
        if self.own is None:
            return True
        cut = db.Box(point.x - tech.VIA // 2, point.y - tech.VIA // 2, point.x + tech.VIA // 2, point.y + tech.VIA // 2)
        piece = self.own.interacting(db.Region(cut))
        padded = (piece + db.Region(square(point, PAD1))).merged()
        return padded.space_check(tech.MET1_SPACE).count() == piece.space_check(tech.MET1_SPACE).count()


def square(point, side):
    return db.Box(point.x - side // 2, point.y - side // 2, point.x + side // 2, point.y + side // 2)


def within(region, short, long):
    """Centres of the boxes of half sides short and long, either way round, that fit inside region."""
    return (region.sized(-short, -long, 2) + region.sized(-long, -short, 2)).merged()


def derived_layers(layout, cell):
    def drawn(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
    nwell, tap, diff = drawn("nwell"), drawn("tap"), drawn("diff")
    return {"nwell": nwell, "hvi": drawn("hvi"), "ptap": tap - nwell, "ndiff": diff - nwell,
            "well_diffusion": ((tap + diff) & nwell).merged(), "difftap": (tap + diff).merged(),
            "nsdm": drawn("nsdm"), "psdm": drawn("psdm"), "marker": (drawn("rpm") + drawn("urpm")).merged(),
            "li": drawn("li"), "met1": drawn("met1"), "met2": drawn("met2")}


@dataclass
class Group:
    """A placed instance of a group cell."""
    name: str
    cell: GroupCell
    orientation: str
    trans: db.Trans
    placed: dict = field(default_factory=dict)

    @property
    def outline(self):
        return self.cell.outline.transformed(self.trans)

    def layer(self, name):
        if name not in self.placed:
            self.placed[name] = self.cell.layers[name].transformed(self.trans)
        return self.placed[name]

    def label(self, terminal):
        metal, point = self.cell.labels[terminal]
        return metal, self.trans * point


class Assembly:
    """A block cell that holds placed groups; place() builds one from a floorplan and judges it."""

    def __init__(self, name):
        floorplan.spice_name(name, "block cell")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.groups = {}
        self.cells = {}

    @property
    def name(self):
        return self.top.name

    def add(self, entry, folder):
        if entry.name in self.groups:
            raise AssemblyError(f"placed group {entry.name} is named twice")
        if entry.cell == self.name:
            raise AssemblyError(f"placed group {entry.name}: cell {entry.cell} is the block itself")
        if entry.orientation not in ORIENTATIONS:
            raise AssemblyError(f"placed group {entry.name}: orientation {entry.orientation!r} must be one of "
                                f"{', '.join(ORIENTATIONS)}")
        if entry.x % tech.GRID or entry.y % tech.GRID:
            raise AssemblyError(f"placed group {entry.name}: ({entry.x}, {entry.y}) nm is off the {tech.GRID} nm grid")
        if entry.cell not in self.cells:
            path = Path(folder, f"{entry.cell}.gds")
            if not path.is_file():
                raise AssemblyError(f"placed group {entry.name}: no GDS {path} for cell {entry.cell}")
            self.cells[entry.cell] = GroupCell(entry.cell, path, self.layout)
        cell = self.cells[entry.cell]
        rotation, mirror = ORIENTATIONS[entry.orientation]
        turned = cell.outline.transformed(db.Trans(rotation, mirror, 0, 0))
        trans = db.Trans(rotation, mirror, entry.x - turned.left, entry.y - turned.bottom)
        self.top.insert(db.CellInstArray(cell.cell.cell_index(), trans))
        self.groups[entry.name] = Group(entry.name, cell, entry.orientation, trans)

    def faults(self):
        """Each overlap of two outlines and each spacing rule broken between the layers of two groups."""
        found = []
        for first, second in itertools.combinations(self.groups.values(), 2):
            if first.outline.overlaps(second.outline):
                found.append(f"groups {first.name} and {second.name} overlap: outlines {spell(first.outline)} and "
                             f"{spell(second.outline)}")
                continue
            if gap(first.outline, second.outline) >= SPACING_REACH:
                continue
            for one_layer, other_layer, least, rule, merged in SPACING:
                orders = [(first, second)] if one_layer == other_layer else [(first, second), (second, first)]
                for one, other in orders:
                    near = distance(one.layer(one_layer), other.layer(other_layer), least)
                    if near is None or near == 0 and merged:
                        continue
                    found.append(f"groups {one.name} and {other.name}: {one_layer} of {one.name} to {other_layer} of "
                                 f"{other.name} {um(near)} um, under the {um(least)} um of {rule}")
        return found

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def netlist(self, nets, spice_folder):
        """SPICE of the block as its placed groups: each group's subcircuit from spice_folder, then the block's,
        whose ports are the nets. A port on no net gets a net of its own, GROUP_PORT."""
        on_net = {terminal: net.name for net in nets for terminal in net.terminals}
        texts, lines = {}, []
        for group in self.groups.values():
            if group.cell.name not in texts:
                path = Path(spice_folder, f"{group.cell.name}.spice")
                if not path.is_file():
                    raise AssemblyError(f"no netlist {path} for cell {group.cell.name}")
                texts[group.cell.name] = path.read_text()
            ports = subcircuit_ports(texts[group.cell.name], group.cell.name)
            nodes = [on_net.get((group.name, port), f"{group.name}_{port}") for port in ports]
            lines.append(f"X{group.name} {' '.join(nodes)} {group.cell.name}")
        head = f"* {self.name}, written by levrik.assembly from its placed groups and nets\n"
        body = "".join(texts.values())
        ports = " ".join(net.name for net in nets)
        return f"{head}{body}.subckt {self.name} {ports}\n" + "\n".join(lines) + f"\n.ends {self.name}\n"


def subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssemblyError(f"no .subckt {name} in its netlist")


def spell(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def place(plan, gds_folder):
    """The block of a floorplan (a file or a read Floorplan): every placed group in a new top cell named by the
    floorplan. Refuses a missing cell, overlapping outlines and broken spacing between groups."""
    if not isinstance(plan, floorplan.Floorplan):
        plan = floorplan.read(plan)
    if not plan.places:
        raise AssemblyError(f"floorplan {plan.path} places no group")
    assembly = Assembly(plan.cell)
    for entry in plan.places:
        assembly.add(entry, gds_folder)
    faults = assembly.faults()
    if faults:
        raise AssemblyError(f"floorplan {plan.path}: " + "; ".join(faults))
    return assembly


# Block routes
@dataclass
class Landing:
    """A terminal's via stack: its via2 centre, through a via1 when the net has no met2 there, with a met1 pad where
    the met1 is narrow. Its met3 jog reaches either of its columns, and a met4 stub runs from there to the nearest
    row above or below, the access nodes."""
    net: str
    group: str
    terminal: str
    x: int
    y: int
    via1: bool
    pad: bool
    columns: tuple
    zone: db.Box
    access: tuple = ()
    used: tuple = ()

    @property
    def spelled(self):
        return f"{self.group}/{self.terminal}"


@dataclass
class Route:
    """A net's landings and its tracks: met3 edges (i, j) to (i + 1, j), met4 edges (i, j) to (i, j + 1) and via3
    nodes, in column and row indices."""
    net: Net
    landings: list
    edges3: set = field(default_factory=set)
    edges4: set = field(default_factory=set)
    vias: set = field(default_factory=set)

    def jog(self, landing):
        """(left, right) x of a landing's met3 from its via2 to its used columns."""
        xs = [landing.x] + [i * PITCH4 for i, _j in landing.used]
        return min(xs), max(xs)

    def lengths(self):
        met3 = sum(right - left for left, right in map(self.jog, self.landings)) + len(self.edges3) * PITCH4
        met4 = sum(abs(landing.y - j * PITCH3) for landing in self.landings for _i, j in landing.used)
        return met3, met4 + len(self.edges4) * PITCH3

    def via_counts(self):
        via1 = sum(1 for landing in self.landings if landing.via1)
        columns = sum(len({i for i, _j in landing.used}) for landing in self.landings)
        return via1, len(self.landings), columns + len(self.vias)

    def network(self):
        """[(node, node, ohm)]: Magic's sheet and cut resistances, squares counted from cut centre to cut centre."""
        sheet, cut = tech.SHEET_RESISTANCE, tech.CONTACT_RESISTANCE
        found = []
        for index, landing in enumerate(self.landings):
            stack = cut["via2"] + (cut["via"] if landing.via1 else 0)
            found.append((("terminal", index), ("via2", index), stack))
            points = sorted([(landing.x, ("via2", index))]
                            + [(i * PITCH4, ("jog", index, i)) for i in {i for i, _j in landing.used}])
            for (left, first), (right, second) in zip(points, points[1:]):
                found.append((first, second, sheet["met3"] * (right - left) / WIRE3))
            for i in {i for i, _j in landing.used}:
                found.append((("jog", index, i), ("stub", index, i), cut["via3"]))
            for i, j in landing.used:
                found.append((("stub", index, i), (i, j, 4), sheet["met4"] * abs(landing.y - j * PITCH3) / WIRE4))
        found += [((i, j, 3), (i + 1, j, 3), sheet["met3"] * PITCH4 / WIRE3) for i, j in self.edges3]
        found += [((i, j, 4), (i, j + 1, 4), sheet["met4"] * PITCH3 / WIRE4) for i, j in self.edges4]
        found += [((i, j, 3), (i, j, 4), cut["via3"]) for i, j in self.vias]
        return found

    def resistance(self):
        """(ohm, first, second): the largest resistance between two terminals, or for a lone terminal the resistance
        to the net's label, which stands over the first terminal's via2."""
        if len(self.landings) == 1:
            return resistances(self.network(), [("terminal", 0), ("via2", 0)])[0][1], self.landings[0].spelled, "label"
        ends = [("terminal", index) for index in range(len(self.landings))]
        table = resistances(self.network(), ends)
        first, second = max(itertools.combinations(range(len(ends)), 2), key=lambda pair: table[pair[0]][pair[1]])
        return table[first][second], self.landings[first].spelled, self.landings[second].spelled


def resistances(network, ends):
    """Resistance between every two of ends in a network of resistors, by nodal analysis with ends[0] grounded."""
    nodes = sorted({node for first, second, _ohm in network for node in (first, second)}, key=str)
    index = {node: number for number, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohm in network:
        conductance = 1 / max(ohm, 1e-6)
        a, b = index[first], index[second]
        matrix[a, a] += conductance
        matrix[b, b] += conductance
        matrix[a, b] -= conductance
        matrix[b, a] -= conductance
    ground = index[ends[0]]
    keep = [number for number in range(len(nodes)) if number != ground]
    injected = numpy.zeros((len(nodes), len(ends)))
    for column, end in enumerate(ends):
        injected[index[end], column] = 1.0
    solved = numpy.zeros((len(nodes), len(ends)))
    solved[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], injected[keep])
    rows = [index[end] for end in ends]
    inverse = solved[rows]
    return [[inverse[a, a] + inverse[b, b] - 2 * inverse[a, b] for b in range(len(ends))] for a in range(len(ends))]


BLOCKED = ""


class Router:
    """Block routes on a grid of tracks, met3 rows and met4 columns, joined by via3 where a route turns. Each
    terminal lands first, then each net grows as a tree from one terminal to the next by the shortest free path."""

    def __init__(self, assembly, area=None):
        self.assembly = assembly
        if area is None:
            outlines = [group.outline for group in assembly.groups.values()]
            if not outlines:
                raise AssemblyError(f"{assembly.name} has no placed group to route")
            area = outlines[0]
            for outline in outlines[1:]:
                area = area + outline
        self.area = area
        self.columns = range(-(-area.left // PITCH4), area.right // PITCH4 + 1)
        self.rows = range(-(-area.bottom // PITCH3), area.top // PITCH3 + 1)
        self.nodes = {3: {}, 4: {}}       # (i, j) -> net, or BLOCKED
        self.edges = {3: {}, 4: {}}       # (i, j) -> net, for the edge to (i + 1, j) on met3 and (i, j + 1) on met4
        self.landings = []
        self.routes = []

    # Landings
    def columns_near(self, x):
        low = x // PITCH4
        found = [low] if low * PITCH4 == x else [low, low + 1]
        columns = [i * PITCH4 for i in found if i in self.columns]
        return tuple(sorted(columns, key=lambda column: (abs(column - x), column)))

    def access_rows(self, y):
        low = y // PITCH3
        return tuple(j for j in ([low] if low * PITCH3 == y else [low, low + 1]) if j in self.rows)

    @staticmethod
    def zone(x, y, columns):
        """The met3 that a via2 centre keeps for its jog to either of its columns, at least MIN3 long."""
        left, right = stretch(min(columns + (x,)) - HALF3, max(columns + (x,)) + HALF3)
        return db.Box(left, y - HALF3, right, y + HALF3)

    def keepout(self, box, net):
        """Where a via2 centre of net would put its jog's zone within a met3 space of a zone taken before, or find
        both its columns taken. A centre between two columns may jog to either, so each pitch between columns is
        judged by the widest zone that it may take."""
        kept = db.Region()
        space = tech.MET3_SPACE
        start = box.left // PITCH4 * PITCH4
        for left in range(start, box.right + 1, PITCH4):
            right = left + PITCH4
            taken = {left: db.Region(), right: db.Region()}
            for landing in self.landings:
                zone = landing.zone
                if max(zone.left - (right + MIN3 // 2), (left - MIN3 // 2) - zone.right) < space:
                    kept.insert(db.Box(left, zone.bottom - space - HALF3, right, zone.top + space + HALF3))
                for column in taken:
                    if landing.net != net and column in landing.columns:
                        taken[column].insert(db.Box(left, landing.y - COLUMN_REACH, right, landing.y + COLUMN_REACH))
            kept += taken[left] & taken[right]
        return kept.merged()

    def free_columns(self, x, y, net):
        """The columns next to x that no landing of another net within COLUMN_REACH in y has taken."""
        return tuple(column for column in self.columns_near(x)
                     if not any(landing.net != net and column in landing.columns
                                and abs(landing.y - y) < COLUMN_REACH for landing in self.landings))

    def land(self, net, group, terminal):
        _metal, label = group.label(terminal)
        back = group.trans.inverted()
        for locus in group.cell.landing_loci(terminal):
            allowed = locus.region.transformed(group.trans) & db.Region(self.area)
            allowed -= self.keepout(allowed.bbox(), net)
            for _attempt in range(ATTEMPTS):
                point = nearest(allowed, label)
                if point is None:
                    break
                columns, rows = self.free_columns(point.x, point.y, net), self.access_rows(point.y)
                if columns and rows and locus.pad_fits(back * point):
                    landing = Landing(net, group.name, terminal, point.x, point.y, locus.via1, locus.own is not None,
                                      columns, self.zone(point.x, point.y, columns))
                    landing.access = tuple((column // PITCH4, j) for column in columns for j in rows)
                    self.keep(landing)
                    self.landings.append(landing)
                    return landing
                allowed -= db.Region(square(point, 2 * tech.GRID))
        raise AssemblyError(f"net {net}: no room for a via stack on terminal {group.name}/{terminal}")

    def keep(self, landing):
        """Block the met3 tracks that come within a space of the landing's zone, and keep its access nodes and the
        met4 between them for its net."""
        zone = landing.zone
        for j in self.rows:
            y = j * PITCH3
            if abs(y - landing.y) >= WIRE3 + tech.MET3_SPACE:
                continue
            for i in range((zone.left - PITCH4) // PITCH4, zone.right // PITCH4 + 2):
                x = i * PITCH4
                if gap(db.Box(x - HALF3, y - HALF3, x + HALF3, y + HALF3), zone) < tech.MET3_SPACE:
                    self.nodes[3][(i, j)] = BLOCKED
                if gap(db.Box(x - HALF3, y - HALF3, x + PITCH4 + HALF3, y + HALF3), zone) < tech.MET3_SPACE:
                    self.edges[3][(i, j)] = BLOCKED
        for i, j in self.reach(landing):
            self.nodes[4][(i, j)] = landing.net
            if (i, j + 1) in self.reach(landing):
                self.edges[4][(i, j)] = landing.net

    def reach(self, landing):
        """The access nodes of a landing and the next node beyond them on each of its columns, which its net keeps
        until it is routed, so that other routes cannot close a landing in."""
        rows = [j for _i, j in landing.access]
        found = {(i, j) for i, _j in landing.access for j in range(min(rows) - 1, max(rows) + 2)}
        return {(i, j) for i, j in found if j in self.rows}

    # Paths
    def free(self, table, key, net, others):
        owner = table.get(key)
        if owner is None or owner == net:
            return True
        if owner:
            others.add(owner)
        return False

    def moves(self, state, net, others):
        i, j, layer = state
        steps = ((1, 0), (-1, 0)) if layer == 3 else ((0, 1), (0, -1))
        for di, dj in steps:
            target = (i + di, j + dj)
            if target[0] not in self.columns or target[1] not in self.rows:
                continue
            edge = (min(i, target[0]), min(j, target[1]))
            if self.free(self.edges[layer], edge, net, others) and self.free(self.nodes[layer], target, net, others):
                yield (*target, layer), PITCH4 if layer == 3 else PITCH3
        other = 7 - layer
        if self.free(self.nodes[other], (i, j), net, others):
            yield (i, j, other), VIA_COST

    def search(self, net, sources, targets, others):
        """The cheapest path of states from any source to any target, or None."""
        left = min(i for i, _j, _layer in targets) * PITCH4
        right = max(i for i, _j, _layer in targets) * PITCH4
        bottom = min(j for _i, j, _layer in targets) * PITCH3
        top = max(j for _i, j, _layer in targets) * PITCH3

        def estimate(state):
            x, y = state[0] * PITCH4, state[1] * PITCH3
            return max(0, left - x, x - right) + max(0, bottom - y, y - top)

        best = {state: 0 for state in sources}
        came = {}
        heap = [(estimate(state), 0, state) for state in sorted(sources)]
        heapq.heapify(heap)
        while heap:
            _f, cost, state = heapq.heappop(heap)
            if cost > best[state]:
                continue
            if state in targets:
                path = [state]
                while path[-1] in came:
                    path.append(came[path[-1]])
                return path[::-1]
            for following, step in self.moves(state, net, others):
                total = cost + step
                if total < best.get(following, math.inf):
                    best[following] = total
                    came[following] = state
                    heapq.heappush(heap, (total + estimate(following), total, following))
        return None

    def route(self, net, landings):
        route = Route(net, landings)
        first, rest = landings[0], landings[1:]
        tree = {(i, j, 4) for i, j in first.access} if rest else set()
        ends = set()
        for landing in sorted(rest, key=lambda landing: (abs(landing.x - first.x) + abs(landing.y - first.y))):
            targets = {(i, j, 4) for i, j in landing.access}
            others = set()
            path = self.search(net.name, tree, targets, others)
            if path is None:
                blame = f", tracks in the way belong to {', '.join(sorted(others))}" if others else ""
                raise AssemblyError(f"net {net.name}: no free track joins {landing.spelled} to "
                                    f"{first.spelled}{blame}")
            for (i, j, layer), (k, l, other) in zip(path, path[1:]):
                if layer != other:
                    route.vias.add((i, j))
                elif layer == 3:
                    route.edges3.add((min(i, k), j))
                else:
                    route.edges4.add((i, min(j, l)))
            tree.update(path)
            ends.update(state[:2] for state in (path[0], path[-1]) if state[2] == 4)
        touched = {node for i, j in route.edges4 for node in ((i, j), (i, j + 1))} | route.vias | ends
        for landing in landings:
            landing.used = tuple(node for node in landing.access if node in touched)
            if rest and not landing.used:
                raise AssemblyError(f"net {net.name}: {landing.spelled} is not reached")
        self.claim(route)
        self.routes.append(route)
        return route

    def claim(self, route):
        """Own the route's nodes and edges, and give back the access nodes and stubs that it left unused."""
        name = route.net.name
        for i, j in route.edges3:
            self.edges[3][(i, j)] = name
            self.nodes[3][(i, j)] = self.nodes[3][(i + 1, j)] = name
        for i, j in route.edges4:
            self.edges[4][(i, j)] = name
            self.nodes[4][(i, j)] = self.nodes[4][(i, j + 1)] = name
        for i, j in route.vias:
            self.nodes[3][(i, j)] = self.nodes[4][(i, j)] = name
        for landing in route.landings:
            rows = {j for _i, j in landing.access}
            stubs = {(i, min(rows)) for i, _j in landing.used} if len(rows) == 2 else set()
            for i, j in self.reach(landing):
                if self.nodes[4].get((i, j)) == name and (i, j) not in landing.used and not self.touched(route, i, j):
                    del self.nodes[4][(i, j)]
                if self.edges[4].get((i, j)) == name and (i, j) not in route.edges4 and (i, j) not in stubs:
                    del self.edges[4][(i, j)]

    @staticmethod
    def touched(route, i, j):
        return (i, j) in route.vias or (i, j) in route.edges4 or (i, j - 1) in route.edges4

    # Drawing and report
    def draw(self):
        cell, layout = self.assembly.top, self.assembly.layout
        drawn = {name: db.Region() for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4")}
        for route in self.routes:
            for landing in route.landings:
                x, y = landing.x, landing.y
                point = db.Point(x, y)
                if landing.pad:
                    drawn["met1"].insert(square(point, PAD1))
                if landing.via1:
                    drawn["via"].insert(square(point, tech.VIA))
                    drawn["met2"].insert(square(point, PAD2))
                drawn["via2"].insert(square(point, tech.VIA2))
                left, right = route.jog(landing)
                left, right = left - HALF3, right + HALF3
                if right - left < MIN3:
                    left = max(landing.zone.left, right - MIN3)
                    right = left + MIN3
                drawn["met3"].insert(db.Box(left, y - HALF3, right, y + HALF3))
                for i in {i for i, _j in landing.used}:
                    drawn["via3"].insert(square(db.Point(i * PITCH4, y), tech.VIA3))
                for i, j in landing.used:
                    low, high = sorted((y, j * PITCH3))
                    drawn["met4"].insert(db.Box(i * PITCH4 - HALF4, low - HALF4, i * PITCH4 + HALF4, high + HALF4))
            for i, j in route.edges3:
                drawn["met3"].insert(db.Box(i * PITCH4 - HALF3, j * PITCH3 - HALF3, (i + 1) * PITCH4 + HALF3,
                                            j * PITCH3 + HALF3))
            for i, j in route.edges4:
                drawn["met4"].insert(db.Box(i * PITCH4 - HALF4, j * PITCH3 - HALF4, i * PITCH4 + HALF4,
                                            (j + 1) * PITCH3 + HALF4))
            for i, j in route.vias:
                drawn["via3"].insert(square(db.Point(i * PITCH4, j * PITCH3), tech.VIA3))
            first = route.landings[0]
            cell.shapes(layout.layer(*tech.LAYERS["met3_label"])).insert(
                db.Text(route.net.name, db.Trans(first.x, first.y)))
        for name, region in drawn.items():
            cell.shapes(layout.layer(*tech.LAYERS[name])).insert(region.merged())

    def report(self):
        lines = [f"# block route report of {self.assembly.name}, written by levrik.assembly from the drawn routes",
                 "record,net,terminal,x_um,y_um,met3_um,met4_um,via1,via2,via3,ohm"]
        for route in self.routes:
            for landing in route.landings:
                left, right = route.jog(landing)
                stubs = sum(abs(landing.y - j * PITCH3) for _i, j in landing.used)
                lines.append(",".join(["landing", route.net.name, landing.spelled, um(landing.x), um(landing.y),
                                       um(right - left), um(stubs), str(int(landing.via1)), "1",
                                       str(len({i for i, _j in landing.used})), ""]))
        for route in self.routes:
            met3, met4 = route.lengths()
            ohm, first, second = route.resistance()
            lines.append(",".join(["net", route.net.name, f"{first} to {second}", "", "", um(met3), um(met4),
                                   *(str(count) for count in route.via_counts()), f"{ohm:.2f}"]))
        return "\n".join(lines) + "\n"


def stretch(left, right, least=MIN3):
    """left and right moved apart about their middle, on the grid, to at least least."""
    if right - left >= least:
        return left, right
    middle = round((left + right) / 2 / tech.GRID) * tech.GRID
    return middle - least // 2, middle + least // 2


def nearest(region, point):
    """The point of region nearest to point, on the grid, or None for an empty region."""
    best = None
    for polygon in region.each():
        if polygon.inside(point):
            return point
        for edge in polygon.each_edge():
            found = closest(edge, point)
            size = (found.x - point.x) ** 2 + (found.y - point.y) ** 2
            if best is None or size < best[0]:
                best = (size, found)
    return best[1] if best else None


def closest(edge, point):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    length = dx * dx + dy * dy
    share = 0 if not length else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length))
    return db.Point(round((edge.p1.x + share * dx) / tech.GRID) * tech.GRID,
                    round((edge.p1.y + share * dy) / tech.GRID) * tech.GRID)


def route(assembly, nets, area=None):
    """Join each net's terminals by block routes drawn into the assembly's top cell, within area (a db.Box in nm,
    by default the box round the placed outlines); returns the Router, whose report() gives each net's tracks, vias
    and resistance. Refuses a net that names a terminal no placed group has and a net that finds no free track."""
    names = [net.name for net in nets]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise AssemblyError(f"nets {', '.join(twice)} are named twice")
    owner = {}
    for net in nets:
        if not net.terminals:
            raise AssemblyError(f"net {net.name} names no terminal")
        for group, terminal in net.terminals:
            if group not in assembly.groups:
                raise AssemblyError(f"net {net.name}: no placed group {group}")
            if terminal not in assembly.groups[group].cell.labels:
                raise AssemblyError(f"net {net.name}: group {group} ({assembly.groups[group].cell.name}) has no "
                                    f"terminal {terminal}")
            if (group, terminal) in owner:
                raise AssemblyError(f"nets {owner[(group, terminal)]} and {net.name} both name {group}/{terminal}")
            owner[(group, terminal)] = net.name
    router = Router(assembly, area)
    # Terminals with the least room for their via stacks land first, and the others make way
    order = sorted(((net, group, terminal) for net in nets for group, terminal in net.terminals),
                   key=lambda item: assembly.groups[item[1]].cell.freedom(item[2]))
    landed = {(group, terminal): router.land(net.name, assembly.groups[group], terminal)
              for net, group, terminal in order}
    # Nets with more terminals, and then wider ones, take their tracks first
    def spread(net):
        xs = [landed[terminal].x for terminal in net.terminals]
        ys = [landed[terminal].y for terminal in net.terminals]
        return -len(net.terminals), -(max(xs) - min(xs) + max(ys) - min(ys)), net.name
    for net in sorted(nets, key=spread):
        router.route(net, [landed[terminal] for terminal in net.terminals])
    router.routes.sort(key=lambda route: names.index(route.net.name))
    router.draw()
    return router


def assemble(plan_path, gds_folder):
    """(Assembly, Router) of a floorplan file: its groups placed and its nets routed."""
    plan = floorplan.read(plan_path)
    assembly = place(plan, gds_folder)
    return assembly, route(assembly, plan.nets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.assembly",
                                     description="Place and route the groups of a block's floorplan file.")
    parser.add_argument("floorplan")
    parser.add_argument("--gds", default="build/gds", help="folder of the group cells' GDS")
    parser.add_argument("--spice", default="build/spice", help="folder of the group cells' netlists")
    parser.add_argument("--to", default="build/assembly", help="folder for CELL.gds, CELL.spice and CELL_routes.csv")
    args = parser.parse_args(argv)
    try:
        plan = floorplan.read(args.floorplan)
        block = place(plan, args.gds)
        router = route(block, plan.nets)
        netlist = block.netlist(plan.nets, args.spice)
    except (AssemblyError, CheckError) as error:
        print(f"assembly ERROR: {error}", file=sys.stderr)
        return 2
    folder = Path(args.to)
    block.write(folder / f"{block.name}.gds")
    (folder / f"{block.name}.spice").write_text(netlist)
    (folder / f"{block.name}_routes.csv").write_text(router.report())
    print(f"assembly {block.name}: {len(block.groups)} groups, {len(router.routes)} nets, written to {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
