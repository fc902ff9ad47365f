"""Placement check: the gate or body centroids of every matched set of a group, from its GDS alone."""

import sys
from dataclasses import dataclass
from itertools import combinations

from .. import tech
from . import CheckError, command, devices, floorplan


@dataclass
class Offset:
    first: str
    second: str
    dx: float
    dy: float

    @property
    def size(self):
        return max(abs(self.dx), abs(self.dy))

    def direction(self):
        return "x" if abs(self.dx) >= abs(self.dy) else "y"


def worst_offset(centroids):
    """The largest x or y offset between any two of {name: (x, y)}; the first pair found wins a tie."""
    worst = None
    for first, second in combinations(centroids, 2):
        (x1, y1), (x2, y2) = centroids[first], centroids[second]
        offset = Offset(first, second, x2 - x1, y2 - y1)
        if worst is None or offset.size > worst.size:
            worst = offset
    return worst


def find(extraction, plan):
    """{device name: Device} for every device the floorplan names; an error for a missing or doubled one."""
    by_name = {}
    for device in extraction.devices:
        by_name.setdefault(device.name, []).append(device)
    found = {}
    for name in plan.devices():
        if name not in by_name:
            raise CheckError(f"device {name} of the floorplan has no unit in {extraction.cell}")
        if len(by_name[name]) > 1:
            raise CheckError(f"{len(by_name[name])} devices of {extraction.cell} are named {name}")
        found[name] = by_name[name][0]
    return found


def check_labels(extraction):
    touched = set()
    for device in extraction.devices:
        touched |= {device.gate, device.bulk, *device.ends}
    for text, nets in sorted(extraction.labels.items()):
        if not nets & touched:
            raise CheckError(f"terminal {text} reaches no device")


def run(gds, cell, floorplan_path, out=None):
    """Print the report; returns True when every matched set is centred within one grid step."""
    out = out or sys.stdout
    plan = floorplan.read_for(floorplan_path, cell)
    extraction = devices.extract(gds, cell, plan.sources)
    if not extraction.devices:
        raise CheckError(f"no device found in {cell}")
    check_labels(extraction)
    find(extraction, plan)
    centroids = {device.name: device.centroid() for device in extraction.devices}

    count = len(extraction.devices)
    print(f"placement {cell}: {count} device{'s' if count != 1 else ''}, {extraction.dummies} dummy units left out",
          file=out)
    print(f"{'device':16} {'count':>5} {'area_um2':>9} {'x_um':>10} {'y_um':>10}", file=out)
    for device in sorted(extraction.devices, key=lambda device: device.name):
        x, y = centroids[device.name]
        print(f"{device.name:16} {device.units:5d} {device.area() / 1e6:9.3f} {x / 1000:10.4f} {y / 1000:10.4f}", file=out)

    passed = True
    for matched in plan.matched:
        worst = worst_offset({name: centroids[name] for name in matched.devices})
        verdict = "within"
        if round(worst.size, 3) > tech.GRID:
            passed, verdict = False, "over"
        print(f"{matched.name}: worst offset {worst.size / 1000:.4f} um in {worst.direction()} between {worst.first} "
              f"and {worst.second} (dx {worst.dx / 1000:.4f}, dy {worst.dy / 1000:.4f} um), {verdict} the "
              f"{tech.GRID} nm grid step", file=out)
    print(f"placement {'PASS' if passed else 'REJECTED'} {cell}", file=out)
    return passed


def main(argv=None):
    return command("placement", "Compare the centroids of each matched set of a group's GDS.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
