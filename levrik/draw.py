"""Shared drawing steps for the device generators, in whole nanometres."""

import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from . import tech


class RequestError(ValueError):
    """A generator was asked for something that it must not draw."""


def to_nm(value, what):
    """A length in um as whole nanometres on the grid, or a RequestError naming the limit."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RequestError(f"{what} must be a number of um, not {value!r}")
    scaled = value * 1000
    whole = round(scaled)
    if abs(scaled - whole) > 1e-6 or whole % tech.GRID:
        raise RequestError(f"{what} = {value} um is off the {tech.GRID} nm grid")
    return whole


def to_count(value, what, least, most=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise RequestError(f"{what} must be a whole number, not {value!r}")
    if value < least:
        raise RequestError(f"{what} = {value} is under the minimum of {least}")
    if most is not None and value > most:
        raise RequestError(f"{what} = {value} is over the maximum of {most}")
    return value


SPICE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def to_name(value, what):
    """A cell or net name that SPICE and netgen read as one word, or a RequestError."""
    if not isinstance(value, str) or not SPICE_NAME.fullmatch(value):
        raise RequestError(f"{what} {value!r} must be a letter or _ followed by letters, digits or _")
    return value


def microns(nanometres):
    """A SPICE-ready size in um, without trailing zeros."""
    return f"{nanometres / 1000:.3f}".rstrip("0").rstrip(".")


def spread(start, end, size, space):
    """Lower edges of as many cuts of size as fit between start and end at least space apart, centred."""
    count = (end - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + (end - start - used) // 2
    first -= first % tech.GRID
    return [first + index * (size + space) for index in range(count)]


@dataclass
class Drawn:
    """One drawn cell with the SPICE subcircuit written from its parameters."""

    name: str
    layout: db.Layout
    cell: db.Cell
    ports: list
    spice: str
    parameters: dict = field(default_factory=dict)
    terminals: dict = field(default_factory=dict)
    routes: str = ""
    pins: dict = field(default_factory=dict)   # port: the met1 box that carries its label
    inner: dict = field(default_factory=dict)  # inner net: (metal, x, y) of a point on it where a block may label it

    def write_gds(self, path):
        self.layout.write(str(path))

    def write_spice(self, path):
        with open(path, "w") as handle:
            handle.write(self.spice)


class Canvas:
    """A cell that takes boxes by layer name, snapped to nothing: callers keep to the grid."""

    def __init__(self, name, layout=None):
        to_name(name, "cell name")
        self.layout = layout or db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    def box(self, name, left, bottom, right, top):
        for value in (left, bottom, right, top):
            if value % tech.GRID:
                raise AssertionError(f"{name} edge {value} nm is off the grid")
        if right <= left or top <= bottom:
            raise AssertionError(f"{name} box ({left}, {bottom}; {right}, {top}) is empty")
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))
        return db.Box(left, bottom, right, top)

    def region(self, name):
        return db.Region(self.cell.shapes(self.layer(name)))

    def label(self, metal, text, x, y):
        """A port label on a metal's label and pin purposes, at a point on that metal."""
        self.cell.shapes(self.layer(f"{metal}_label")).insert(db.Text(text, db.Trans(x, y)))

    def pin(self, metal, text, box):
        self.cell.shapes(self.layer(f"{metal}_pin")).insert(box)
        self.label(metal, text, box.center().x, box.center().y)

    def merge(self):
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
            merged = db.Region(shapes)
            merged.merge()
            shapes.clear()
            shapes.insert(merged)
            for text in texts:
                shapes.insert(text)


TAP_HEIGHT = tech.CONTACT + 2 * tech.LICON_TAP_ENCLOSURE


def bulk_cut(top):
    """(bottom, top) of the contact row of a bulk strip whose tap ends at top."""
    return top - TAP_HEIGHT + tech.LICON_TAP_ENCLOSURE, top - tech.LICON_TAP_ENCLOSURE


def bulk_strip(canvas, left, right, top, tap=True):
    """A horizontal bulk strip under top: tap with licon when tap is set, then li, mcon and met1; returns the met1 box."""
    bottom = top - TAP_HEIGHT
    cut = bulk_cut(top)
    if tap:
        canvas.box("tap", left, bottom, right, top)
        for x in spread(left + tech.LICON_TAP_ENCLOSURE, right - tech.LICON_TAP_ENCLOSURE, tech.CONTACT, tech.LICON_SPACE):
            canvas.box("licon", x, cut[0], x + tech.CONTACT, cut[1])
    canvas.box("li", left, cut[0], right, cut[1])
    xs = spread(left, right, tech.CONTACT, tech.MCON_SPACE)
    for x in xs:
        canvas.box("mcon", x, cut[0], x + tech.CONTACT, cut[1])
    return canvas.box("met1", xs[0] - tech.MET1_ENCLOSURE_END, cut[0] - tech.MET1_ENCLOSURE,
                      xs[-1] + tech.CONTACT + tech.MET1_ENCLOSURE_END, cut[1] + tech.MET1_ENCLOSURE)
