"""Ring check: every ring of a floorplan file drawn as a closed tap loop, contacted to met1 and on its net."""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import tech
from . import CheckError, command, devices, floorplan

METALS = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
SIDES = ("bottom", "right", "top", "left")


@dataclass
class Loop:
    polygon: db.Polygon
    hole: db.Region
    area: int
    claimed_by: list = field(default_factory=list)

    @property
    def box(self):
        return self.polygon.bbox()


def um(value):
    return f"{value / 1000:.3f}"


def spell_box(box):
    return f"({um(box.left)}, {um(box.bottom)}; {um(box.right)}, {um(box.top)}) um"


def flat_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def loops_of(tap):
    """One Loop for every hole of every merged tap polygon; the hole's region is what the loop encloses."""
    found = []
    for polygon in tap.each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            found.append(Loop(polygon, db.Region(hole), hole.area()))
    return found


def holds(region, shapes):
    return (shapes - region).is_empty()


def surrounds(polygon, box):
    """A tap shape without a hole around box: its extent holds box while the shape stays clear of it."""
    return polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2) and not polygon.touches(box)


# Metal nets, with tap and well left out
class MetalNets:
    def __init__(self, layout, cell, labels):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {name: devices.layer(self.l2n, layout, name) for name in METALS}
        chain = [self.layers[name] for name in METALS]
        for region in chain:
            self.l2n.connect(region)
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()
        self.texts = {}
        self.pieces = {}
        for text, metal, point in labels:
            net = self.l2n.probe_net(self.layers[metal], point)
            if net is None:
                raise CheckError(f"label {text} at ({point.x}, {point.y}) lies on no {metal}")
            self.texts.setdefault(net.cluster_id, set()).add(text)
            self.pieces.setdefault(text, set()).add(net.cluster_id)

    def net_at(self, point):
        net = self.l2n.probe_net(self.layers["met1"], point)
        return net.cluster_id if net is not None else None

    def name(self, net):
        return "+".join(sorted(self.texts.get(net, ()))) or "(none)"


# Contacts along the loop
def contacts_of(loop, cuts):
    """(centre doubled, mcon point) of each licon on the loop's tap that has li, mcon and met1 over it."""
    licons = cuts["licon"].inside(db.Region(loop.polygon)).inside(cuts["li"])
    mcons = cuts["mcon"].inside(cuts["li"]).inside(cuts["met1"]).interacting(licons)
    found = []
    for licon in licons.interacting(mcons).each():
        mcon = next(iter(mcons.interacting(db.Region(licon)).each())).bbox()
        box = licon.bbox()
        found.append(((box.left + box.right, box.bottom + box.top), mcon.center()))
    return found


def centreline(loop):
    """Corners of the line through the middle of each side, doubled; None for a loop that is not a rectangle."""
    polygon = loop.polygon
    if polygon.holes() != 1 or polygon.num_points_hull() != 4 or polygon.num_points_hole(0) != 4:
        return None
    outer, inner = polygon.bbox(), loop.hole.bbox()
    if polygon.area() != outer.area() - inner.area():
        return None
    return (outer.left + inner.left, outer.bottom + inner.bottom, outer.right + inner.right, outer.top + inner.top)


def along(line, point):
    """Distance along the centreline from its lower left corner, counterclockwise, of the nearest point to point."""
    left, bottom, right, top = line
    width, height = right - left, top - bottom
    x, y = point
    clamp_x, clamp_y = min(max(x, left), right), min(max(y, bottom), top)
    options = [
        (abs(y - bottom) + abs(x - clamp_x), clamp_x - left),
        (abs(x - right) + abs(y - clamp_y), width + clamp_y - bottom),
        (abs(y - top) + abs(x - clamp_x), width + height + right - clamp_x),
        (abs(x - left) + abs(y - clamp_y), 2 * width + height + top - clamp_y),
    ]
    return min(options)[1] % (2 * (width + height))


def side_gaps(line, positions):
    """{side: (contacts on it, largest gap over it in doubled nm)}; a corner contact counts on both of its sides."""
    left, bottom, right, top = line
    width, height = right - left, top - bottom
    perimeter = 2 * (width + height)
    spans = dict(zip(SIDES, [(0, width), (width, width + height), (width + height, 2 * width + height),
                             (2 * width + height, perimeter)]))
    ordered = sorted(positions)
    gaps = [(first, second) for first, second in zip(ordered, ordered[1:])]
    if ordered:
        gaps.append((ordered[-1], ordered[0] + perimeter))
    result = {}
    for side, (start, end) in spans.items():
        count = sum(1 for position in ordered if start <= position <= end or start <= position + perimeter <= end)
        largest = 0
        for first, second in gaps:
            for shift in (0, perimeter):
                if max(first, start + shift) < min(second, end + shift):
                    largest = max(largest, second - first)
        result[side] = (count, largest if ordered else perimeter)
    return result


# Matching rings to loops
def ring_devices(extraction, ring):
    by_name = {}
    for device in extraction.devices:
        by_name.setdefault(device.name, []).append(device)
    shapes = db.Region()
    for name in ring.devices:
        found = by_name.get(name, [])
        if not found:
            raise CheckError(f"device {name} of ring {ring.name} has no unit in {extraction.cell}")
        if len(found) > 1:
            raise CheckError(f"{len(found)} devices of {extraction.cell} are named {name}")
        shapes += found[0].shapes
    return shapes


