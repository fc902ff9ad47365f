"""The bias block's layout: its groups placed by the block's floorplan and joined by block routes."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from levrik import assembly, tech
from levrik.bias import groups as drawing
from levrik.bias import schematic, sizing
from levrik.check import CheckError, floorplan

FLOORPLAN = Path("floorplan") / f"{schematic.CELL}.toml"
SLICE = re.compile(r"slice(\d+)_")


class LayoutError(ValueError):
    """A floorplan that does not hold the block's groups."""


def group_of(place, groups):
    """(group, slice index or None) of a placed group, by its cell and, for a slice's cells, its name."""
    group = groups.get(place.cell)
    if group is None:
        raise LayoutError(f"placed group {place.name}: {place.cell} is no group of the block")
    if group.copies == 1:
        return group, None
    found = SLICE.match(place.name)
    if not found or not 1 <= int(found.group(1)) <= group.copies:
        raise LayoutError(f"placed group {place.name} of {place.cell} names no slice from 1 to {group.copies}")
    return group, int(found.group(1))


def spelled(cell, index):
    return cell if index is None else f"{cell} of slice {index}"


def block_nets(plan, groups, ports, inner=None):
    """The block's nets with their terminals. Every net is routed and labelled in the top cell, even one with a
    single terminal, so that the checks name every device by the block's nets. ports: {cell: ports of its
    subcircuit}; inner: {cell: inner nets that the block may label}, which count as reached."""
    inner = inner or {}
    terminals, reached = {}, set()
    placed = {}
    for place in plan.places:
        group, index = group_of(place, groups)
        placed[(group.cell, index)] = placed.get((group.cell, index), 0) + 1
        for port in ports[place.cell]:
            terminals.setdefault(group.net(port, index), []).append((place.name, port))
        for name in inner.get(place.cell, ()):
            reached.add(group.net(name, index))
    twice = sorted(spelled(cell, index) for (cell, index), count in placed.items() if count > 1)
    if twice:
        raise LayoutError(f"the floorplan places {', '.join(twice)} twice")
    expected = {(group.cell, index) for group in groups.values()
                for index in ([None] if group.copies == 1 else range(1, group.copies + 1))}
    missing = sorted(spelled(cell, index) for cell, index in expected - set(placed))
    if missing:
        raise LayoutError(f"the floorplan places no {', '.join(missing)}")
    named = set(schematic.PINS) | set(schematic.PROBES)
    absent = sorted(named - set(terminals) - reached)
    if absent:
        raise LayoutError(f"no group reaches {', '.join(absent)}")
    return [floorplan.Net(net, tuple(found)) for net, found in sorted(terminals.items())]


def subcircuit_ports(folder, cell):
    path = Path(folder, f"{cell}.spice")
    if not path.is_file():
        raise LayoutError(f"no netlist {path} for cell {cell}")
    return assembly.subcircuit_ports(path.read_text(), cell)


def label_inner(placed, plan, groups, points, nets):
    """Label each probe net that lies inside a group, on no terminal, at the point its group's drawing gives."""
    routed = {net.name for net in nets}
    for place in plan.places:
        group, index = group_of(place, groups)
        for name, (metal, x, y) in points.get(place.cell, {}).items():
            net = group.net(name, index)
            if net in schematic.PROBES and net not in routed:
                point = placed.groups[place.name].trans * db.Point(x, y)
                placed.top.shapes(placed.layout.layer(*tech.LAYERS[f"{metal}_label"])).insert(
                    db.Text(net, db.Trans(point)))


def build(block, plan_path=FLOORPLAN, gds_folder="build/gds", spice_folder="build/spice"):
    """(Assembly, Router) of the block drawn from its sizing and floorplan."""
    plan = floorplan.read_for(plan_path, schematic.CELL)
    groups = {group.cell: group for group in block.groups}
    ports = {place.cell: subcircuit_ports(spice_folder, place.cell) for place in plan.places}
    points = {cell: drawing.draw(group).inner for cell, group in groups.items() if group.generator == "mirror"}
    nets = block_nets(plan, groups, ports, points)
    placed = assembly.place(plan, gds_folder)
    router = assembly.route(placed, nets)
    label_inner(placed, plan, groups, points, nets)
    return placed, router


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.layout")
    parser.add_argument("--floorplan", default=str(FLOORPLAN))
    parser.add_argument("--gds", default="build/gds", help="folder of the group cells' GDS, and of the block's")
    parser.add_argument("--spice", default="build/spice", help="folder of the group cells' netlists")
    parser.add_argument("--routes", default="build/routes", help="folder for the block's route report")
    args = parser.parse_args(argv)
    try:
        placed, router = build(sizing.size(), args.floorplan, args.gds, args.spice)
    except (LayoutError, assembly.AssemblyError, CheckError) as error:
        print(f"layout ERROR: {error}", file=sys.stderr)
        return 2
    placed.write(Path(args.gds) / f"{schematic.CELL}.gds")
    Path(args.routes).mkdir(parents=True, exist_ok=True)
    (Path(args.routes) / f"{schematic.CELL}.csv").write_text(router.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
