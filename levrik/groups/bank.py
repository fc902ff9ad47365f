"""Single 5 V transistors and series stacks of one polarity side by side in one guard ring, joined on met2 tracks."""

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from .. import route, tech
from ..devices import mos
from ..devices.stack import check as check_stack
from ..devices.stack import inner_nets, instances, stack
from ..draw import Canvas, Drawn, RequestError, microns, to_name
from . import guard_ring

DEVICES = {"nfet_g5v0d10v5": ("n", tech.NFET_MODEL), "pfet_g5v0d10v5": ("p", tech.PFET_MODEL)}
KEYS = {
    "single": ({"name", "w", "l", "nf", "drain", "gate", "source"}, {"device"}),
    "stack": ({"name", "w", "l", "count", "top", "gate", "bottom"}, {"device", "strips"}),
}
TERMINALS = {"single": {"drain": "D", "gate": "G", "source": "S"}, "stack": {"top": "TOP", "gate": "GATE", "bottom": "BOTTOM"}}
SIDES = {"S": "left", "D": "right", "G": "up", "TOP": "left", "GATE": "up"}
MARKERS = ("nwell", "hvi", "hvntm")
RISER = tech.RISER_WIDTH
TRACK = tech.TRACK_WIDTH
PITCH = tech.TRACK_PITCH
REACH = tech.VIA // 2 + tech.VIA_ENCLOSURE_END
COLUMN = RISER + tech.MET1_SPACE
# A riser from the far row that ends on the band's outermost track keeps a met1 space from the near row
ROW_CLEARANCE = tech.MET1_SPACE - (PITCH // 2 - REACH)
RING_ALLOWANCE = guard_ring.WIDTH + tech.MV_DIFF_TO_TAP
# Magic draws HVNTM itself, 0.185 um around each n-diffusion, and bridges gaps under 0.7 um, which leaves pieces
# under its width where two devices stand offset. NMOS members therefore keep their diffusions this far apart,
# and their own HVNTM boxes stay apart by the spacing rule.
NDIFF_SPACE = tech.HVNTM_SPACE + 2 * tech.HVNTM_ENCLOSURE
TWO_ROWS_GAIN = 0.9       # two rows only when their outline is at most this share of one row's
ROW_SHIFTS = 8            # column steps that the upper row may move right to clear the lower row's risers


@dataclass
class Pin:
    net: str
    box: db.Box
    side: str             # "left", "right" or "up", towards the band
    column: int = 0       # riser column, counted outward from the member's metal


@dataclass
class Member:
    name: str
    kind: str             # "single" or "stack"
    request: dict
    nets: dict            # primitive port: net
    size: tuple           # w and l in nm
    drawn: Drawn
    pins: list
    body: db.Box          # every layer but the wells and markers
    metal: db.Box
    diffusion: db.Box
    trans: db.Trans = field(default_factory=db.Trans)

    def column_x(self, pin):
        """Centre of a pin's riser in the member's own frame."""
        if pin.side == "up":
            centre = pin.box.center().x
            return centre - centre % tech.GRID
        if pin.side == "left":
            return self.metal.left - tech.MET1_SPACE - RISER // 2 - pin.column * COLUMN
        return self.metal.right + tech.MET1_SPACE + RISER // 2 + pin.column * COLUMN

    def extent(self):
        """(left, right) of the member's met1 with its risers, in its own frame."""
        xs = [self.column_x(pin) for pin in self.pins if pin.side != "up"]
        return min([self.metal.left] + [x - RISER // 2 for x in xs]), max([self.metal.right] + [x + RISER // 2 for x in xs])

    def width(self):
        left, right = self.extent()
        return max(right, self.body.right) - min(left, self.body.left)


# Requests
def read_member(number, entry, device):
    if not isinstance(entry, dict):
        raise RequestError(f"member {number} must be a table of name, w, l and nets, not {entry!r}")
    kind = "stack" if "count" in entry else "single"
    label = f"member {entry['name']}" if isinstance(entry.get("name"), str) else f"member {number}"
    needed, optional = KEYS[kind]
    missing = sorted(needed - set(entry))
    unknown = sorted(set(entry) - needed - optional)
    if missing:
        raise RequestError(f"{label} lacks {', '.join(missing)}")
    if unknown:
        raise RequestError(f"{label} has unknown keys {', '.join(unknown)}")
    name = to_name(entry["name"], "member name")
    if entry.get("device", device) != device:
        raise RequestError(f"member {name} is a {entry['device']}, and this bank holds {device} devices only")
    try:
        if kind == "stack":
            size = check_stack(device, entry["w"], entry["l"], entry["count"], entry.get("strips"))[:2]
        else:
            size = mos.check(entry["w"], entry["l"], entry["nf"], 0, "top")
    except RequestError as error:
        raise RequestError(f"member {name}: {error}") from None
    nets = {}
    for key, port in TERMINALS[kind].items():
        net = to_name(entry[key], f"{key} net of member {name}")
        if net.upper() == "B":
            raise RequestError(f"member {name} has its {key} on {net}, and B is the bank's bulk, the ring")
        nets[port] = net
    return kind, name, nets, size


def check(device, members):
    if device not in DEVICES:
        raise RequestError(f"device {device!r} must be one of {', '.join(DEVICES)}")
    if not isinstance(members, (list, tuple)) or not members:
        raise RequestError("a bank needs at least one member")
    read = [read_member(number, entry, device) for number, entry in enumerate(members, 1)]
    seen = {}
    for _kind, name, _nets, _size in read:
        if name.lower() in seen:
            first = seen[name.lower()]
            raise RequestError(f"member name {name} is used twice" if first == name else
                               f"member names {first} and {name} are one name to SPICE, which ignores case")
        seen[name.lower()] = name
    nets = {net.lower(): net for _kind, _name, member_nets, _size in read for net in member_nets.values()}
    for (kind, name, _nets, _size), entry in zip(read, members):
        if kind != "stack":
            continue
        for inner in inner_nets(f"{name}_", entry["count"]):
            if inner.lower() in nets:
                raise RequestError(f"net {nets[inner.lower()]} is also an inner node of stack {name}")
    return read


# Members and their pins
def draw_member(kind, name, nets, size, entry, device):
    polarity = DEVICES[device][0]
    if kind == "stack":
        drawn = stack(device, entry["w"], entry["l"], entry["count"], entry.get("strips"), tap=False)
        sides = {**SIDES, "BOTTOM": drawn.parameters["bottom_side"]}
    else:
        drawn = mos.draw(polarity, entry["w"], entry["l"], entry["nf"], 0, "top", False)
        sides = SIDES
    pins = [Pin(net, drawn.pins[port], sides[port]) for port, net in nets.items()]
    for side in ("left", "right"):
        # The highest pin takes the column nearest the member, so that no riser passes another pin's extension
        placed = sorted((pin for pin in pins if pin.side == side), key=lambda pin: -pin.box.top)
        for column, pin in enumerate(placed):
            pin.column = column
            for inner in placed[:column]:
                if inner.box.bottom - pin.box.top < tech.MET1_SPACE:
                    raise AssertionError(f"the risers of {inner.net} and {pin.net} of member {name} would touch")
    body, extents = db.Box(), {}
    for index in drawn.layout.layer_indexes():
        info = drawn.layout.get_info(index)
        layer = next(key for key, value in tech.LAYERS.items() if value == (info.layer, info.datatype))
        extents[layer] = drawn.cell.bbox_per_layer(index)
        if layer not in MARKERS:
            body += extents[layer]
    return Member(name, kind, entry, nets, size, drawn, pins, body, extents["met1"], extents["diff"])


def copy_member(canvas, member):
    """Every shape of the member's cell but its labels, moved into place."""
    for index in member.drawn.layout.layer_indexes():
        info = member.drawn.layout.get_info(index)
        target = canvas.cell.shapes(canvas.layout.layer(info.layer, info.datatype))
        for shape in member.drawn.cell.shapes(index).each():
            if not shape.is_text():
                target.insert(shape.polygon.transformed(member.trans))


# Rows
def estimate(rows):
    """Outline of rows with their band and an allowance for the ring, in nm2, for choosing the arrangement."""
    nets = {pin.net for row in rows for member in row for pin in member.pins}
    width = max(sum(member.width() for member in row) + (len(row) - 1) * tech.IMPLANT_SPACE for row in rows)
    height = sum(max(member.body.height() for member in row) + ROW_CLEARANCE for row in rows) + len(nets) * PITCH
    return (width + 2 * RING_ALLOWANCE) * (height + 2 * RING_ALLOWANCE)


def arrange(members):
    """One row, or two when that is clearly smaller; members keep their order within a row."""
    best = [list(members)], estimate([list(members)])
    one = best[1]
    for mask in range(1, 2 ** (len(members) - 1)):
        upper = [member for index, member in enumerate(members) if index and mask >> (index - 1) & 1]
        lower = [member for member in members if member not in upper]
        area = estimate([lower, upper])
        if area < best[1]:
            best = [lower, upper], area
    return best[0] if best[1] <= TWO_ROWS_GAIN * one else [list(members)]


def place_row(row, start, polarity):
    """x offsets of a row's members from start, each its rules' distance from the one before."""
    offsets, previous = [], None
    for member in row:
        left, right = member.extent()
        if previous is None:
            dx = start - min(left, member.body.left)
        else:
            metal_right, body_right, diffusion_right = previous
            dx = max(metal_right + tech.MET1_SPACE - left, body_right + tech.IMPLANT_SPACE - member.body.left)
            if polarity == "n":
                dx = max(dx, diffusion_right + NDIFF_SPACE - member.diffusion.left)
        dx += -dx % tech.GRID
        offsets.append(dx)
        previous = right + dx, member.body.right + dx, member.diffusion.right + dx
    return offsets


def risers_of(row, offsets, number):
    return [(number, offset + member.column_x(pin), pin.net) for member, offset in zip(row, offsets) for pin in member.pins]


def conflicts(lower, upper, order):
    """Pairs of risers from the two rows that would meet in the band.

    Risers less than a column apart meet unless the upper one ends on a higher track, or both are of one net on
    one x, where their vias coincide.
    """
    slot = {net: index for index, net in enumerate(order)}
    found = []
    for low in lower:
        for high in upper:
            apart = abs(low[1] - high[1])
            if apart >= COLUMN or slot[high[2]] > slot[low[2]] or (low[2] == high[2] and apart == 0):
                continue
            found.append((low, high))
    return found


def plan_band(rows, polarity):
    """(track order from the bottom, x offsets of each row); shared nets go between the rows' own."""
    lower_offsets = place_row(rows[0], 0, polarity)
    lower = risers_of(rows[0], lower_offsets, 0)
    lower_nets = list(dict.fromkeys(net for _row, _x, net in lower))
    if len(rows) == 1:
        return lower_nets, [lower_offsets]
    for shift in range(ROW_SHIFTS):
        upper_offsets = place_row(rows[1], shift * COLUMN, polarity)
        upper = risers_of(rows[1], upper_offsets, 1)
        upper_nets = list(dict.fromkeys(net for _row, _x, net in upper))
        shared = [net for net in lower_nets if net in upper_nets]
        own_lower = [net for net in lower_nets if net not in shared]
        own_upper = [net for net in upper_nets if net not in shared]
        for middle in itertools.islice(itertools.permutations(shared), 720):
            order = own_lower + list(middle) + own_upper
            if not conflicts(lower, upper, order):
                return order, [lower_offsets, upper_offsets]
    raise AssertionError(f"no track order and shift up to {ROW_SHIFTS} columns keeps the two rows' risers apart")


# Drawing
def ring_hole(canvas):
    return guard_ring.hole_around(canvas, {
        "diff": tech.MV_DIFF_TO_TAP, "poly": tech.POLY_TO_TAP, "li": tech.LI_SPACE, "met1": tech.MET1_SPACE,
        "met2": tech.MET2_SPACE, "nsdm": tech.IMPLANT_ENCLOSURE, "psdm": tech.IMPLANT_ENCLOSURE,
        "hvntm": tech.HVNTM_ENCLOSURE, "npc": tech.NPC_ENCLOSURE})


def draw_risers(canvas, member, centres):
    """Each pin's met1 out to its column and up to its track, with a via there; returns the risers' x in the cell."""
    inverse = member.trans.inverted()
    found = []
    for pin in member.pins:
        x = member.column_x(pin)
        track = inverse * db.Point(x, centres[pin.net])
        half = RISER // 2
        if pin.side == "left":
            shapes = [db.Box(x - half, pin.box.bottom, pin.box.right, pin.box.top)]
        elif pin.side == "right":
            shapes = [db.Box(pin.box.left, pin.box.bottom, x + half, pin.box.top)]
        else:
            shapes = []
        shapes.append(db.Box(x - half, pin.box.bottom, x + half, track.y + REACH))
        for shape in shapes:
            placed = shape.transformed(member.trans)
            canvas.box("met1", placed.left, placed.bottom, placed.right, placed.top)
        centre = member.trans * db.Point(x, track.y)
        route.via(canvas, centre.x, centre.y)
        found.append(centre.x)
    return found


def bank(device, members, name=None):
    """Single devices and series stacks of one device kind in one row or two, on met2 tracks, in one guard ring."""
    read = check(device, members)
    polarity, model = DEVICES[device]
    name = name or f"{device.split('_')[0]}_bank_{'_'.join(member[1] for member in read)}"
    canvas = Canvas(name)
    drawn = [draw_member(*member, entry, device) for member, entry in zip(read, members)]
    rows = arrange(drawn)
    order, offsets = plan_band(rows, polarity)

    # Tracks from the bottom of the band at y = 0, the lower row below it and the upper row above, mirrored
    centres = {net: PITCH // 2 + index * PITCH for index, net in enumerate(order)}
    band_top = len(order) * PITCH
    for number, (row, row_offsets) in enumerate(zip(rows, offsets)):
        for member, dx in zip(row, row_offsets):
            if number == 0:
                member.trans = db.Trans(dx, -ROW_CLEARANCE - member.body.top)
            else:
                member.trans = db.Trans(db.Vector(dx, band_top + ROW_CLEARANCE + member.body.top)) * db.Trans.M0
            copy_member(canvas, member)
    riser_xs = [x for member in drawn for x in draw_risers(canvas, member, centres)]
    extents = [[edge + member.trans.disp.x for edge in member.extent()] for member in drawn]
    left = min([x - REACH for x in riser_xs] + [extent[0] for extent in extents])
    right = max([x + REACH for x in riser_xs] + [extent[1] for extent in extents])
    for y in centres.values():
        canvas.box("met2", left, y - TRACK // 2, right, y + TRACK // 2)

    # Ring, with B on a met2 pad over its bottom side
    hole = ring_hole(canvas)
    ring = guard_ring.draw(canvas, "p" if polarity == "n" else "n", hole)
    line = ring.centreline()
    reach = tech.LATCHUP_REACH
    if line.width() > 2 * reach and line.height() > 2 * reach:
        far = db.Box(line.left + reach, line.bottom + reach, line.right - reach, line.top - reach)
        if not (canvas.region("diff") & db.Region(far)).is_empty():
            raise RequestError(f"bank {name} leaves diffusion more than {microns(reach)} um from every side of its ring, "
                               "over the latch-up limit (LU.2, LU.3); split its members into smaller banks")
    axis = (line.left + line.right) // 2
    axis -= axis % tech.GRID
    canvas.box("met2", axis - TRACK // 2, line.bottom - TRACK // 2, axis + TRACK // 2, line.bottom + TRACK // 2)
    route.via(canvas, axis, line.bottom)

    # Ports: every net on its track, and the ring
    canvas.merge()
    middle = (left + right) // 2
    middle -= middle % tech.GRID
    ports = list(dict.fromkeys(net for member in drawn for net in member.nets.values())) + ["B"]
    terminals = {net: (middle, centres[net]) for net in ports[:-1]}
    terminals["B"] = (axis, line.bottom)
    for net, (x, y) in terminals.items():
        canvas.label("met2", net, x, y)

    parameters = {"device": device, "members": [dict(entry) for entry in members],
                  "rows": [[member.name for member in row] for row in rows], "tracks": order}
    return Drawn(name, canvas.layout, canvas.cell, ports, subcircuit(name, model, drawn, ports), parameters, terminals)


def subcircuit(name, model, drawn, ports):
    lines = [f"* {model} bank, written by levrik from the members' parameters", f".subckt {name} {' '.join(ports)}"]
    for member in drawn:
        entry = member.request
        w_nm, l_nm = member.size
        if member.kind == "stack":
            nets = member.nets
            lines += instances(f"X{member.name}_", f"{member.name}_", model, w_nm, l_nm, entry["count"],
                               nets["TOP"], nets["GATE"], nets["BOTTOM"])
            continue
        size = f"w={microns(w_nm)} l={microns(l_nm)}"
        nets = member.nets
        lines += [f"X{member.name}_{finger} {nets['D']} {nets['G']} {nets['S']} B {model} {size}"
                  for finger in range(1, entry["nf"] + 1)]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)
