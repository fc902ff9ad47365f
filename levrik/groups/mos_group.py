"""Rows of 5 V transistor units drawn from a pattern, routed to their terminals, in a guard ring."""

from dataclasses import dataclass, field

from .. import route, tech
from ..devices import mos
from ..draw import Canvas, Drawn, RequestError, microns, spread, to_count
from . import guard_ring, patterns

DEVICES = {"nfet_g5v0d10v5": ("n", tech.NFET_MODEL), "pfet_g5v0d10v5": ("p", tech.PFET_MODEL)}
SD = tech.SOURCE_DRAIN_LENGTH
CUT = tech.CONTACT
RISER = tech.RISER_WIDTH
TRACK = tech.TRACK_WIDTH
PITCH = tech.TRACK_PITCH
REACH = tech.VIA // 2 + tech.VIA_ENCLOSURE_END   # a riser's end past the centre of its track
DRAIN_CLEARANCE = 200                            # diffusion edge to the first drain-side track slot
TRACK_OVERHANG = 100                             # tracks past the diffusion ends
DUMMIES_MAX = 4
ROWS_MAX = 2             # pattern rows: the source trunks lie below and above the whole group
# An isolating finger's gate riser sits between two source risers one column pitch apart
CASCODE_LENGTH_MIN = 2 * (RISER + tech.MET1_SPACE) - SD


@dataclass
class Finger:
    gate: str
    kind: str             # "active", "end" or "isolating"
    device: str = ""
    unit: int = -1


@dataclass
class Column:
    net: str
    side: str             # "source" or "drain": where its riser goes


@dataclass
class Row:
    role: str             # "mirror", "pair" or "cascode"
    letters: str
    flipped: bool         # source side up
    columns: list
    fingers: list
    base: int = 0
    geometry: object = None
    left: int = 0         # x of the diffusion's left edge

    @property
    def width(self):
        return len(self.columns) * SD + len(self.fingers) * self.geometry.l

    def column_centre(self, index):
        return self.left + index * self.geometry.column_pitch + SD // 2

    def gate_left(self, index):
        return self.left + index * self.geometry.column_pitch + SD

    def lines_up_with(self, other):
        """True when every column of one row stands over the column of the same index in the other."""
        return (self.left, self.geometry.column_pitch, len(self.columns)) == (
            other.left, other.geometry.column_pitch, len(other.columns))

    def side_nets(self, side):
        return list(dict.fromkeys(column.net for column in self.columns if column.side == side))

    def gate_nets(self):
        return list(dict.fromkeys(finger.gate for finger in self.fingers if finger.kind == "active"))

    def has_isolating(self):
        return any(finger.kind == "isolating" for finger in self.fingers)


@dataclass
class Slot:
    net: str
    centre: int = 0


@dataclass
class Band:
    slots: list = field(default_factory=list)
    lower: list = field(default_factory=list)   # slot indexes that risers from below may end on
    upper: list = field(default_factory=list)
    parts: tuple = (0, 0)                       # slots below the lower side's routes, and below the upper side's


def check(device, w, l, pattern, fingers, dummies):
    if device not in DEVICES:
        raise RequestError(f"device {device!r} must be one of {', '.join(DEVICES)}")
    w_nm, l_nm = mos.check(w, l, 1, 0, "top")
    to_count(fingers, "fingers", 2)
    if fingers % 2:
        raise RequestError(f"fingers = {fingers} must be even, so that every unit has a source column at each edge")
    to_count(dummies, "dummies", 0, DUMMIES_MAX)
    parsed = patterns.read(pattern)
    if len(parsed.rows) > ROWS_MAX:
        raise RequestError(f"pattern {pattern!r} has {len(parsed.rows)} rows, and the router joins the sources of "
                           f"{ROWS_MAX} at most")
    return w_nm, l_nm, parsed


