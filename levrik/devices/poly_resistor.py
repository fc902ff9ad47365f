"""Straight P+ poly resistor, res_xhigh_po or res_high_po, with a slotted contact head at each end and its own bulk tap.

The two kinds are drawn alike and differ only in their implant marker and model names.
"""

from .. import tech
from ..draw import TAP_HEIGHT, Canvas, Drawn, RequestError, bulk_strip, microns, spread, to_nm

CUT = tech.CONTACT
SLOT = tech.RESISTOR_HEAD_CONTACT_WIDTH
SLOT_LENGTH = tech.RESISTOR_HEAD_CONTACT_LENGTH
HEAD = SLOT_LENGTH + tech.LICON_POLY_ENCLOSURE_END


def name_of(kind, w_nm, l_nm):
    return f"{kind}_w{microns(w_nm).replace('.', 'p')}_l{microns(l_nm).replace('.', 'p')}"


def check(kind, w, l):
    if kind not in tech.RESISTOR_MODELS:
        raise RequestError(f"no poly resistor kind {kind!r}; the kinds are {', '.join(tech.RESISTOR_MODELS)}")
    models = tech.RESISTOR_MODELS[kind]
    w_nm = to_nm(w, "w")
    l_nm = to_nm(l, "l")
    if w_nm not in models:
        widths = ", ".join(microns(width) for width in sorted(models))
        raise RequestError(f"w = {w} um has no {kind} model; the model widths are {widths} um")
    if l_nm < tech.RESISTOR_LENGTH_MIN:
        raise RequestError(f"l = {l} um is under the minimum length of {microns(tech.RESISTOR_LENGTH_MIN)} um")
    return w_nm, l_nm


def slot_rows(w_nm):
    """Lower edges of the head slots across the width, centred."""
    count = tech.RESISTOR_HEAD_CONTACTS[w_nm]
    used = count * SLOT + (count - 1) * tech.RESISTOR_HEAD_CONTACT_SPACE
    first = (w_nm - used) // 2
    first -= first % tech.GRID
    return [first + index * (SLOT + tech.RESISTOR_HEAD_CONTACT_SPACE) for index in range(count)]


def draw_unit(box, w_nm, l_nm):
    """One unit's poly, body marker, head slots, li, mcon and met1 through box, in a frame with the length along x
    from 0 to l and the width along y from 0 to w; returns the heads' met1 boxes."""
    # Body and heads
    # The body marker runs from slot edge to slot edge, so its length is the model's l.
    # Magic reads each head as reaching 80 nm into the marker and adds the 0.16 um back
    # when it writes l, so what it extracts is the marker's length.
    box("poly", -HEAD, 0, l_nm + HEAD, w_nm)
    box("polyres", 0, 0, l_nm, w_nm)

    # Head slots, li, mcon and metal1
    rows = slot_rows(w_nm)
    heads = {}
    for port, (slot_left, slot_right) in (("P", (-SLOT_LENGTH, 0)), ("M", (l_nm, l_nm + SLOT_LENGTH))):
        for y in rows:
            box("licon", slot_left, y, slot_right, y + SLOT)
        li = (slot_left - tech.LI_ENCLOSURE_END, rows[0], slot_right + tech.LI_ENCLOSURE_END, rows[-1] + SLOT)
        box("li", *li)
        xs = spread(li[0], li[2], CUT, tech.MCON_SPACE)
        ys = spread(li[1], li[3], CUT, tech.MCON_SPACE)
        for x in xs:
            for y in ys:
                box("mcon", x, y, x + CUT, y + CUT)
        heads[port] = box("met1", xs[0] - tech.MET1_ENCLOSURE_END, ys[0] - tech.MET1_ENCLOSURE,
                          xs[-1] + CUT + tech.MET1_ENCLOSURE_END, ys[-1] + CUT + tech.MET1_ENCLOSURE)
    return heads


def draw_markers(box, kind, left, right, low, high):
    """NPC and the kind's implant marker over poly that runs from left to right along the length and from low to
    high across it."""
    npc = tech.RESISTOR_NPC_ENCLOSURE
    box("npc", left - npc, low - npc, right + npc, high + npc)
    height = max(high - low + 2 * tech.MARKER_ENCLOSURE_SIDE, tech.MARKER_WIDTH)
    bottom = low + (high - low - height) // 2
    bottom -= bottom % tech.GRID
    box(tech.RESISTOR_MARKERS[kind], left - tech.MARKER_ENCLOSURE_END, bottom, right + tech.MARKER_ENCLOSURE_END,
        bottom + height)


def draw(kind, w, l, tap=True, name=None):
    """A poly resistor of one kind, model width w and body length l um, along x, with its p-tap strip below."""
    w_nm, l_nm = check(kind, w, l)
    model = tech.RESISTOR_MODELS[kind][w_nm]
    name = name or name_of(kind, w_nm, l_nm)
    canvas = Canvas(name)
    box = canvas.box
    left, right = -HEAD, l_nm + HEAD
    heads = draw_unit(box, w_nm, l_nm)
    draw_markers(box, kind, left, right, 0, w_nm)

    # Bulk strip: tap, licon, li, mcon, metal1
    psdm = tech.RESISTOR_PSDM_ENCLOSURE
    implant = [left - psdm, -psdm, right + psdm, w_nm + psdm]
    bulk_box = None
    if tap:
        tap_top = -tech.RESISTOR_TO_DIFF
        tap_bottom = tap_top - TAP_HEIGHT
        bulk_box = bulk_strip(canvas, left, right, tap_top)
        enclose = tech.IMPLANT_ENCLOSURE
        implant = [min(implant[0], left - enclose), tap_bottom - enclose, max(implant[2], right + enclose), implant[3]]
    box("psdm", *implant)

    # Ports
    canvas.merge()
    for port, metal in heads.items():
        canvas.label("met1", port, metal.center().x, metal.center().y)
    if bulk_box:
        canvas.label("met1", "B", bulk_box.center().x, bulk_box.center().y)

    parameters = {"kind": kind, "w": w_nm, "l": l_nm, "tap": tap}
    return Drawn(name, canvas.layout, canvas.cell, ["P", "M", "B"], subcircuit(name, model, l_nm), parameters)


def subcircuit(name, model, l_nm):
    lines = [f"* {model} of {microns(l_nm)} um, written by levrik from the drawing's parameters",
             f".subckt {name} P M B",
             f"XR1 P M B {model} l={microns(l_nm)}",
             f".ends {name}", ""]
    return "\n".join(lines)
