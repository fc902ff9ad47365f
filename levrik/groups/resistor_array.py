"""A row of poly resistor units from a pattern, each resistor's units in series head to head, in a p-tap ring."""

from dataclasses import dataclass

from .. import tech
from ..devices.poly_resistor import HEAD, draw_markers, draw_unit
from ..devices.poly_resistor import check as check_unit
from ..draw import Canvas, Drawn, RequestError, microns
from . import guard_ring, patterns

UNIT_SPACE = tech.POLY_SPACE      # Magic holds precision resistors to poly.2 from each other
LEG = tech.RISER_WIDTH
RUN = tech.TRACK_WIDTH
PITCH = tech.TRACK_PITCH
REACH = tech.VIA // 2 + tech.VIA_ENCLOSURE_END
SIDES = ("bottom", "top")


@dataclass
class Strap:
    letter: str
    side: str
    first: int            # column of the left unit
    last: int             # column of the right unit
    metal: str = "met1"   # metal of the horizontal run
    level: int = 0        # 0 is the level nearest the heads

    def crosses(self, other):
        return self.side == other.side and (self.first < other.first < self.last < other.last
                                             or other.first < self.first < other.last < self.last)

    def holds(self, other):
        return self.side == other.side and self.first < other.first and other.last < self.last


def check(kind, w, l, pattern):
    w_nm, l_nm = check_unit(kind, w, l)
    parsed = patterns.read(pattern)
    if len(parsed.rows) > 1:
        raise RequestError(f"pattern {pattern!r} has {len(parsed.rows)} rows, and a resistor array has one row")
    return w_nm, l_nm, parsed


def chains(letters):
    """{letter: columns of its units in pattern order}, with the end dummies at columns 0 and len + 1."""
    found = {}
    for index, letter in enumerate(letters):
        found.setdefault(letter, []).append(index + 1)
    return dict(sorted(found.items()))


def free_side(count):
    """Side of the last unit's free head: the chain turns at every unit and starts at a bottom head."""
    return "top" if count % 2 else "bottom"


def plan_straps(columns_of):
    """Straps of every resistor, with the metal and level of each run.

    A strap that crosses another on its side runs on met2 and rises to it on met1, so met1 runs only ever
    nest. The met2 runs take the levels nearest the heads and every met1 run lies above the runs it holds,
    so a met2 run never meets a met1 one and any strap may run on met2.
    """
    straps = []
    for letter, columns in columns_of.items():
        for index in range(len(columns) - 1):
            straps.append(Strap(letter, SIDES[1 - index % 2], columns[index], columns[index + 1]))
    for strap in straps:
        if any(strap.crosses(other) for other in straps):
            strap.metal = "met2"

    # Resistors of one unit count get the same vias: their longest met1 straps rise to met2 until they do
    alike = {}
    for letter, columns in columns_of.items():
        alike.setdefault(len(columns), []).append(letter)
    for letters in alike.values():
        raised = {letter: sum(strap.letter == letter and strap.metal == "met2" for strap in straps) for letter in letters}
        for letter in letters:
            lower = [strap for strap in straps if strap.letter == letter and strap.metal == "met1"]
            for strap in sorted(lower, key=lambda strap: strap.first - strap.last)[:max(raised.values()) - raised[letter]]:
                strap.metal = "met2"

    for side in SIDES:
        upper = [strap for strap in straps if strap.side == side and strap.metal == "met2"]
        ends = []
        for strap in sorted(upper, key=lambda strap: strap.first):
            free = [level for level, end in enumerate(ends) if end < strap.first]
            if free:
                strap.level = free[0]
                ends[strap.level] = strap.last
            else:
                strap.level = len(ends)
                ends.append(strap.last)
        lower = [strap for strap in straps if strap.side == side and strap.metal == "met1"]
        depth = {}
        for strap in sorted(lower, key=lambda strap: strap.last - strap.first):
            inside = [depth[id(other)] for other in lower if strap.holds(other)]
            depth[id(strap)] = 1 + max(inside) if inside else 0
            strap.level = len(ends) + depth[id(strap)]
    return straps


def ring_hole(canvas, kind):
    """The smallest ring hole that keeps every layer of the array its rule's distance from the ring's tap."""
    return guard_ring.hole_around(canvas, {
        "poly": tech.RESISTOR_TO_DIFF, "li": tech.LI_SPACE, "met1": tech.MET1_SPACE, "met2": 0,
        "npc": tech.NPC_ENCLOSURE, "psdm": tech.IMPLANT_ENCLOSURE, tech.RESISTOR_MARKERS[kind]: 0})