def check_cascode(w, l, fingers):
    """(w nm, l nm, fingers) of a cascode row, refused with the limit each breaks."""
    w_nm, l_nm = mos.check(w, l, 1, 0, "top", names=("cascode_w", "cascode_l"))
    if l_nm < CASCODE_LENGTH_MIN:
        raise RequestError(f"cascode_l = {l} um is under {CASCODE_LENGTH_MIN / 1000:g} um, the least length at which "
                           "an isolating finger's gate riser fits between its source risers in a cascoded mirror")
    to_count(fingers, "cascode_fingers", 2)
    if fingers % 2:
        raise RequestError(f"cascode_fingers = {fingers} must be even, so that every unit has a source column at "
                           "each edge")
    return w_nm, l_nm, fingers


def net_names(role, letter, cascoded, sources=None):
    """(gate, source, drain) nets of one unit of a row; sources maps a device to its source net, S by default."""
    if role == "cascode":
        return "GC", f"MID_{letter}", f"D{letter}"
    source = (sources or {}).get(letter, "S")
    return f"G{letter}" if role == "pair" else "G", source, f"MID_{letter}" if cascoded else f"D{letter}"


def build_row(role, letters, fingers, dummies, breaks, flipped, cascoded=False, sources=None):
    """Columns and fingers of one row; breaks are the unit indexes that get an isolating finger before them."""
    units = [net_names(role, letter, cascoded, sources) for letter in letters]
    columns = [Column(units[0][1], "source")]
    row_fingers = []
    for _ in range(dummies):
        row_fingers.append(Finger("B", "end"))
        columns.append(Column(units[0][1], "source"))
    for index, (letter, (gate, source, drain)) in enumerate(zip(letters, units)):
        if index in breaks:
            row_fingers.append(Finger("B", "isolating"))
            columns.append(Column(source, "source"))
        elif index and columns[-1].net != source:
            raise AssertionError(f"units {index - 1} and {index} of {letters} would share a column of two nets")
        for finger in range(fingers):
            row_fingers.append(Finger(gate, "active", letter, index))
            columns.append(Column(drain, "drain") if finger % 2 == 0 else Column(source, "source"))
    for _ in range(dummies):
        row_fingers.append(Finger("B", "end"))
        columns.append(Column(units[-1][1], "source"))
    return Row(role, letters, flipped, columns, row_fingers)


def stack_rows(pattern, kind, fingers, dummies, cascode_fingers=None, sources=None, aligned=True):
    """Rows from bottom to top; a pattern row above another is drawn mirrored. With aligned, every row takes the
    isolating fingers that any row needs, so that columns line up; otherwise a mirror row under cascodes of
    another size takes only those between its own source nets."""
    source_of = {letter: (sources or {}).get(letter, "S") for letter in pattern.devices}
    source_breaks, letter_breaks = set(), set()
    for letters in pattern.rows:
        for index in range(1, len(letters)):
            left, right = letters[index - 1], letters[index]
            if source_of[left] != source_of[right]:
                source_breaks.add(index)
            if left != right:
                letter_breaks.add(index)
    breaks = source_breaks | letter_breaks if kind == "cascode" else source_breaks
    mirror_breaks = breaks if aligned else source_breaks
    rows = []
    for number, letters in enumerate(pattern.rows):
        flipped = number % 2 == 1
        if kind == "cascode":
            pair = [build_row("mirror", letters, fingers, dummies, mirror_breaks, flipped, cascoded=True,
                              sources=sources),
                    build_row("cascode", letters, cascode_fingers or fingers, dummies, breaks, flipped)]
            rows += reversed(pair) if flipped else pair
        else:
            rows.append(build_row(kind, letters, fingers, dummies, breaks, flipped, sources=sources))
    return rows


def facing(row, up):
    """'source' or 'drain': the side of row that faces up (up=True) or down."""
    return "source" if row.flipped == up else "drain"


def side_slots(row, side):
    """(own gate-type nets nearest the row first, connection nets) of one side of a row."""
    if side == "drain":
        return [], row.side_nets("drain")
    own = row.gate_nets() + (["B"] if row.has_isolating() else [])
    return own, row.side_nets("source")


