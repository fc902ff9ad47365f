"""Current mirrors of 5 V transistors from a pattern, plain or cascoded."""

from ..draw import RequestError
from . import mos_group


def mirror(device, w, l, pattern, fingers=2, dummies=2, cascode=False, name=None):
    """A mirror of units of fingers by w by l um laid out as pattern, one drain a device; cascode adds a row above each."""
    w_nm, l_nm, parsed = mos_group.check(device, w, l, pattern, fingers, dummies)
    if len(parsed.devices) < 2:
        raise RequestError(f"pattern {pattern!r} has one device, and a mirror has two or more")
    if not isinstance(cascode, bool):
        raise RequestError(f"cascode must be True or False, not {cascode!r}")
    if cascode and l_nm < mos_group.CASCODE_LENGTH_MIN:
        raise RequestError(f"l = {l} um is under {mos_group.CASCODE_LENGTH_MIN / 1000:g} um, the least length at which an "
                           "isolating finger's gate riser fits between its source risers in a cascoded mirror")
    drains = [f"D{letter}" for letter in parsed.devices]
    ports = drains + (["G", "GC"] if cascode else ["G"]) + ["S", "B"]
    kind = "cascode" if cascode else "mirror"
    name = name or f"{device.split('_')[0]}_{kind}_{pattern.replace('/', '_').lower()}"
    drawing, spice = mos_group.draw_group(name, device, w_nm, l_nm, parsed, fingers, dummies, kind, ports)
    parameters = {"device": device, "w": w_nm, "l": l_nm, "pattern": pattern, "fingers": fingers,
                  "dummies": dummies, "cascode": cascode}
    return mos_group.result(name, drawing, spice, parameters)
