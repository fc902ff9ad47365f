"""Current mirrors of 5 V transistors from a pattern, plain or cascoded."""

import re

from ..draw import RequestError
from . import mos_group

SOURCE_NAME = re.compile(r"S[A-Z0-9_]*")


def mirror(device, w, l, pattern, fingers=2, dummies=2, cascode=False, cascode_w=None, cascode_l=None,
           cascode_fingers=None, sources=None, name=None):
    """A mirror of units of fingers by w by l um laid out as pattern, one drain a device; cascode adds a row above each.

    The cascode rows take cascode_w, cascode_l and cascode_fingers, which default to the mirror's. sources puts a
    device's source on a net of its own, {"B": "SB"} for example, and the other devices stay on S.
    """
    w_nm, l_nm, parsed = mos_group.check(device, w, l, pattern, fingers, dummies)
    if len(parsed.devices) < 2:
        raise RequestError(f"pattern {pattern!r} has one device, and a mirror has two or more")
    if not isinstance(cascode, bool):
        raise RequestError(f"cascode must be True or False, not {cascode!r}")
    sizes = {"cascode_w": cascode_w, "cascode_l": cascode_l, "cascode_fingers": cascode_fingers}
    given = [key for key, value in sizes.items() if value is not None]
    if given and not cascode:
        raise RequestError(f"{', '.join(given)} size the cascode rows, and cascode is False")
    if cascode and l_nm < mos_group.CASCODE_LENGTH_MIN:
        raise RequestError(f"l = {l} um is under {mos_group.CASCODE_LENGTH_MIN / 1000:g} um, the least length at which an "
                           "isolating finger's gate riser fits between its source risers in a cascoded mirror")
    cascode_sizes = None
    if cascode:
        cascode_sizes = mos_group.check_cascode(w if cascode_w is None else cascode_w,
                                                l if cascode_l is None else cascode_l,
                                                fingers if cascode_fingers is None else cascode_fingers)
    source_of = check_sources(sources, parsed)
    if len(set(source_of.values())) > 1 and l_nm < mos_group.CASCODE_LENGTH_MIN:
        raise RequestError(f"l = {l} um is under {mos_group.CASCODE_LENGTH_MIN / 1000:g} um, the least length at "
                           "which an isolating finger's gate riser fits between its source risers, which a mirror of "
                           "several source nets needs")
    drains = [f"D{letter}" for letter in parsed.devices]
    source_nets = list(dict.fromkeys(source_of[letter] for letter in parsed.devices))
    ports = drains + (["G", "GC"] if cascode else ["G"]) + source_nets + ["B"]
    kind = "cascode" if cascode else "mirror"
    name = name or f"{device.split('_')[0]}_{kind}_{pattern.replace('/', '_').lower()}"
    drawing, spice = mos_group.draw_group(name, device, w_nm, l_nm, parsed, fingers, dummies, kind, ports,
                                          cascode_sizes, source_of)
    parameters = {"device": device, "w": w_nm, "l": l_nm, "pattern": pattern, "fingers": fingers,
                  "dummies": dummies, "cascode": cascode}
    if cascode:
        parameters.update(zip(("cascode_w", "cascode_l", "cascode_fingers"), cascode_sizes))
    if sources:
        parameters["sources"] = dict(sources)
    return mos_group.result(name, drawing, spice, parameters)


def check_sources(sources, pattern):
    """{device: source net} for every device of the pattern, S where sources names none."""
    if sources is None:
        sources = {}
    if not isinstance(sources, dict):
        raise RequestError(f"sources must map devices to source nets, not {sources!r}")
    for letter, net in sources.items():
        if letter not in pattern.devices:
            raise RequestError(f"sources names device {letter!r}, which pattern {pattern.text!r} lacks")
        if not isinstance(net, str) or not SOURCE_NAME.fullmatch(net):
            raise RequestError(f"source net {net!r} of device {letter} must be S followed by capital letters, digits "
                               "or _")
    return {letter: sources.get(letter, "S") for letter in pattern.devices}
