"""SPICE lines for the bias block's sized devices, on the kit's 5 V transistors and poly resistors."""

from levrik import tech
from levrik.bias import device, resistors

MODELS = {"nfet": tech.NFET_MODEL, "pfet": tech.PFET_MODEL}
RESISTOR_KINDS = tuple(tech.RESISTOR_MODELS)


class NetlistError(ValueError):
    """A device that the kit has no model for."""


def model(item):
    if item.kind in MODELS:
        return MODELS[item.kind]
    if item.kind in RESISTOR_KINDS:
        models = tech.RESISTOR_MODELS[item.kind]
        width = round(item.w * 1000)
        if width not in models:
            raise NetlistError(f"{item.name}: w = {item.w} um has no {item.kind} model")
        return models[width]
    raise NetlistError(f"{item.name}: no kit model for kind {item.kind!r}")


def unit_names(item):
    """One instance a resistor unit or a transistor finger."""
    count = item.units * item.fingers
    return [f"x{item.name}"] if count == 1 else [f"x{item.name}_{index}" for index in range(1, count + 1)]


def finger_width(item):
    """A transistor finger's width in um, which must lie on the layout's 5 nm grid."""
    width = item.w / item.fingers
    if abs(width * 1000 / tech.GRID - round(width * 1000 / tech.GRID)) > 1e-6:
        raise NetlistError(f"{item.name}: fingers of {width:g} um lie off the {tech.GRID} nm grid")
    return round(width * 1000 / tech.GRID) * tech.GRID / 1000


def render(devices, card_scale=None):
    """One instance line a unit. Transistor units are in parallel, resistor units in series through the nets
    NAME_1, NAME_2 and so on. With card_scale, the length of every res_xhigh_po unit is scaled by that parameter."""
    lines = []
    for item in devices:
        name = model(item)
        if item.units < 1 or item.fingers < 1:
            raise NetlistError(f"{item.name} has {item.units} units of {item.fingers} fingers")
        if item.kind in device.DEVICES:
            drain, gate, source, body = item.nets
            width = finger_width(item)
            lines += [f"{unit} {drain} {gate} {source} {body} {name} w={width:g} l={item.l:g}"
                      for unit in unit_names(item)]
            continue
        first, last, body = item.nets
        ends = [first] + [f"{item.name}_{index}" for index in range(1, item.units)] + [last]
        length = f"{item.l:g}"
        if card_scale and item.kind == "res_xhigh_po":
            # The card-TC world scales the body, not the heads
            offset = resistors.XHIGH_PO_LENGTH_OFFSET
            length = f"{{({item.l:g}+{offset:g})*{card_scale}-({offset:g})}}"
        lines += [f"{unit} {ends[index]} {ends[index + 1]} {body} {name} l={length}"
                  for index, unit in enumerate(unit_names(item))]
    return "\n".join(lines) + "\n"
