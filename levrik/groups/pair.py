"""Differential pairs of 5 V transistors from a pattern."""

from ..draw import RequestError
from . import mos_group


def pair(device, w, l, pattern, fingers=2, dummies=2, name=None):
    """A pair of units of fingers by w by l um laid out as pattern, with a gate and a drain a device."""
    w_nm, l_nm, parsed = mos_group.check(device, w, l, pattern, fingers, dummies)
    if len(parsed.devices) != 2:
        raise RequestError(f"pattern {pattern!r} has {len(parsed.devices)} devices, and a pair has two")
    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    name = name or f"{device.split('_')[0]}_pair_{pattern.replace('/', '_').lower()}"
    drawing, spice = mos_group.draw_group(name, device, w_nm, l_nm, parsed, fingers, dummies, "pair", ports)
    parameters = {"device": device, "w": w_nm, "l": l_nm, "pattern": pattern, "fingers": fingers, "dummies": dummies}
    return mos_group.result(name, drawing, spice, parameters)
