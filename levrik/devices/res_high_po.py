"""The 325 ohm/sq P+ poly resistor."""

from . import poly_resistor


def res_high_po(w, l, tap=True, name=None):
    """A res_high_po of one model width w and body length l um, along x, with its p-tap strip below."""
    return poly_resistor.draw("res_high_po", w, l, tap, name)