def plan_bands(rows, routed):
    """Track slots of the nets that the router leaves alone: gates, the bulk and a cascode's inner nets."""
    bands = []
    for index in range(len(rows) + 1):
        below = rows[index - 1] if index else None
        above = rows[index] if index < len(rows) else None
        lower_own, lower_links = side_slots(below, facing(below, True)) if below else ([], [])
        upper_own, upper_links = side_slots(above, facing(above, False)) if above else ([], [])
        lower_links = [net for net in lower_links if net not in routed]
        upper_links = [net for net in upper_links if net not in routed]
        both_drains = below and above and facing(below, True) == "drain" and facing(above, False) == "drain"
        # Risers of rows at different pitches would cross between two slots of one band, so such rows get a slot
        # of each shared net on their own side, and join columns past the row ends tie the two
        apart = below and above and not below.lines_up_with(above)
        shared = [] if both_drains or apart else [net for net in lower_links if net in upper_links]
        lower_only = [net for net in lower_links if net not in shared]
        upper_only = [net for net in upper_links if net not in shared]
        names = lower_own + lower_only + shared + upper_only + list(reversed(upper_own))
        band = Band([Slot(net) for net in names])
        count = len(lower_own) + len(lower_only)
        band.lower = list(range(count + len(shared)))
        band.upper = list(range(count, len(names)))
        band.parts = (count, count + len(shared))
        bands.append(band)
    return bands


class Frame:
    """Maps a row's own coordinates (diffusion from 0 to w, source side below) onto the cell."""

    def __init__(self, row):
        self.row, self.w = row, row.geometry.w

    def y(self, local):
        return self.row.base + (self.w - local if self.row.flipped else local)

    def box(self, canvas, layer, left, bottom, right, top):
        low, high = sorted((self.y(bottom), self.y(top)))
        return canvas.box(layer, left, low, right, high)


@dataclass
class Geometry:
    w: int
    l: int
    licon_ys: list
    li: tuple
    mcon_ys: list
    strip: tuple
    bar_licon: tuple

    @classmethod
    def of(cls, w, l):
        licon_ys, li, mcon_ys, strip = mos.column_cuts(w)
        top = min(-tech.POLY_LICON_TO_DIFF, strip[0] - tech.MET1_SPACE - tech.MET1_ENCLOSURE_END, li[0] - tech.LI_SPACE)
        top -= top % tech.GRID
        return cls(w, l, licon_ys, li, mcon_ys, strip, (top - CUT, top))

    @property
    def column_pitch(self):
        return self.l + SD

    @property
    def bar_poly(self):
        return self.bar_licon[0] - tech.LICON_POLY_ENCLOSURE_END, self.bar_licon[1] + tech.LICON_POLY_ENCLOSURE_END

    @property
    def source_clearance(self):
        return -self.bar_licon[0] + tech.NPC_ENCLOSURE + (PITCH - TRACK) // 2

    @property
    def drain_clearance(self):
        return DRAIN_CLEARANCE


