"""The device table of the bias block's design notes, one table a part, from the hand analysis' sizing."""

import argparse
from pathlib import Path

from levrik.bias import hand, schematic, sizing

OUTPUT = Path("doc/bias_parts.rst")
TITLES = {"core": "Core", "resistor": "Resistor", "cascode_bias": "Cascode bias", "startup": "Start-up",
          "distribution": "Distribution"}
COLUMNS = ("Device", "Kind", "W (um)", "L (um)", "Units", "Fingers", "Nets", "Set by")


def title(part):
    return TITLES.get(part) or f"Channel slice {part.removeprefix('slice')}"


def row(item):
    if item.kind in hand.device.DEVICES:
        terminals = ", ".join(item.nets[:3])
    else:
        terminals = f"{item.nets[0]} to {item.nets[1]}"
    fingers = str(item.fingers) if item.kind in hand.device.DEVICES else ""
    return (f"``{item.name}``", item.kind, f"{item.w:g}", f"{item.l:g}", str(item.units), fingers, terminals, item.rule)


def table(rows):
    widths = [max(len(cells[index]) for cells in [COLUMNS, *rows]) for index in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(COLUMNS), rule, *(line(cells) for cells in rows), rule]


def text(block):
    lines = [".. Written by python -m levrik.bias.parts from the hand analysis' sizing. Edit the sizing, not this "
             "file.", ""]
    for part in schematic.PARTS:
        members = [item for item in block.devices if item.part == part]
        # The start-up's leak stack is one row: 24 equal devices in series
        leak = [item for item in members if item.name.startswith("startup_leak")]
        rows = [row(item) for item in members if item not in leak]
        if leak:
            first = leak[0]
            rows.insert(0, (f"``startup_leak1`` to ``startup_leak{len(leak)}``", first.kind, f"{first.w:g}",
                            f"{first.l:g}", "1 each", "1", f"in series from VDD to {leak[-1].nets[0]}, gates on VSS",
                            first.rule))
        heading = title(part)
        lines += [heading, "~" * len(heading), "", *table(rows), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.parts")
    parser.add_argument("output", nargs="?", default=str(OUTPUT))
    args = parser.parse_args(argv)
    Path(args.output).write_text(text(sizing.size()))


if __name__ == "__main__":
    main()
