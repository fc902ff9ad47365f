"""Multi-finger 5 V transistor with dummies and its own bulk tap, shared by both polarities."""

import math

import klayout.db as db

from .. import tech
from ..draw import TAP_HEIGHT, Canvas, Drawn, RequestError, bulk_cut, bulk_strip, microns, spread, to_count, to_nm

CUT = tech.CONTACT
SD = tech.SOURCE_DRAIN_LENGTH
GATE_PAD_MARGIN = 140  # keeps a dummy's gate contact clear of the li on both sides of it
DUMMY_PAD_TOP = -(tech.POLY_LICON_TO_DIFF + 20)
STRIP_OVERHANG = 50  # bulk strip past the widest layer above it


def name_of(prefix, w, l, nf, dummies):
    return f"{prefix}_w{microns(w).replace('.', 'p')}_l{microns(l).replace('.', 'p')}_nf{nf}_d{dummies}"


def check(w, l, nf, dummies, gate, names=("w", "l")):
    width, length = names
    w_nm = to_nm(w, width)
    l_nm = to_nm(l, length)
    if w_nm < tech.MV_WIDTH_MIN:
        raise RequestError(f"{width} = {w} um is under the minimum width of {microns(tech.MV_WIDTH_MIN)} um")
    if l_nm < tech.MV_GATE_LENGTH_MIN:
        raise RequestError(f"{length} = {l} um is under the minimum length of {microns(tech.MV_GATE_LENGTH_MIN)} um")
    if l_nm > tech.MV_GATE_LENGTH_MAX:
        raise RequestError(f"{length} = {l} um is over the maximum length of {microns(tech.MV_GATE_LENGTH_MAX)} um, "
                           "where the model bins end")
    to_count(nf, "nf", 1)
    to_count(dummies, "dummies", 0, 2)
    if gate not in ("top", "bottom"):
        raise RequestError(f"gate = {gate!r} must be 'top' or 'bottom'")
    return w_nm, l_nm


def widen_to_area(left, right, height, area=tech.MET1_AREA):
    """Grow [left, right] about its middle until a strip of height has the minimum area."""
    need = math.ceil(area / height / (2 * tech.GRID)) * 2 * tech.GRID
    if right - left >= need:
        return left, right
    extra = (need - (right - left)) // 2
    return left - extra, right + extra


def column_cuts(w_nm):
    """Along a source or drain column of diffusion w_nm tall: licon bottoms, li span, mcon bottoms, met1 span."""
    licon_ys = spread(tech.LICON_DIFF_ENCLOSURE, w_nm - tech.LICON_DIFF_ENCLOSURE, CUT, tech.LICON_SPACE)
    li = (licon_ys[0] - tech.LI_ENCLOSURE_END, licon_ys[-1] + CUT + tech.LI_ENCLOSURE_END)
    mcon_ys = spread(li[0], li[1], CUT, tech.MCON_SPACE)
    strip = (mcon_ys[0] - tech.MET1_ENCLOSURE_END, mcon_ys[-1] + CUT + tech.MET1_ENCLOSURE_END)
    return licon_ys, li, mcon_ys, strip


def gate_strap(box, left, right, metal_bottom):
    """A gate strap from left to right: a poly bar with licon, li, npc, mcon and a met1 strip whose bottom is
    metal_bottom. Returns (met1 box, poly bar's (bottom, top), li span, met1 span)."""
    half = tech.MET1_ENCLOSURE
    licon = (metal_bottom + half, metal_bottom + half + CUT)
    poly = (licon[0] - tech.LICON_POLY_ENCLOSURE_END, licon[1] + tech.LICON_POLY_ENCLOSURE_END)
    box("poly", left, poly[0], right, poly[1])
    xs = spread(left + tech.LICON_POLY_ENCLOSURE_END, right - tech.LICON_POLY_ENCLOSURE_END, CUT, tech.LICON_SPACE)
    for x in xs:
        box("licon", x, licon[0], x + CUT, licon[1])
    li_span = widen_to_area(xs[0] - tech.LI_ENCLOSURE_END, xs[-1] + CUT + tech.LI_ENCLOSURE_END, CUT, tech.LI_AREA)
    box("li", li_span[0], licon[0], li_span[1], licon[1])
    box("npc", xs[0] - tech.NPC_ENCLOSURE, licon[0] - tech.NPC_ENCLOSURE,
        xs[-1] + CUT + tech.NPC_ENCLOSURE, licon[1] + tech.NPC_ENCLOSURE)
    mxs = spread(li_span[0], li_span[1], CUT, tech.MCON_SPACE)
    for x in mxs:
        box("mcon", x, licon[0], x + CUT, licon[1])
    height = CUT + 2 * half
    gate_span = widen_to_area(mxs[0] - tech.MET1_ENCLOSURE_END, mxs[-1] + CUT + tech.MET1_ENCLOSURE_END, height)
    gate_box = box("met1", gate_span[0], metal_bottom, gate_span[1], metal_bottom + height)
    return gate_box, poly, li_span, gate_span