class Drawing:
    def __init__(self, name, polarity, model, sizes, rows, ports):
        """sizes: (w, l) of the fingers of each row role."""
        self.name, self.polarity, self.model = name, polarity, model
        self.rows, self.ports = rows, ports
        geometries = {size: Geometry.of(*size) for size in set(sizes.values())}
        for row in rows:
            row.geometry = geometries[sizes[row.role]]
        # Every row is centred on the axis of the widest, with its left edge on the grid
        axis = grid_middle(0, max(row.width for row in rows))
        for row in rows:
            row.left = -(-(2 * axis - row.width) // (2 * tech.GRID)) * tech.GRID
        self.canvas = Canvas(name)
        self.risers = []          # (band index, x, lower?, far end, net)
        self.dummy_links = []     # (row index, at the left end?, bar left, bar right)
        self.terminals = {}
        self.routed = [net for net in ports if net.startswith(("S", "D"))]
        self.router = route.Router(self, self.routed)

    def frame(self, row_index):
        return Frame(self.rows[row_index])

    # Rows along x
    def row_span(self, row_index):
        row = self.rows[row_index]
        return row.left, row.left + row.width

    def diffusion_span(self):
        """From the left end of the leftmost row to the right end of the rightmost."""
        spans = [self.row_span(index) for index in range(len(self.rows))]
        return min(left for left, _right in spans), max(right for _left, right in spans)

    # Vertical stack
    def plan(self):
        """Bands, branches and their vertical places; end columns' inserts are sized from the placed paths."""
        self.bands = plan_bands(self.rows, self.routed)
        self.router.collect()
        self.router.pad()
        for _ in range(5):
            self.place()
            self.router.finish_terminals()
            span = self.router.size_inserts()
            if span == self.router.insert_span:
                break
            self.router.insert_span = span
        else:
            raise AssertionError("the end columns' inserts did not settle")
        self.place()
        self.router.finish_terminals()
        self.router.check_equal(self.router.paths())

    def place(self):
        router = self.router
        router.tail_y = {}
        cursor = 0
        for index, band in enumerate(self.bands):
            below = self.rows[index - 1] if index else None
            above = self.rows[index] if index < len(self.rows) else None
            lower_stack, upper_stack = router.routed_on(index, True), router.routed_on(index, False)
            tail = router.needs_tail_room(index)
            first, second = band.parts
            clearance_below, clearance_above = self.clearance(below, True), self.clearance(above, False)
            cursor += clearance_below
            cursor = self.place_slots(band.slots[:first], cursor)
            if lower_stack:
                cursor += self.insert_extra(below, True, clearance_below, first)
                for branches in lower_stack:
                    trunk = router.terminals[branches.net].trunk
                    branches.via_y = cursor + PITCH // 2
                    branches.trunk_y = branches.level_y(branches.levels) + (trunk - route.W2) // 2
                    cursor += branches.height(trunk)
                if tail:
                    router.tail_y[index] = cursor + PITCH // 2
                    cursor += PITCH
            cursor = self.place_slots(band.slots[first:second], cursor)
            if upper_stack:
                if tail:
                    router.tail_y[index] = cursor + PITCH // 2
                    cursor += PITCH
                for branches in reversed(upper_stack):
                    trunk = router.terminals[branches.net].trunk
                    branches.trunk_y = cursor + PITCH // 2 + (trunk - route.W2) // 2
                    branches.via_y = branches.trunk_y + (branches.levels + 1) * PITCH + (trunk - route.W2) // 2
                    cursor += branches.height(trunk)
                cursor += self.insert_extra(above, False, clearance_above, len(band.slots) - second)
            cursor = self.place_slots(band.slots[second:], cursor)
            if above:
                cursor += clearance_above
                above.base = cursor
                cursor += above.geometry.w

    def clearance(self, row, up):
        """Distance from a row's diffusion edge, on the side facing up or down, to the band's first slot."""
        if row is None:
            return 0
        return row.geometry.source_clearance if facing(row, up) == "source" else row.geometry.drain_clearance

    @staticmethod
    def place_slots(slots, cursor):
        for slot in slots:
            slot.centre = cursor + PITCH // 2
            cursor += PITCH
        return cursor

    def insert_extra(self, row, up, clearance, slots):
        """Space that a source side's via row needs beyond its gate slots to hold the end columns' inserts."""
        if row is None or facing(row, up) != "source":
            return 0
        room = self.router.insert_room(self.router.insert_span, row)
        return max(0, room - (clearance + slots * PITCH + PITCH // 2))

    def band_of(self, row_index, side):
        """(band index, True when the row lies below the band) for one side of a row."""
        row = self.rows[row_index]
        up = facing(row, True) == side
        return (row_index + 1, True) if up else (row_index, False)

    def slot_for(self, row_index, side, net):
        band_index, lower = self.band_of(row_index, side)
        band = self.bands[band_index]
        allowed = band.lower if lower else band.upper
        for index in allowed:
            if band.slots[index].net == net:
                return band_index, lower, index
        raise AssertionError(f"no slot for {net} on the {side} side of row {row_index}")

    def riser(self, row_index, side, x, start, net, insert=False):
        """A met1 riser at x from local height start on a row to its net's slot or via row on that side."""
        band_index, lower = self.band_of(row_index, side)
        frame = self.frame(row_index)
        if net in self.routed:
            branches = self.router.branches[(band_index, lower, net)]
            centre = branches.via_y
            self.via(x, centre)
            if insert and self.router.insert_span:
                self.router.draw_insert(self.canvas, frame, x, start, centre)
                self.risers.append((band_index, x, lower, centre + (REACH if lower else -REACH), net))
                return
        else:
            centre = self.bands[band_index].slots[self.slot_for(row_index, side, net)[2]].centre
            self.via(x, centre)
        begin = frame.y(start)
        end = centre + REACH if lower else centre - REACH
        low, high = sorted((begin, end))
        self.canvas.box("met1", x - RISER // 2, low, x + RISER // 2, high)
        self.risers.append((band_index, x, lower, end, net))

    def via(self, x, y):
        route.via(self.canvas, x, y)

    def axis(self):
        """The group's axis of symmetry, snapped down to the grid."""
        return grid_middle(*self.diffusion_span())

    # One row of units
    def draw_row(self, row_index):
        row = self.rows[row_index]
        geometry = row.geometry
        frame = Frame(row)
        left, right = self.row_span(row_index)
        frame.box(self.canvas, "diff", left, 0, right, geometry.w)

        # Contacted columns
        half = CUT // 2
        for index, column in enumerate(row.columns):
            x = row.column_centre(index)
            for y in geometry.licon_ys:
                frame.box(self.canvas, "licon", x - half, y, x + half, y + CUT)
            frame.box(self.canvas, "li", x - half, geometry.li[0], x + half, geometry.li[1])
            for y in geometry.mcon_ys:
                frame.box(self.canvas, "mcon", x - half, y, x + half, y + CUT)
            if (row_index, index) in self.router.jumpers:
                self.router.draw_jumper(self.canvas, frame, row_index, index, geometry.strip)
                continue
            start = geometry.strip[1] if column.side == "source" else geometry.strip[0]
            neighbours = row.fingers[max(index - 1, 0):index + 1]
            feeds = sum(1 for finger in neighbours if finger.kind == "active")
            self.riser(row_index, column.side, x, start, column.net, insert=column.side == "source" and feeds == 1)

        # Gate fingers and their poly bars
        bar_poly = geometry.bar_poly
        for index, finger in enumerate(row.fingers):
            gate = row.gate_left(index)
            frame.box(self.canvas, "poly", gate, bar_poly[0], gate + geometry.l, geometry.w + tech.GATE_EXTENSION)
        licons = []
        for first, last, finger in self.bars(row):
            bar_left, bar_right = row.gate_left(first), row.gate_left(last) + geometry.l
            frame.box(self.canvas, "poly", bar_left, bar_poly[0], bar_right, bar_poly[1])
            xs = spread(bar_left + tech.LI_ENCLOSURE_END, bar_right - tech.LI_ENCLOSURE_END, CUT, tech.LICON_SPACE)
            for x in xs:
                frame.box(self.canvas, "licon", x, geometry.bar_licon[0], x + CUT, geometry.bar_licon[1])
            licons += xs
            if finger.kind == "end":
                self.dummy_links.append((row_index, first == 0, bar_left, bar_right))
                continue
            frame.box(self.canvas, "li", bar_left, geometry.bar_licon[0], bar_right, geometry.bar_licon[1])
            if finger.kind == "isolating":
                risers = [grid_middle(bar_left, bar_right)]
            else:
                risers = [row.column_centre(index) for index in range(first + 1, last + 1)
                          if row.columns[index].side == "drain"]
            for x in risers:
                frame.box(self.canvas, "mcon", x - half, geometry.bar_licon[0], x + half, geometry.bar_licon[1])
                self.riser(row_index, "source", x, geometry.bar_licon[1] + tech.MET1_ENCLOSURE_END, finger.gate)
        frame.box(self.canvas, "npc", min(licons) - tech.NPC_ENCLOSURE, geometry.bar_licon[0] - tech.NPC_ENCLOSURE,
                  max(licons) + CUT + tech.NPC_ENCLOSURE, geometry.bar_licon[1] + tech.NPC_ENCLOSURE)

        # Implants
        enclose = tech.IMPLANT_ENCLOSURE
        implant = "nsdm" if self.polarity == "n" else "psdm"
        frame.box(self.canvas, implant, left - enclose, -enclose, right + enclose, geometry.w + enclose)
        if self.polarity == "n":
            frame.box(self.canvas, "hvntm", left - tech.HVNTM_ENCLOSURE, -tech.HVNTM_ENCLOSURE,
                      right + tech.HVNTM_ENCLOSURE, geometry.w + tech.HVNTM_ENCLOSURE)

    @staticmethod
    def bars(row):
        """(first finger, last finger, finger) of every run of fingers that share one poly bar."""
        runs = []
        for index, finger in enumerate(row.fingers):
            key = (finger.kind, index) if finger.kind == "isolating" else (finger.kind, finger.unit)
            if runs and runs[-1][3] == key:
                runs[-1][1] = index
            else:
                runs.append([index, index, finger, key])
        return [(first, last, finger) for first, last, finger, _key in runs]

    def check_risers(self):
        """Risers from both sides of a band that stand within a met1 space in x must end a met1 space apart in y,
        unless they carry one net."""
        near = RISER + tech.MET1_SPACE
        bands = {}
        for band_index, x, lower, end, net in self.risers:
            bands.setdefault(band_index, ([], []))[0 if lower else 1].append((x, end, net))
        for band_index, (lower, upper) in bands.items():
            for x, end, net in lower:
                for other_x, other_end, other_net in upper:
                    if abs(x - other_x) < near and net != other_net and other_end - end < tech.MET1_SPACE:
                        raise AssertionError(f"risers of {net} at x = {x} and {other_net} at x = {other_x} meet in "
                                             f"band {band_index}")

    # Tracks, joins, ring and labels
    def draw_tracks(self):
        left, right = self.diffusion_span()
        slots_of = {}
        for band in self.bands:
            for slot in band.slots:
                slots_of.setdefault(slot.net, []).append(slot)
        joined = [net for net in self.join_order(slots_of) if len(slots_of[net]) > 1 and net != "B"]
        reach = {net: [left - TRACK_OVERHANG, right + TRACK_OVERHANG] for net in slots_of}
        for number, net in enumerate(joined):
            on_left = number % 2 == 0
            place = number // 2
            x = (left - self.end_zone_offset(place) if on_left else right + self.end_zone_offset(place))
            slots = slots_of[net]
            low = min(slot.centre for slot in slots) - REACH
            high = max(slot.centre for slot in slots) + REACH
            self.canvas.box("met1", x - RISER // 2, low, x + RISER // 2, high)
            for slot in slots:
                self.via(x, slot.centre)
            if on_left:
                reach[net][0] = min(reach[net][0], x - REACH)
            else:
                reach[net][1] = max(reach[net][1], x + REACH)
        for net, slots in slots_of.items():
            for slot in slots:
                half = TRACK // 2
                self.canvas.box("met2", reach[net][0], slot.centre - half, reach[net][1], slot.centre + half)
        return slots_of

    @staticmethod
    def join_order(slots_of):
        rank = {"G": 1, "GA": 1, "GB": 1, "GC": 2}
        return sorted(slots_of, key=lambda net: (rank.get(net, 3 if net.startswith("MID") else 4), net))

    @staticmethod
    def end_zone_offset(place):
        """Centre of the place-th join column from the diffusion end, a met1 space past the outer riser."""
        first = -(SD // 2 - RISER // 2) + tech.MET1_SPACE + RISER // 2
        return first + place * (RISER + tech.MET1_SPACE)


def grid_middle(left, right):
    centre = (left + right) // 2
    return centre - centre % tech.GRID


def ring_hole(canvas):
    """The smallest ring hole that keeps every layer of the group its rule's distance from the ring."""
    return guard_ring.hole_around(canvas, {
        "diff": tech.MV_DIFF_TO_TAP, "poly": tech.POLY_TO_TAP, "li": tech.LI_SPACE, "met1": tech.MET1_SPACE,
        "met2": tech.MET2_SPACE, "nsdm": tech.IMPLANT_ENCLOSURE, "psdm": tech.IMPLANT_ENCLOSURE,
        "hvntm": tech.HVNTM_ENCLOSURE, "npc": tech.NPC_ENCLOSURE})


def draw_group(name, device, w, l, pattern, fingers, dummies, kind, ports, cascode=None, sources=None):
    """cascode: (w, l, fingers) of the cascode rows, the mirror's by default; sources: {device: source net}."""
    polarity, model = DEVICES[device]
    cascode = cascode or (w, l, fingers)
    sizes = {"mirror": (w, l), "pair": (w, l), "cascode": cascode[:2]}
    rows = stack_rows(pattern, kind, fingers, dummies, cascode[2], sources, aligned=cascode == (w, l, fingers))
    drawing = Drawing(name, polarity, model, sizes, rows, ports)
    drawing.plan()
    for index in range(len(drawing.rows)):
        drawing.draw_row(index)
    drawing.check_risers()
    canvas = drawing.canvas

    # Tracks and routes size the ring's hole, and the B tracks then reach out to the ring
    slots_of = drawing.draw_tracks()
    drawing.router.draw(canvas)
    hole = ring_hole(canvas)
    ring = guard_ring.draw(canvas, "p" if polarity == "n" else "n", hole)
    line = ring.centreline()
    if "B" in slots_of:
        for slot in slots_of["B"]:
            half = TRACK // 2
            canvas.box("met2", line.left - REACH, slot.centre - half, line.right + REACH, slot.centre + half)
            drawing.via(line.left, slot.centre)
            drawing.via(line.right, slot.centre)

    # End dummies' gates reach the ring on li
    for row_index, at_left, bar_left, bar_right in drawing.dummy_links:
        frame = Frame(drawing.rows[row_index])
        geometry = frame.row.geometry
        reach_left, reach_right = (hole.left, bar_right) if at_left else (bar_left, hole.right)
        frame.box(canvas, "li", reach_left, geometry.bar_licon[0], reach_right, geometry.bar_licon[1])

    # Gate and bulk labels on met2 at the axis; the router has labelled the sources and drains
    axis = drawing.axis()
    drawing.inner = {net: ("met2", axis, min(slots, key=lambda slot: slot.centre).centre)
                     for net, slots in slots_of.items() if net.startswith("MID_")}
    for net in ports:
        if net in drawing.routed:
            terminal = drawing.router.terminals[net]
            drawing.terminals[net] = (terminal.x, terminal.y)
        elif net == "B":
            y = line.bottom
            pad(drawing, axis, y)
            canvas.label("met2", "B", axis, y)
            drawing.terminals["B"] = (axis, y)
        else:
            slot = min(slots_of[net], key=lambda slot: slot.centre)
            canvas.label("met2", net, axis, slot.centre)
            drawing.terminals[net] = (axis, slot.centre)
    canvas.merge()
    return drawing, subcircuit(name, model, drawing.rows, ports, kind)


def pad(drawing, x, y):
    half = TRACK // 2
    drawing.canvas.box("met2", x - half, y - half, x + half, y + half)
    drawing.via(x, y)


def subcircuit(name, model, rows, ports, kind):
    lines = [f"* {model} {kind} group, written by levrik from the pattern and parameters",
             f".subckt {name} {' '.join(ports)}"]
    counts = {}
    for row in rows:
        size = f"w={microns(row.geometry.w)} l={microns(row.geometry.l)}"
        for index, finger in enumerate(row.fingers):
            left, right = row.columns[index].net, row.columns[index + 1].net
            if finger.kind == "active":
                prefix = f"X{'C' if row.role == 'cascode' else ''}{finger.device}"
                drain = left if row.columns[index].side == "drain" else right
                source = right if drain == left else left
            else:
                prefix, drain, source = "XDUMMY", left, right
            counts[prefix] = counts.get(prefix, 0) + 1
            lines.append(f"{prefix}{counts[prefix]} {drain} {finger.gate} {source} B {model} {size}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def result(name, drawing, spice, parameters):
    return Drawn(name, drawing.canvas.layout, drawing.canvas.cell, list(drawing.ports), spice, parameters,
                 dict(drawing.terminals), drawing.router.report(name), inner=dict(drawing.inner))
