"""The kit's poly resistors as the hand analysis and the study's netlists see them, at w = 0.69 um."""

import functools
from dataclasses import dataclass

from levrik import kit

UNIT_LENGTH = 20.0


@dataclass(frozen=True)
class ResistorModel:
    name: str
    width: float
    sheet: float
    body_width: float
    length_offset: float
    head: float
    tc1: float
    tc2: float
    tnom: float
    applied: bool

    def resistance(self, length, temp_c, card=False):
        """One body of the given drawn length. The card's TC counts where ngspice applies it, or where card is set."""
        body = self.sheet * (length + self.length_offset) / self.body_width
        if self.applied or card:
            body *= self.card_scale(temp_c)
        return body + self.head

    def card_scale(self, temp_c):
        """The factor by which the card's TC scales the body at a temperature."""
        dt = temp_c - self.tnom
        return 1 + self.tc1 * dt + self.tc2 * dt * dt


# Figures of the subcircuits sky130_fd_pr__res_high_po and res_xhigh_po in the kit's combined library
# (continuous/models_resistors.spice, parameters_res_nom.spice)
XHIGH_PO_LENGTH_OFFSET = -0.0592


@functools.cache
def model(name):
    """The resistor model of a kind, with the body TC read from the kit's card. ngspice applies res_high_po's
    card and drops res_xhigh_po's."""
    if name == "res_high_po":
        tc1, tc2, tnom = kit.high_po_card_tc()
        return ResistorModel(name, 0.69, 325.0, 0.69 - 0.001, 0.247, 345.8312 / (0.69 - 0.001 + 0.1558),
                             tc1, tc2, tnom, True)
    if name == "res_xhigh_po":
        tc1, tc2, tnom = kit.xhigh_po_card_tc("tt")
        return ResistorModel(name, 0.69, 2000.0, 0.69 - 0.056, XHIGH_PO_LENGTH_OFFSET,
                             2 * 188.2 / (0.69 - 0.056 + 1.41), tc1, tc2, tnom, False)
    raise ValueError(f"no resistor model for {name!r}")
