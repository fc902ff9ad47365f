"""Closed tap rings: a p-tap ring for NMOS groups and resistor arrays, an n-tap ring in its n-well for PMOS groups."""

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..draw import TAP_HEIGHT, Canvas, Drawn, RequestError, microns, to_name, to_nm

KINDS = {"p": ("psdm", "p-tap"), "n": ("nsdm", "n-tap")}
WIDTH = TAP_HEIGHT
CONTACT_STEP = tech.CONTACT + tech.MCON_SPACE
HOLE_MIN = 1000


@dataclass
class Ring:
    kind: str
    inner: db.Box
    outer: db.Box
    marker: db.Box

    def centreline(self):
        """The box through the middle of the ring's sides."""
        half = WIDTH // 2
        return self.inner.enlarged(half, half)


def side_contacts(start, end):
    """Contact centres from one corner centre to the next, corners included."""
    length = end - start
    inner = max(0, (length - 2 * (CONTACT_STEP + tech.GRID)) // CONTACT_STEP + 1)
    middle = start + length // 2
    middle -= middle % tech.GRID
    first = middle - (inner - 1) * CONTACT_STEP // 2 if inner else middle
    first -= first % tech.GRID
    return [start] + [first + index * CONTACT_STEP for index in range(inner)] + [end]


def loop(canvas, layer, inner, outer):
    canvas.box(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    canvas.box(layer, outer.left, inner.top, outer.right, outer.top)
    canvas.box(layer, outer.left, inner.bottom, inner.left, inner.top)
    canvas.box(layer, inner.right, inner.bottom, outer.right, inner.top)


def hole_around(canvas, spacing):
    """The smallest ring hole, on the grid, that keeps each layer of spacing that far from the ring's tap."""
    hole = db.Box()
    for layer, distance in spacing.items():
        region = canvas.region(layer)
        if not region.is_empty():
            hole += region.bbox().enlarged(distance, distance)
    snap = tech.GRID
    return db.Box(hole.left - hole.left % snap, hole.bottom - hole.bottom % snap,
                  hole.right + (-hole.right) % snap, hole.top + (-hole.top) % snap)


def draw(canvas, kind, inner, hvi=True):
    """Draw a ring whose tap starts at the edge of the hole inner; returns the Ring."""
    if kind not in KINDS:
        raise RequestError(f"ring kind {kind!r} must be 'p' or 'n'")
    if inner.width() < HOLE_MIN or inner.height() < HOLE_MIN:
        raise RequestError(f"ring hole {microns(inner.width())} by {microns(inner.height())} um is under {microns(HOLE_MIN)} um a side")
    outer = inner.enlarged(WIDTH, WIDTH)
    implant, _name = KINDS[kind]
    enclose = tech.IMPLANT_ENCLOSURE

    # Tap, implant, li and metal1
    loop(canvas, "tap", inner, outer)
    loop(canvas, implant, inner.enlarged(-enclose, -enclose), outer.enlarged(enclose, enclose))
    loop(canvas, "li", inner, outer)
    loop(canvas, "met1", inner, outer)

    # Contacts along every side and at the corners
    line = inner.enlarged(WIDTH // 2, WIDTH // 2)
    half = tech.CONTACT // 2
    xs = side_contacts(line.left, line.right)
    ys = side_contacts(line.bottom, line.top)
    centres = {(x, y) for x in xs for y in (line.bottom, line.top)} | {(x, y) for x in (line.left, line.right) for y in ys}
    for x, y in sorted(centres):
        canvas.box("licon", x - half, y - half, x + half, y + half)
        canvas.box("mcon", x - half, y - half, x + half, y + half)

    # Well and 5 V marker
    if kind == "n":
        marker = outer.enlarged(tech.MV_WELL_ENCLOSURE, tech.MV_WELL_ENCLOSURE)
        canvas.box("nwell", marker.left, marker.bottom, marker.right, marker.top)
    else:
        marker = outer.enlarged(tech.HVI_ENCLOSURE, tech.HVI_ENCLOSURE)
    if hvi:
        canvas.box("hvi", marker.left, marker.bottom, marker.right, marker.top)
    return Ring(kind, inner, outer, marker)


def guard_ring(kind, width, height, net="B", name=None):
    """A ring alone around an empty hole of width by height um, labelled with its net on met1."""
    if kind not in KINDS:
        raise RequestError(f"ring kind {kind!r} must be 'p' or 'n'")
    width_nm, height_nm = to_nm(width, "width"), to_nm(height, "height")
    to_name(net, "net")
    name = name or f"ring_{kind}tap_{microns(width_nm).replace('.', 'p')}x{microns(height_nm).replace('.', 'p')}"
    canvas = Canvas(name)
    ring = draw(canvas, kind, db.Box(0, 0, width_nm, height_nm))
    canvas.merge()
    line = ring.centreline()
    canvas.label("met1", net, line.center().x, line.bottom)
    spice = "\n".join([f"* {KINDS[kind][1]} guard ring, written by levrik from the drawing's parameters",
                       f".subckt {name} {net}", f".ends {name}", ""])
    return Drawn(name, canvas.layout, canvas.cell, [net], spice, {"kind": kind, "width": width_nm, "height": height_nm})
