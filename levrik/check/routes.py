"""Route check: the path from each source and drain label of a group to every unit's column, from its GDS alone."""

import sys
from collections import deque
from dataclasses import dataclass, field
from itertools import combinations

import klayout.db as db

from .. import tech
from . import CheckError, command, devices, floorplan, placement

METALS = ("li", "met1", "met2")
# Each cut joins a lower and an upper conductor; a licon joins a diffusion column to li
CUTS = (("licon", "column", "li"), ("mcon", "li", "met1"), ("via", "met1", "met2"))
CUT_KINDS = ("licon_n", "licon_p", "mcon", "via")
CUT_NAMES = {"licon_n": "licon", "licon_p": "licon", "mcon": "mcon", "via": "via"}
# Cuts of one kind between the same two conductors form one group where each lies this close to the next
GROUP_GAP = 500
SQUARES_LIMIT = 1       # squares on one layer
DROP_LIMIT = 1          # per cent of mean source drop


def um(value):
    return f"{value / 1000:.3f}"


def spell_box(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


# Slabs
# We count a path's squares inside one conductor along its horizontal slabs. In each slab the run along x counts over
# the slab's height and the run along y over its width. A path enters a conductor at its label or at the centre of a
# cut group and leaves at the centre of the next group, passing through the middle of each edge that two slabs share.
# A straight wire between two single cuts thus counts their centre distance over its width, which is how Magic's
# resistance extraction joins a wire to a contact. A bend counts about half a square less than its centreline, so a
# square corner comes near its usual 0.56 squares. A straight run through a junction with a side wire counts across
# the junction's full width, so a little short. Current spreading along a group's strip is left out, and diffusion is
# not counted at all.
def slabs_of(polygon, layer):
    """Horizontal slabs of a rectilinear polygon, cut at every vertex height, stacked pieces of one extent joined."""
    if polygon.holes():
        raise CheckError(f"{layer} shape {spell_box(polygon.bbox())} has a hole, so the path through it is not unique")
    if not polygon.is_rectilinear():
        raise CheckError(f"{layer} shape {spell_box(polygon.bbox())} has an edge at an angle, which this check "
                         "cannot read")
    heights = sorted({point.y for point in polygon.each_point_hull()})
    region, extent = db.Region(polygon), polygon.bbox()
    found, below = [], {}
    for low, high in zip(heights, heights[1:]):
        band = region & db.Region(db.Box(extent.left, low, extent.right, high))
        here = {}
        for piece in band.each():
            box = piece.bbox()
            key = (box.left, box.right)
            if key in below:
                index = below[key]
                found[index] = found[index] + box
            else:
                index = len(found)
                found.append(box)
            here[key] = index
        below = here
    return found


def shared_edge(first, second):
    """Midpoint of the edge that two boxes share, or None where they share no edge of some length."""
    for low, high in ((first, second), (second, first)):
        if low.top == high.bottom:
            left, right = max(low.left, high.left), min(low.right, high.right)
            if right > left:
                return ((left + right) / 2, low.top)
        if low.right == high.left:
            bottom, top = max(low.bottom, high.bottom), min(low.top, high.top)
            if top > bottom:
                return (low.right, (bottom + top) / 2)
    return None


def step(box, start, end):
    return abs(end[0] - start[0]) / box.height() + abs(end[1] - start[1]) / box.width()


def middle(box):
    left, bottom, right, top = box
    return (left + right) / 2, (bottom + top) / 2


def holding(slabs, point):
    """Indexes of the slabs that hold a point, edges included; the nearest slab when none does."""
    x, y = point
    found = [index for index, box in enumerate(slabs) if box.left <= x <= box.right and box.bottom <= y <= box.top]
    if found:
        return found

    def distance(box):
        return max(box.left - x, 0, x - box.right) + max(box.bottom - y, 0, y - box.top)
    return [min(range(len(slabs)), key=lambda index: distance(slabs[index]))]


# Conductors and the cuts between them
@dataclass
class Node:
    layer: str                 # "li", "met1", "met2" or "column"
    polygon: db.Polygon
    links: list = field(default_factory=list)     # (cut group, other node)
    slabs: list = None
    edges: dict = None         # slab -> {neighbour slab: shared edge midpoint}

    @property
    def box(self):
        return self.polygon.bbox()

    def centre(self):
        box = self.box
        return (box.left + box.right) / 2, (box.bottom + box.top) / 2


@dataclass
class CutGroup:
    kind: str
    nodes: tuple
    count: int
    box: tuple                 # (left, bottom, right, top) around the group's cuts


class Conductors:
    def __init__(self, layout, cell):
        def flat(name):
            return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

        names = ("nwell", "psdm", "diff", "poly", "licon", "li", "mcon", "met1", "via", "met2")
        drawn = {name: flat(name) for name in names}
        self.nodes, self.groups, self.by_layer, self.contact = [], [], {}, {}
        for name in METALS:
            self.by_layer[name] = [self.add(name, polygon) for polygon in drawn[name].each()]

        # Columns: diffusion between gates that holds licons
        p_side = drawn["nwell"] + drawn["psdm"]
        self.by_layer["column"] = []
        for polygon in (drawn["diff"] - drawn["poly"]).interacting(drawn["licon"]).each():
            index = self.add("column", polygon)
            self.by_layer["column"].append(index)
            self.contact[index] = "licon_p" if not db.Region(polygon).overlapping(p_side).is_empty() else "licon_n"
        self.gates = [polygon.bbox() for polygon in (drawn["poly"] & drawn["diff"]).each()]

        # Cut groups: cuts of one kind between the same two conductors, in clusters
        cuts = {}
        for kind, lower, upper in CUTS:
            for cut in drawn[kind].each():
                box = cut.bbox()
                low, high = self.find(lower, box.center()), self.find(upper, box.center())
                if low is None or high is None:
                    continue
                name = self.contact[low] if kind == "licon" else kind
                cuts.setdefault((name, low, high), []).append(box)
        for (name, low, high), boxes in cuts.items():
            for cluster in clusters(boxes):
                extent = db.Box()
                for box in cluster:
                    extent += box
                index = len(self.groups)
                self.groups.append(CutGroup(name, (low, high), len(cluster),
                                            (extent.left, extent.bottom, extent.right, extent.top)))
                self.nodes[low].links.append((index, high))
                self.nodes[high].links.append((index, low))

    def add(self, layer, polygon):
        self.nodes.append(Node(layer, polygon))
        return len(self.nodes) - 1

    def find(self, layer, point):
        for index in self.by_layer[layer]:
            polygon = self.nodes[index].polygon
            if polygon.bbox().contains(point) and polygon.inside(point):
                return index
        return None

    def reach(self, start):
        """{node: (parent node, cut group)} of every conductor reached from start, and the cut groups crossed."""
        parents, crossed = {start: None}, set()
        queue = deque([start])
        while queue:
            node = queue.popleft()
            for group, other in self.nodes[node].links:
                crossed.add(group)
                if other not in parents:
                    parents[other] = (node, group)
                    queue.append(other)
        return parents, crossed

    def squares(self, index, entry, leaving):
        """Squares inside one conductor from the entry box to the box it leaves by, each (left, bottom, right, top)."""
        node = self.nodes[index]
        if node.slabs is None:
            node.slabs = slabs_of(node.polygon, node.layer)
            node.edges = {slab: {} for slab in range(len(node.slabs))}
            for first, second in combinations(range(len(node.slabs)), 2):
                edge = shared_edge(node.slabs[first], node.slabs[second])
                if edge is not None:
                    node.edges[first][second] = node.edges[second][first] = edge
        best = None
        for first in holding(node.slabs, middle(entry)):
            for last in holding(node.slabs, middle(leaving)):
                route = slab_route(node.edges, first, last)
                edges = [node.edges[here][there] for here, there in zip(route, route[1:])]
                points = [middle(entry), *edges, middle(leaving)]
                total = sum(step(node.slabs[slab], start, end) for slab, start, end in zip(route, points, points[1:]))
                best = total if best is None else min(best, total)
        return best


def clusters(boxes):
    """Boxes in chains of neighbours no more than GROUP_GAP apart."""
    owner = list(range(len(boxes)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index
    for first, second in combinations(range(len(boxes)), 2):
        a, b = boxes[first], boxes[second]
        if max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top) <= GROUP_GAP:
            owner[root(first)] = root(second)
    found = {}
    for index, box in enumerate(boxes):
        found.setdefault(root(index), []).append(box)
    return list(found.values())


def slab_route(edges, first, last):
    parents = {first: None}
    queue = deque([first])
    while queue and last not in parents:
        here = queue.popleft()
        for there in edges[here]:
            if there not in parents:
                parents[there] = here
                queue.append(there)
    route = [last]
    while route[-1] != first:
        route.append(parents[route[-1]])
    return route[::-1]


# Paths
@dataclass
class Path:
    terminal: str
    role: str                  # "source" or "drain"
    column: int
    x: float
    y: float
    squares: dict
    cuts: dict
    resistance: float
    fingers: int = 0
    devices: tuple = ()
    name: str = ""

    def cut_total(self, prefix):
        return sum(count for kind, count in self.cuts.items() if kind.startswith(prefix))


def trace(conductors, terminal, role, start, point):
    """One Path for every column reached from a label, or an error where the conductors hold a loop."""
    parents, crossed = conductors.reach(start)
    if len(crossed) >= len(parents):
        raise CheckError(f"the conductors reached from {terminal} form a loop ({plural(len(parents), 'piece')} joined "
                         f"by {plural(len(crossed), 'cut group')}), so the path to a column is not unique")
    paths = []
    for column in (node for node in parents if conductors.nodes[node].layer == "column"):
        steps, node = [], column
        while parents[node] is not None:
            steps.append(parents[node])
            node = parents[node][0]
        squares = {layer: 0.0 for layer in METALS}
        cuts = {kind: 0 for kind in CUT_KINDS}
        resistance, here = 0.0, (point[0], point[1], point[0], point[1])
        for node, group_index in reversed(steps):
            group = conductors.groups[group_index]
            squares[conductors.nodes[node].layer] += conductors.squares(node, here, group.box)
            here = group.box
            cuts[group.kind] += group.count
            resistance += tech.CONTACT_RESISTANCE[group.kind] / group.count
        resistance += sum(squares[layer] * tech.SHEET_RESISTANCE[layer] for layer in METALS)
        x, y = conductors.nodes[column].centre()
        paths.append(Path(terminal, role, column, x, y, squares, cuts, resistance))
    return parents, paths


def trace_terminals(conductors, labels, roles, spelled):
    """{terminal: [Path]} traced from the labels; errors for a missing label, a short or a terminal without columns."""
    starts = {}
    for text, metal, point in labels:
        if text not in roles:
            continue
        node = conductors.find(metal, point)
        if node is None:
            raise CheckError(f"label {text} at ({um(point.x)}, {um(point.y)}) um lies on no {metal}")
        starts.setdefault(text, {}).setdefault(node, (point.x, point.y))
    paths, owner = {}, {}
    for terminal in roles:
        if terminal not in starts:
            raise CheckError(f"{spelled[terminal]} has no label")
        paths[terminal] = []
        for node, point in starts[terminal].items():
            if node in owner:
                other = owner[node]
                if other == terminal:
                    raise CheckError(f"terminal {terminal} has labels on several pieces of one net, so the path "
                                     "to a column has no single start")
                raise CheckError(f"terminals {other} and {terminal} are joined")
            parents, found = trace(conductors, terminal, roles[terminal], node, point)
            for reached in parents:
                owner.setdefault(reached, terminal)
            paths[terminal] += found
        if not paths[terminal]:
            raise CheckError(f"terminal {terminal} reaches no diffusion column")
    return paths


# Fingers of the matched devices
@dataclass
class Finger:
    box: db.Box
    columns: list
    device: str = ""
    source: int = None

    def x(self):
        return (self.box.left + self.box.right) / 2


def assign_fingers(conductors, extraction, matched, drain_columns):
    """Fingers, each with the matched device it belongs to, or none.

    A finger split off its device by a broken source, which the extraction then counts as a device of its own, still
    belongs to the matched device with its gate whose drain terminal reaches one of its columns.
    """
    columns = conductors.by_layer["column"]
    owners = [(device, polygon) for device in extraction.devices for polygon in device.shapes.each()]
    fingers = []
    for box in conductors.gates:
        touching = [column for column in columns if shared_edge(box, conductors.nodes[column].box)]
        finger = Finger(box, touching)
        owner = next((device for device, polygon in owners if polygon.inside(box.center())), None)
        if owner is not None:
            if owner.name in matched:
                finger.device = owner.name
            else:
                for name, device in matched.items():
                    if device.gate == owner.gate and set(touching) & drain_columns[name]:
                        finger.device = name
                        break
        fingers.append(finger)
    return fingers


def source_columns(fingers, sources, matched, paths_by_column):
    """Each matched finger's source column; errors for a finger beside two, or without one that its device has."""
    for finger in fingers:
        if not finger.device:
            continue
        found = [column for column in finger.columns if column in paths_by_column
                 and paths_by_column[column].role == "source"]
        if len(found) > 1:
            raise CheckError(f"finger at x = {um(finger.x())} um of {finger.device} lies between two source columns")
        finger.source = found[0] if found else None
    for name in matched:
        own = [finger for finger in fingers if finger.device == name]
        fed = [finger for finger in own if finger.source is not None]
        if fed and len(fed) < len(own):
            lost = next(finger for finger in own if finger.source is None)
            raise CheckError(f"finger at x = {um(lost.x())}, y = {um(lost.box.center().y)} um of {name} has no source "
                             f"column reached from {', '.join(sources)}, while {len(fed)} of its {len(own)} fingers "
                             "have one")


# Comparisons
@dataclass
class Difference:
    size: float
    what: str                  # a layer, or a cut kind
    first: Path
    second: Path

    @property
    def cut(self):
        return self.what in CUT_KINDS

    def rank(self):
        return (self.cut and self.size > 0, self.size)

    def over(self):
        return self.size > 0 if self.cut else round(self.size, 9) > SQUARES_LIMIT

    def spell(self):
        if self.cut:
            amount = f"{self.size} {CUT_NAMES[self.what]} cut{'' if self.size == 1 else 's'}"
            verdict = "where the counts must be equal"
        else:
            amount = f"{self.size:.2f} squares on {self.what}"
            verdict = f"{'over' if self.over() else 'within'} the {SQUARES_LIMIT} square limit"
        return f"worst difference {amount} between {self.first.name} and {self.second.name}, {verdict}"


def worst_difference(paths):
    """The largest difference between two paths, a cut count above any squares; the first pair found wins a tie."""
    worst = None
    for first, second in combinations(paths, 2):
        for what in METALS + CUT_KINDS:
            values = (first.cuts, second.cuts) if what in CUT_KINDS else (first.squares, second.squares)
            found = Difference(abs(values[0][what] - values[1][what]), what, first, second)
            if worst is None or found.rank() > worst.rank():
                worst = found
    return worst


def class_name(role, fingers):
    return f"{role} paths feeding {plural(fingers, 'finger')}"


def compare_drops(matched_set, drops):
    """(report line, True when within the limit) for the mean source drops {device: ohm} of one matched set."""
    traced = [name for name in matched_set.devices if name in drops]
    if not traced:
        return (f"{matched_set.name}: no source path reaches its devices, so their source drops are not compared"), True
    if len(traced) < len(matched_set.devices):
        missing = next(name for name in matched_set.devices if name not in drops)
        raise CheckError(f"device {missing} of matched set {matched_set.name} has no source column reached from a "
                         f"source terminal, while {traced[0]} has")
    order = sorted(traced, key=lambda name: drops[name])
    low, high = order[0], order[-1]
    if drops[low] <= 0:
        raise CheckError(f"device {low} has a mean source drop of {drops[low]:.3f} ohm")
    percent = (drops[high] - drops[low]) / drops[low] * 100
    within = round(percent, 9) <= DROP_LIMIT
    return (f"{matched_set.name}: mean source drop worst difference {percent:.3f} % between {low} and {high}, "
            f"{'within' if within else 'over'} the {DROP_LIMIT} % limit"), within


# The check
def drain_terminal(name, matched_set):
    if ":" not in name:
        raise CheckError(f"device {name} of matched set {matched_set.name} is not a transistor named GATE:DRAIN")
    return name.split(":", 1)[1]


def name_paths(paths):
    """A path's name in messages: terminal and column x, with y where the terminal has two columns at one x."""
    for path in paths:
        twins = [other for other in paths if other.terminal == path.terminal and um(other.x) == um(path.x)]
        where = f"x = {um(path.x)} um" if len(twins) == 1 else f"x = {um(path.x)}, y = {um(path.y)} um"
        path.name = f"{path.terminal} at {where}"


def run(gds, cell_name, floorplan_path, out=None):
    """Print the report; returns True when every class of paths matches and every matched set's source drops agree."""
    out = out or sys.stdout
    plan = floorplan.read_for(floorplan_path, cell_name)
    if not plan.matched:
        raise CheckError(f"floorplan {floorplan_path} names no matched set")
    extraction = devices.extract(gds, cell_name, plan.sources)

    # Terminals: the floorplan's sources, then the drains of its matched devices
    roles = {source: "source" for source in plan.sources}
    spelled = {source: f"source {source}" for source in plan.sources}
    drains = {}
    for matched_set in plan.matched:
        for name in matched_set.devices:
            drains[name] = drain_terminal(name, matched_set)
            roles.setdefault(drains[name], "drain")
            spelled.setdefault(drains[name], f"drain terminal {drains[name]} of {name}")
    layout, cell = devices.read_layout(gds, cell_name)
    labels = devices.top_labels(layout, cell)
    cell.flatten(True)
    conductors = Conductors(layout, cell)
    by_terminal = trace_terminals(conductors, labels, roles, spelled)
    paths = [path for terminal in roles for path in by_terminal[terminal]]
    paths_by_column = {path.column: path for path in paths}

    # Fingers and the columns that feed them
    found = placement.find(extraction, plan)
    matched = {name: found[name] for matched_set in plan.matched for name in matched_set.devices}
    drain_columns = {name: {path.column for path in by_terminal[drains[name]]} for name in matched}
    fingers = assign_fingers(conductors, extraction, matched, drain_columns)
    source_columns(fingers, plan.sources, matched, paths_by_column)
    for path in paths:
        fed = [finger for finger in fingers if finger.device and path.column in finger.columns]
        path.fingers = len(fed)
        path.devices = tuple(sorted({finger.device for finger in fed}))
    for terminal, own in by_terminal.items():
        if not any(path.fingers for path in own):
            raise CheckError(f"terminal {terminal} reaches no column of a matched unit")
    name_paths(paths)

    # Mean source drop of each matched device
    drops, averaged = {}, {}
    for name in matched:
        own = [finger for finger in fingers if finger.device == name and finger.source is not None]
        if own:
            drops[name] = sum(paths_by_column[finger.source].resistance * paths_by_column[finger.source].fingers
                              for finger in own) / len(own)
            averaged[name] = len(own)

    # Verdicts: paths that feed as many fingers in one role, then each matched set's drops
    verdicts, passed = [], True
    classes = {}
    for path in paths:
        if path.fingers:
            classes.setdefault((path.role != "source", path.fingers), []).append(path)
    for (_drain, count), members in sorted(classes.items()):
        label = class_name(members[0].role, count)
        members.sort(key=lambda path: (path.x, path.y))
        if len(members) == 1:
            verdicts.append(f"{label}: one path, {members[0].name}, nothing to compare")
            continue
        worst = worst_difference(members)
        passed &= not worst.over()
        verdicts.append(f"{label}: {worst.spell()}")
    for matched_set in plan.matched:
        line, within = compare_drops(matched_set, drops)
        passed &= within
        verdicts.append(line)

    # Report
    print(f"routes {cell_name}: {plural(len(paths), 'path')} traced from {', '.join(roles)}", file=out)
    print(f"{'terminal':10} {'x_um':>8} {'y_um':>8} {'devices':17} {'fingers':>7} {'li_sq':>7} {'met1_sq':>7} "
          f"{'met2_sq':>7} {'licon':>5} {'mcon':>5} {'via':>4} {'ohm':>9}", file=out)
    for path in sorted(paths, key=lambda path: (list(roles).index(path.terminal), path.y, path.x)):
        print(f"{path.terminal:10} {path.x / 1000:8.3f} {path.y / 1000:8.3f} {'+'.join(path.devices) or '-':17} "
              f"{path.fingers:7d} {path.squares['li']:7.2f} {path.squares['met1']:7.2f} {path.squares['met2']:7.2f} "
              f"{path.cut_total('licon'):5d} {path.cuts['mcon']:5d} {path.cuts['via']:4d} {path.resistance:9.3f}",
              file=out)
    for name in matched:
        if name in drops:
            print(f"{name}: mean source drop {drops[name]:.3f} ohm over {plural(averaged[name], 'finger')}", file=out)
        else:
            print(f"{name}: no source column reached from {', '.join(plan.sources)}", file=out)
    for line in verdicts:
        print(line, file=out)
    print(f"routes {'PASS' if passed else 'REJECTED'} {cell_name}", file=out)
    return passed


def main(argv=None):
    return command("routes", "Compare the source and drain paths of a group's matched units, from its GDS.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
