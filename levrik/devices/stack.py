"""Series stack of equal 5 V gates, folded into strips of one diffusion each, for both polarities."""

import math

import klayout.db as db

from .. import tech
from ..draw import TAP_HEIGHT, Canvas, Drawn, RequestError, bulk_strip, microns, to_count
from . import mos

CUT = tech.CONTACT
SD = tech.SOURCE_DRAIN_LENGTH
HALF = tech.MET1_ENCLOSURE
JUNCTION = tech.SERIES_GATE_SPACE
DEVICES = {"nfet_g5v0d10v5": ("n", tech.NFET_MODEL), "pfet_g5v0d10v5": ("p", tech.PFET_MODEL)}
# Our own allowance for a ring and its spacing around the stack, used only to choose the default fold
OUTLINE_MARGIN = 3000
STRAP_HEIGHT = 1000


def strip_length(gates, l_nm):
    return 2 * SD + gates * l_nm + (gates - 1) * JUNCTION


def fold(count, strips):
    """(gates a strip, gates on the first strip); the first strip takes the remainder."""
    per_strip = -(-count // strips)
    return per_strip, count - (strips - 1) * per_strip


def default_strips(w_nm, l_nm, count):
    """The fold with two or more gates a strip whose outline with a ring margin is smallest."""
    best = None
    for strips in range(1, count + 1):
        per_strip, first = fold(count, strips)
        if first < 1 or (per_strip < 2 and strips > 1):
            continue
        width = strip_length(per_strip, l_nm) + OUTLINE_MARGIN
        height = strips * w_nm + (strips - 1) * tech.MV_DIFF_SPACE + STRAP_HEIGHT + OUTLINE_MARGIN
        if best is None or width * height < best[0]:
            best = (width * height, strips)
    return best[1]


def check(device, w, l, count, strips):
    if device not in DEVICES:
        raise RequestError(f"device {device!r} must be one of {', '.join(DEVICES)}")
    w_nm, l_nm = mos.check(w, l, 1, 0, "top")
    to_count(count, "count", 2)
    if strips is None:
        return w_nm, l_nm, default_strips(w_nm, l_nm, count)
    to_count(strips, "strips", 1, count)
    per_strip, first = fold(count, strips)
    if first < 1:
        raise RequestError(f"strips = {strips} leaves the first strip empty, since {count} gates at {per_strip} a strip "
                           f"fill {-(-count // per_strip)} strips")
    return w_nm, l_nm, strips


def widen_outward(left, right, height, outward):
    """Grow [left, right] on its outer side ('left' or 'right') until a strip of height has the met1 minimum area."""
    need = math.ceil(tech.MET1_AREA / height / tech.GRID) * tech.GRID
    extra = max(0, need - (right - left))
    return (left - extra, right) if outward == "left" else (left, right + extra)


def stack(device, w, l, count, strips=None, tap=True, name=None):
    """count equal gates of w by l um in series, in strips joined at alternate ends on met1, with a bulk strip when tap is set."""
    w_nm, l_nm, strips = check(device, w, l, count, strips)
    polarity, model = DEVICES[device]
    name = name or f"{device.split('_')[0]}_stack_w{microns(w_nm).replace('.', 'p')}_l{microns(l_nm).replace('.', 'p')}_n{count}"
    canvas = Canvas(name)
    box = canvas.box
    per_strip, first = fold(count, strips)
    pitch = w_nm + tech.MV_DIFF_SPACE
    step = l_nm + JUNCTION
    licon_ys, li, mcon_ys, metal = mos.column_cuts(w_nm)

    # Strips and their contacted end columns
    columns = []
    for index in range(strips):
        bottom = index * pitch
        right = strip_length(first if index == 0 else per_strip, l_nm)
        box("diff", 0, bottom, right, bottom + w_nm)
        ends = (tech.LICON_DIFF_ENCLOSURE, right - tech.LICON_DIFF_ENCLOSURE - CUT)
        for x in ends:
            for y in licon_ys:
                box("licon", x, bottom + y, x + CUT, bottom + y + CUT)
            box("li", x, bottom + li[0], x + CUT, bottom + li[1])
            for y in mcon_ys:
                box("mcon", x, bottom + y, x + CUT, bottom + y + CUT)
            box("met1", x - HALF, bottom + metal[0], x + CUT + HALF, bottom + metal[1])
        columns.append(ends)
    diff_right = strip_length(per_strip, l_nm)
    top = (strips - 1) * pitch + w_nm

    # Links at alternate ends: even strips run left to right and hand on at their right end
    for index in range(strips - 1):
        side = 1 if index % 2 == 0 else 0
        lower, upper = columns[index][side], columns[index + 1][side]
        low, high = index * pitch + metal[0], (index + 1) * pitch + metal[1]
        if lower != upper:
            # The short first strip ends left of the others, so its link turns along its own row first
            box("met1", lower - HALF, low, upper + CUT + HALF, index * pitch + metal[1])
        box("met1", upper - HALF, low, upper + CUT + HALF, high)

    # Terminal pads, grown outward to the met1 minimum area
    last_side = "right" if (strips - 1) % 2 == 0 else "left"
    pads = {}
    for port, index, side in (("TOP", 0, "left"), ("BOTTOM", strips - 1, last_side)):
        x = columns[index][0 if side == "left" else 1]
        low, high = index * pitch + metal[0], index * pitch + metal[1]
        left, right = widen_outward(x - HALF, x + CUT + HALF, high - low, side)
        pads[port] = box("met1", left, low, right, high)

    # Gate bars and their strap above the top strip
    top_metal = (strips - 1) * pitch + metal[1]
    gate_bottom = max(top + tech.POLY_LICON_TO_DIFF - HALF, top_metal + tech.MET1_SPACE)
    strap_left, strap_right = SD, SD + (per_strip - 1) * step + l_nm
    gate_box, strap_poly, li_span, gate_span = mos.gate_strap(box, strap_left, strap_right, gate_bottom)
    for column in range(per_strip):
        left = SD + column * step
        lowest = (0 if column < first else pitch) - tech.GATE_EXTENSION
        box("poly", left, lowest, left + l_nm, strap_poly[1])

    # Bulk strip below the first strip
    bulk_box = None
    enclose = tech.IMPLANT_ENCLOSURE
    device_implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    if tap:
        left_end = min(0, pads["TOP"].left, gate_span[0], li_span[0]) - mos.STRIP_OVERHANG
        right_end = max(diff_right, pads["BOTTOM"].right, gate_span[1], li_span[1]) + mos.STRIP_OVERHANG
        tap_top = min(-tech.MV_DIFF_TO_TAP, metal[0] - tech.MET1_SPACE - HALF + tech.LICON_TAP_ENCLOSURE)
        tap_top -= tap_top % tech.GRID
        reach = top - (tap_top - TAP_HEIGHT // 2)
        if reach > tech.LATCHUP_REACH:
            raise RequestError(f"the top strip of {name} lies {microns(reach)} um from its bulk strip's contacts, over the "
                               f"latch-up limit of {microns(tech.LATCHUP_REACH)} um (LU.2, LU.3); draw it in a bank's ring")
        bulk_box = bulk_strip(canvas, left_end, right_end, tap_top)
        split = (tap_top // 2) - (tap_top // 2) % tech.GRID
        box(tap_implant, left_end - enclose, tap_top - TAP_HEIGHT - enclose, right_end + enclose, split)
    box(device_implant, -enclose, split if tap else -enclose, diff_right + enclose, top + enclose)

    # 5 V markers over every diffusion, tap and poly, so that no poly crosses their edge
    if polarity == "n":
        box("hvntm", -tech.HVNTM_ENCLOSURE, -tech.HVNTM_ENCLOSURE, diff_right + tech.HVNTM_ENCLOSURE, top + tech.HVNTM_ENCLOSURE)
    outline = db.Box()
    for layer in ("diff", "tap", "poly"):
        outline += canvas.region(layer).bbox()
    reach = tech.HVI_ENCLOSURE if polarity == "n" else tech.MV_WELL_ENCLOSURE
    marker = outline.enlarged(reach, reach)
    if polarity == "p":
        box("nwell", marker.left, marker.bottom, marker.right, marker.top)
    box("hvi", marker.left, marker.bottom, marker.right, marker.top)

    # Ports
    canvas.merge()
    pins = {"TOP": pads["TOP"], "GATE": gate_box, "BOTTOM": pads["BOTTOM"]}
    if bulk_box:
        pins["B"] = bulk_box
    for port, pin in pins.items():
        canvas.label("met1", port, pin.center().x, pin.center().y)
    parameters = {"device": device, "w": w_nm, "l": l_nm, "count": count, "strips": strips, "per_strip": per_strip,
                  "tap": tap, "bottom_side": last_side}
    lines = [f"* {model} stack of {count} in series, written by levrik from the drawing's parameters",
             f".subckt {name} TOP GATE BOTTOM B"]
    lines += instances("XM", "N", model, w_nm, l_nm, count, "TOP", "GATE", "BOTTOM")
    lines += [f".ends {name}", ""]
    return Drawn(name, canvas.layout, canvas.cell, ["TOP", "GATE", "BOTTOM", "B"], "\n".join(lines), parameters,
                 {port: (pin.center().x, pin.center().y) for port, pin in pins.items()}, pins=pins)


def inner_nets(stem, count):
    return [f"{stem}{index}" for index in range(1, count)]


def instances(prefix, stem, model, w_nm, l_nm, count, top, gate, bottom):
    """One instance a gate, the first with its source on top and the last with its drain on bottom."""
    nets = [top] + inner_nets(stem, count) + [bottom]
    size = f"w={microns(w_nm)} l={microns(l_nm)}"
    return [f"{prefix}{index} {nets[index]} {gate} {nets[index - 1]} B {model} {size}" for index in range(1, count + 1)]