def match(plan, loops, shapes):
    """(claims, taken), each {ring name: Loop}; a ring claims the innermost closed loop of its kind holding its devices."""
    claims = {}
    for ring in plan.rings:
        holding = [loop for loop in loops[ring.kind] if holds(loop.hole, shapes[ring.name])]
        if holding:
            loop = min(holding, key=lambda loop: loop.area)
            loop.claimed_by.append(ring.name)
            claims[ring.name] = loop
    # A loop that several rings claim goes to the one whose devices spread widest, and to none on a tie
    taken = {}
    for name, loop in claims.items():
        spread = {other: shapes[other].bbox().area() for other in loop.claimed_by}
        widest = max(spread.values())
        if spread[name] == widest and list(spread.values()).count(widest) == 1:
            taken[name] = loop
    return claims, taken


def run(gds, cell_name, floorplan_path, out=None):
    """Print the report; returns True when every ring is drawn closed, contacted and on its net."""
    out = out or sys.stdout
    plan = floorplan.read_for(floorplan_path, cell_name)
    if not plan.rings:
        raise CheckError(f"floorplan {floorplan_path} names no ring")
    extraction = devices.extract(gds, cell_name, plan.sources)
    shapes = {ring.name: ring_devices(extraction, ring) for ring in plan.rings}

    # Flat copy, labels of the top cell taken first
    layout, cell = devices.read_layout(gds, cell_name)
    labels = devices.top_labels(layout, cell)
    cell.flatten(True)
    nets = MetalNets(layout, cell, labels)
    tap, nwell = flat_region(layout, cell, "tap"), flat_region(layout, cell, "nwell")
    taps = {"ptap": tap - nwell, "ntap": tap & nwell}
    loops = {kind: loops_of(region) for kind, region in taps.items()}
    cuts = {name: flat_region(layout, cell, name) for name in ("licon", "li", "mcon", "met1")}
    claims, taken = match(plan, loops, shapes)

    faults = []
    for kind in floorplan.RING_KINDS:
        named = sum(1 for ring in plan.rings if ring.kind == kind)
        if len(loops[kind]) < named:
            faults.append(f"{kind}: rings named {named}, closed loops drawn {len(loops[kind])}")
    print(f"rings {cell_name}: {len(plan.rings)} named, {len(loops['ptap'])} closed ptap and "
          f"{len(loops['ntap'])} closed ntap loops drawn", file=out)
    for ring in plan.rings:
        if ring.name in taken:
            line, found = judge(ring, taken[ring.name], cuts, nets)
            print(line, file=out)
            faults += found
        else:
            faults.append(absent(ring, claims.get(ring.name), shapes[ring.name], taps[ring.kind]))
    for fault in faults:
        print(fault, file=out)
    print(f"rings {'FAIL' if faults else 'PASS'} {cell_name}", file=out)
    return not faults


def absent(ring, claimed, shapes, tap):
    """Why a ring has no loop: another ring took its loop, its tap has a gap, or nothing is drawn."""
    if claimed is not None:
        others = ", ".join(other for other in claimed.claimed_by if other != ring.name)
        return (f"ring {ring.name}: missing, its innermost loop {spell_box(claimed.box)} also holds the devices of "
                f"ring {others}, and one loop serves one ring")
    box = shapes.bbox()
    if any(surrounds(polygon, box) for polygon in tap.each() if not polygon.holes()):
        return f"ring {ring.name}: open, the {ring.kind} around its devices has a gap"
    return f"ring {ring.name}: missing, no closed {ring.kind} loop holds its devices"


def judge(ring, loop, cuts, nets):
    """(report line, faults) of a ring and its loop: contacts a side, their largest gap and the net they reach."""
    label = f"ring {ring.name}"
    line = centreline(loop)
    if line is None:
        raise CheckError(f"{label}: loop {spell_box(loop.box)} is not a rectangular ring, which this check cannot read")
    found = contacts_of(loop, cuts)
    sides = side_gaps(line, [along(line, centre) for centre, _point in found])
    reached = {}
    for _centre, point in found:
        net = nets.net_at(point)
        reached[net] = reached.get(net, 0) + 1
    spelled = ", ".join(f"{nets.name(net)} ({count} contacts)" for net, count in reached.items()) or "(none)"
    counts = " ".join(f"{side} {sides[side][0]}" for side in SIDES)
    largest = max(gap for _count, gap in sides.values())
    report = (f"{label}: {ring.kind} loop {spell_box(loop.box)}, closed, contacts {counts}, "
              f"largest gap {um(largest / 2)} um, met1 on {spelled}")

    faults = []
    pitch = tech.RING_CONTACT_PITCH
    over = [f"{side} {um(gap / 2)} um" for side, (_count, gap) in sides.items() if gap > 2 * pitch]
    if not found:
        return report, [f"{label}: untapped, no licon on its tap reaches met1"]
    if over:
        faults.append(f"{label}: untapped, gaps between contacts over the {um(pitch)} um pitch on {', '.join(over)}")
    wrong = {net: count for net, count in reached.items() if ring.net not in nets.texts.get(net, ())}
    pieces = len(nets.pieces.get(ring.net, ()))
    if wrong:
        names = "+".join(sorted({nets.name(net) for net in wrong}))
        faults.append(f"{label}: on net {names}, not {ring.net}, at {sum(wrong.values())} of {len(found)} contacts")
    elif pieces > 1:
        faults.append(f"{label}: on net {ring.net}, not all of {ring.net}, as {ring.net} labels {pieces} pieces of metal "
                      "that meet only through tap or well")
    return report, faults


def main(argv=None):
    return command("rings", "Check the rings of a floorplan file: closed, contacted, on their net.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