def upright(canvas, x):
    """A box function for one unit's own frame, turned so that its length runs up from column edge x."""
    def box(layer, left, bottom, right, top):
        return canvas.box(layer, x + bottom, left, x + top, right)
    return box


def resistor_array(w, l, pattern, kind="res_xhigh_po", name=None):
    """Units of a poly resistor kind, w by l um, in one row as pattern, a dummy at each end, each resistor in series."""
    w_nm, l_nm, parsed = check(kind, w, l, pattern)
    letters = parsed.rows[0]
    model = tech.RESISTOR_MODELS[kind][w_nm]
    name = name or f"{kind}_array_w{microns(w_nm).replace('.', 'p')}_l{microns(l_nm).replace('.', 'p')}_{pattern.lower()}"
    canvas = Canvas(name)
    pitch = w_nm + UNIT_SPACE
    count = len(letters) + 2

    # Units and their markers
    heads = []
    for column in range(count):
        drawn = draw_unit(upright(canvas, column * pitch), w_nm, l_nm)
        heads.append({"bottom": drawn["P"], "top": drawn["M"]})
    draw_markers(upright(canvas, 0), kind, -HEAD, l_nm + HEAD, 0, (count - 1) * pitch + w_nm)

    # Straps
    columns_of = chains(letters)
    straps = plan_straps(columns_of)
    top = max(head["top"].top for head in heads) + tech.MET1_SPACE + RUN // 2
    bottom = min(head["bottom"].bottom for head in heads) - tech.MET1_SPACE - RUN // 2
    for strap in straps:
        outward = 1 if strap.side == "top" else -1
        y = (top if strap.side == "top" else bottom) + outward * strap.level * PITCH
        xs = [heads[column][strap.side].center().x for column in (strap.first, strap.last)]
        for x, column in zip(xs, (strap.first, strap.last)):
            head = heads[column][strap.side]
            low, high = sorted((head.top if strap.side == "top" else head.bottom, y + outward * REACH))
            canvas.box("met1", x - LEG // 2, low, x + LEG // 2, high)
            if strap.metal == "met2":
                half = tech.VIA // 2
                canvas.box("via", x - half, y - half, x + half, y + half)
        past = REACH if strap.metal == "met2" else LEG // 2
        canvas.box(strap.metal, xs[0] - past, y - RUN // 2, xs[1] + past, y + RUN // 2)

    # Ring, with the implant filling its hole, and the dummies' heads tied to it
    hole = ring_hole(canvas, kind)
    canvas.box("psdm", hole.left, hole.bottom, hole.right, hole.top)
    ring = guard_ring.draw(canvas, "p", hole)
    for column, edge in ((0, hole.left), (count - 1, hole.right)):
        for head in heads[column].values():
            canvas.box("met1", min(edge, head.left), head.bottom, max(edge, head.right), head.top)

    # Ports
    canvas.merge()
    ports, terminals = [], {}
    for letter, columns in columns_of.items():
        for port, head in ((f"P{letter}", heads[columns[0]]["bottom"]),
                           (f"M{letter}", heads[columns[-1]][free_side(len(columns))])):
            ports.append(port)
            terminals[port] = (head.center().x, head.center().y)
    line = ring.centreline()
    ports.append("B")
    terminals["B"] = (line.center().x, line.bottom)
    for port, (x, y) in terminals.items():
        canvas.label("met1", port, x, y)

    parameters = {"kind": kind, "w": w_nm, "l": l_nm, "pattern": pattern, "pitch": pitch}
    return Drawn(name, canvas.layout, canvas.cell, ports, subcircuit(name, model, l_nm, columns_of, ports), parameters,
                 terminals)


def subcircuit(name, model, l_nm, columns_of, ports):
    size = f"l={microns(l_nm)}"
    lines = [f"* {model} array, written by levrik from the pattern and parameters",
             f".subckt {name} {' '.join(ports)}"]
    for letter, columns in columns_of.items():
        nodes = [f"P{letter}"] + [f"{letter}_{index}" for index in range(1, len(columns))] + [f"M{letter}"]
        for index in range(len(columns)):
            lines.append(f"X{letter}{index + 1} {nodes[index]} {nodes[index + 1]} B {model} {size}")
    lines += [f"XDUMMY{index} B B B {model} {size}" for index in (1, 2)]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)