def islands(w_nm, l_nm, nf, dummies):
    """Diffusion islands along x: [(left edge, [gate left edges], dummy)], with the active one in the middle."""
    found, x = [], 0
    for count, dummy in ((dummies, True), (nf, False), (dummies, True)):
        if not count:
            continue
        gates = [x + SD + index * (l_nm + SD) for index in range(count)]
        found.append((x, gates, dummy))
        x += count * l_nm + (count + 1) * SD + tech.MV_DIFF_SPACE
    return found


def draw(polarity, w, l, nf=1, dummies=0, gate="top", tap=True, name=None):
    w_nm, l_nm = check(w, l, nf, dummies, gate)
    model = tech.NFET_MODEL if polarity == "n" else tech.PFET_MODEL
    base = model.split("__")[1]
    name = name or name_of(base, w_nm, l_nm, nf, dummies)
    canvas = Canvas(name)
    box = canvas.box
    placed = islands(w_nm, l_nm, nf, dummies)

    # Diffusion and gates
    for left, gates, _dummy in placed:
        box("diff", left, 0, gates[-1] + l_nm + SD, w_nm)
    diff_left, diff_right = placed[0][0], placed[-1][1][-1] + l_nm + SD

    # Source and drain columns: licon, li, mcon
    licon_ys, (li_bottom, li_top), mcon_ys, (strip_bottom, strip_top) = column_cuts(w_nm)
    source_bus = (strip_bottom - tech.MET1_SPACE - tech.BUS_WIDTH, strip_bottom - tech.MET1_SPACE)
    drain_bus = (strip_top + tech.MET1_SPACE, strip_top + tech.MET1_SPACE + tech.BUS_WIDTH)

    # Bulk strip below everything, clear of the source bus and the dummies' gate pads
    pad_licon = (DUMMY_PAD_TOP - CUT, DUMMY_PAD_TOP)
    pad_poly_bottom = pad_licon[0] - tech.LICON_POLY_ENCLOSURE_END
    tap_top = min(-tech.MV_DIFF_TO_TAP, source_bus[0] - tech.MET1_SPACE - tech.MET1_ENCLOSURE + tech.LICON_TAP_ENCLOSURE)
    if dummies:
        tap_top = min(tap_top, pad_poly_bottom - 2 * tech.NPC_ENCLOSURE)
    tap_top -= tap_top % tech.GRID
    tap_bottom = tap_top - TAP_HEIGHT
    tap_cut = bulk_cut(tap_top)

    columns = {"S": [], "D": []}
    for left, gates, dummy in placed:
        edges = [left] + [gate + l_nm for gate in gates]
        for index, edge in enumerate(edges):
            column = edge + tech.LICON_DIFF_ENCLOSURE if index == 0 else edge + tech.LICON_TO_GATE + (SD - 2 * tech.LICON_TO_GATE - CUT) // 2
            for y in licon_ys:
                box("licon", column, y, column + CUT, y + CUT)
            if dummy:
                box("li", column, tap_cut[0], column + CUT, li_top)
                continue
            box("li", column, li_bottom, column + CUT, li_top)
            for y in mcon_ys:
                box("mcon", column, y, column + CUT, y + CUT)
            columns["S" if index % 2 == 0 else "D"].append(column)
        for gate_left in gates:
            if dummy:
                box("poly", gate_left, pad_poly_bottom, gate_left + l_nm, w_nm + tech.GATE_EXTENSION)
                xs = spread(gate_left + GATE_PAD_MARGIN, gate_left + l_nm - GATE_PAD_MARGIN, CUT, tech.LICON_SPACE)
                for x in xs:
                    box("licon", x, pad_licon[0], x + CUT, pad_licon[1])
                box("li", xs[0], tap_cut[0], xs[-1] + CUT, pad_licon[1] + tech.LI_ENCLOSURE_END)
                box("npc", xs[0] - tech.NPC_ENCLOSURE, pad_licon[0] - tech.NPC_ENCLOSURE,
                    xs[-1] + CUT + tech.NPC_ENCLOSURE, pad_licon[1] + tech.NPC_ENCLOSURE)

    # Metal1 strips and buses
    half = tech.MET1_ENCLOSURE
    for column in columns["S"]:
        box("met1", column - half, source_bus[0], column + CUT + half, strip_top)
    for column in columns["D"]:
        box("met1", column - half, strip_bottom, column + CUT + half, drain_bus[1])
    source_span = (min(columns["S"]) - half, max(columns["S"]) + CUT + half)
    drain_span = (min(columns["D"]) - half, max(columns["D"]) + CUT + half)
    source_box = box("met1", source_span[0], source_bus[0], source_span[1], source_bus[1])
    drain_box = box("met1", drain_span[0], drain_bus[0], drain_span[1], drain_bus[1])

    # Gate strap above the drain bus
    active = next(gates for _left, gates, dummy in placed if not dummy)
    gate_box, strap_poly, li_span, gate_span = gate_strap(box, active[0], active[-1] + l_nm,
                                                          drain_bus[1] + tech.MET1_SPACE)
    for gate_left in active:
        box("poly", gate_left, -tech.GATE_EXTENSION, gate_left + l_nm, strap_poly[1])

    # Bulk strip: tap, licon, li, mcon, metal1
    left_end = min(diff_left, gate_span[0], li_span[0]) - STRIP_OVERHANG
    right_end = max(diff_right, gate_span[1], li_span[1]) + STRIP_OVERHANG
    bulk_box = bulk_strip(canvas, left_end, right_end, tap_top, tap) if tap or dummies else None

    # Implants, wells and the 5 V markers
    enclose = tech.IMPLANT_ENCLOSURE
    split = (tap_top // 2) - (tap_top // 2) % tech.GRID
    device_implant, tap_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    box(device_implant, diff_left - enclose, split if tap else -enclose, diff_right + enclose, w_nm + enclose)
    if tap:
        box(tap_implant, left_end - enclose, tap_bottom - enclose, right_end + enclose, split)
    lowest = tap_bottom if tap else 0
    if polarity == "n":
        box("hvntm", diff_left - tech.HVNTM_ENCLOSURE, -tech.HVNTM_ENCLOSURE, diff_right + tech.HVNTM_ENCLOSURE, w_nm + tech.HVNTM_ENCLOSURE)
        marker = (min(left_end, diff_left) - tech.HVI_ENCLOSURE, lowest - tech.HVI_ENCLOSURE,
                  max(right_end, diff_right) + tech.HVI_ENCLOSURE, w_nm + tech.HVI_ENCLOSURE)
    else:
        well = tech.MV_WELL_ENCLOSURE
        marker = (min(left_end, diff_left) - well, lowest - well, max(right_end, diff_right) + well, w_nm + well)
        box("nwell", *marker)
    box("hvi", *marker)

    # Ports
    canvas.merge()
    canvas.label("met1", "D", drain_box.center().x, drain_box.center().y)
    canvas.label("met1", "G", gate_box.center().x, gate_box.center().y)
    canvas.label("met1", "S", source_box.center().x, source_box.center().y)
    if bulk_box:
        canvas.label("met1", "B", bulk_box.center().x, bulk_box.center().y)
    pins = {"D": drain_box, "G": gate_box, "S": source_box}
    if bulk_box:
        pins["B"] = bulk_box
    if gate == "bottom":
        canvas.cell.transform(db.Trans.M0)
        pins = {port: pin.transformed(db.Trans.M0) for port, pin in pins.items()}

    parameters = {"w": w_nm, "l": l_nm, "nf": nf, "dummies": dummies, "gate": gate, "tap": tap}
    return Drawn(name, canvas.layout, canvas.cell, ["D", "G", "S", "B"], subcircuit(name, model, w_nm, l_nm, nf, dummies),
                 parameters, pins=pins)


def subcircuit(name, model, w_nm, l_nm, nf, dummies):
    size = f"w={microns(w_nm)} l={microns(l_nm)}"
    lines = [f"* {model} with {nf} fingers and {dummies} dummies a side, written by levrik from the drawing's parameters",
             f".subckt {name} D G S B"]
    lines += [f"XM{index + 1} D G S B {model} {size}" for index in range(nf)]
    lines += [f"XDUMMY{index + 1} B B B B {model} {size}" for index in range(2 * dummies)]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)
