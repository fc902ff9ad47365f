"""The bias block's schematic netlist, written from the sizing of the hand analysis."""

import argparse
from pathlib import Path

from levrik.bias import hand, netlist, sizing

CELL = "levrik_bias"
RAILS = ("VDD", "VSS")
CHANNEL_PINS = ("SINK", "VBN", "VBNC", "VBP", "VBPC")
PINS = ("VDD", "VSS") + tuple(f"{pin}{index}" for pin in CHANNEL_PINS for index in range(1, hand.CHANNELS + 1))

# Nets that the benches read besides the pins. Step 5 labels each of them in the top cell.
PROBES = {
    "core_ng": "multiplier's NMOS gate",
    "core_pg": "multiplier's PMOS gate",
    "core_pc": "core's PMOS cascode gate",
    "core_nc": "gate of M2's lower cascode",
    "core_nh": "gate of the upper cascodes of M2 and M4",
    "core_r1": "top of R1, the multiplier's resistor",
    "core_r2": "top of R2, the VGS-referenced resistor",
    "core_y": "M3's drain and the follower's gate, where the core's local loop is measured",
    "dist_pg": "distribution diode's gate",
    "dist_pc": "distribution's cascode gate",
    "dist_a0": "distribution diode's drain, under its cascode",
    "startup_en": "start-up's enable, the injector's gate",
}

# Gates of the block's cascodes. The leg that sets each one is fed from a copy with no cascode (design review B2).
CASCODE_GATES = ("core_pc", "core_nc", "core_nh", "dist_pc") + tuple(
    f"{pin}{index}" for pin in ("VBNC", "VBPC") for index in range(1, hand.CHANNELS + 1))

PARTS = ("core", "resistor", "cascode_bias", "startup", "distribution") + tuple(
    f"slice{index}" for index in range(1, hand.CHANNELS + 1))


class SchematicError(ValueError):
    """A sizing that does not make the block's netlist."""


def nets(devices):
    found = set()
    for item in devices:
        found.update(item.nets)
    return found


def fed_through_cascodes(devices):
    """{cascode gate net: names of the transistors that feed it through a cascode of their own}. A feeder has its
    drain on the net and its gate elsewhere, and it is fed through a cascode when its source is off the rails."""
    found = {}
    for net in CASCODE_GATES:
        feeders = [item.name for item in devices if item.kind in netlist.MODELS and item.nets[0] == net
                   and item.nets[1] != net and item.nets[2] not in RAILS]
        if feeders:
            found[net] = feeders
    return found


def check(devices):
    names = [item.name for item in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SchematicError(f"device names used twice: {', '.join(repeated)}")
    unknown = sorted({item.part for item in devices} - set(PARTS))
    if unknown:
        raise SchematicError(f"devices of no part of the block: {', '.join(unknown)}")
    missing = [net for net in PINS + tuple(PROBES) if net not in nets(devices)]
    if missing:
        raise SchematicError(f"no device reaches {', '.join(missing)}")
    fed = fed_through_cascodes(devices)
    if fed:
        raise SchematicError("cascode gates fed through a cascode: "
                             + ", ".join(f"{net} by {' and '.join(names)}" for net, names in fed.items()))


def text(block):
    check(block.devices)
    lines = [f"* {CELL}, written by python -m levrik.bias.schematic from the hand analysis' sizing",
             f".subckt {CELL} {' '.join(PINS)}"]
    for part in PARTS:
        members = [item for item in block.devices if item.part == part]
        lines += [f"* {part.replace('_', ' ')}", netlist.render(members).rstrip("\n")]
    lines += [f".ends {CELL}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.schematic")
    parser.add_argument("output", nargs="?", default=f"build/spice/{CELL}.spice")
    args = parser.parse_args(argv)
    path = Path(args.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(sizing.size()))


if __name__ == "__main__":
    main()
