"""The bias block's groups drawn as cells by our generators, from the group table of the sizing."""

from levrik.groups.bank import bank
from levrik.groups.mirror import mirror
from levrik.groups.resistor_array import resistor_array

GENERATORS = {"mirror": mirror, "bank": bank, "resistor_array": resistor_array}


class GroupError(ValueError):
    """A group that no generator draws."""


def draw(group):
    if group.generator not in GENERATORS:
        raise GroupError(f"{group.cell}: no generator {group.generator!r}")
    return GENERATORS[group.generator](**group.parameters, name=group.cell)


def area(drawn):
    """Area in um2 of the box around everything a cell draws: its ring, and for a PMOS group the well around it."""
    box = drawn.cell.bbox()
    if box.empty():
        raise GroupError(f"{drawn.name} draws nothing")
    return box.width() * box.height() / 1e6


def dummy_fingers(drawn):
    """(drain, gate, source, W, L) of every dummy transistor finger of a cell's subcircuit, on the cell's nets.
    A resistor array's dummy units have every end on the bulk and no W, and are left out."""
    found = []
    for line in drawn.spice.splitlines():
        words = line.split()
        if not words or not words[0].startswith("XDUMMY"):
            continue
        sizes = dict(word.split("=") for word in words[6:] if "=" in word)
        if "w" not in sizes:
            continue
        found.append((words[1], words[2], words[3], float(sizes["w"]), float(sizes["l"])))
    return found
