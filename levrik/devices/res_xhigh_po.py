"""The 2 kohm/sq P+ poly resistor."""

from . import poly_resistor


def res_xhigh_po(w, l, tap=True, name=None):
    """A res_xhigh_po of one model width w and body length l um, along x, with its p-tap strip below."""
    return poly_resistor.draw("res_xhigh_po", w, l, tap, name)
