"""Matched devices extracted from a GDS with klayout.db, keyed by their nets and named by the terminals they reach."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import tech
from . import CheckError

GDS_HEADER = b"\x00\x06\x00\x02"
LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3", "met4_label": "met4"}
CHAIN = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")


@dataclass
class Device:
    kind: str            # "nmos", "pmos" or "resistor"
    gate: str            # gate net, "" for a resistor
    ends: tuple          # the two channel or body end nets
    shapes: db.Region = field(repr=False)
    bulk: int = 0
    units: int = 1
    name: str = ""

    def centroid(self):
        """Area-weighted centroid of the gates or bodies, in nm."""
        area = x = y = 0.0
        for polygon in self.shapes.each():
            part, (cx, cy) = polygon_moments(polygon)
            area += part
            x += part * cx
            y += part * cy
        if area <= 0:
            raise CheckError(f"device {self.name} has no gate or body area")
        return x / area, y / area

    def area(self):
        return self.shapes.area()


def polygon_moments(polygon):
    """(area, centroid) of a polygon with holes, by the shoelace sums of its contours."""
    area = mx = my = 0.0
    contours = [(list(polygon.each_point_hull()), 1)]
    contours += [(list(polygon.each_point_hole(index)), -1) for index in range(polygon.holes())]
    for points, sign in contours:
        twice = sx = sy = 0.0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            twice += cross
            sx += (first.x + second.x) * cross
            sy += (first.y + second.y) * cross
        contour_area = abs(twice) / 2
        if twice:
            area += sign * contour_area
            mx += sign * contour_area * sx / (3 * twice)
            my += sign * contour_area * sy / (3 * twice)
    return area, (mx / area, my / area)


@dataclass
class Extraction:
    cell: str
    devices: list             # matched devices, dummies left out
    dummies: int
    labels: dict              # label text -> set of nets


def read_layout(gds, cell_name):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


def top_labels(layout, cell):
    """(text, metal, point) of the labels drawn in the top cell itself."""
    return [(shape.text.string, metal, db.Point(shape.text.x, shape.text.y))
            for label, metal in LABELS.items()
            for shape in cell.shapes(layout.layer(*tech.LAYERS[label])).each(db.Shapes.STexts)]


def layer(l2n, layout, name):
    return l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)


def extract(gds, cell_name, sources=()):
    """Devices of a cell by their nets; stacks and series units joined, dummies left out, names from the labels."""
    layout, cell = read_layout(gds, cell_name)
    labels_drawn = top_labels(layout, cell)
    # Devices of placed cells count like drawn ones, but only the top cell's own labels name nets
    cell.flatten(True)
    for label in LABELS:
        cell.shapes(layout.layer(*tech.LAYERS[label])).clear()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: layer(l2n, layout, name) for name in ("nwell", "diff", "tap", "poly", "polyres") + CHAIN}

    # Device layers
    nwell, diff, poly = drawn["nwell"], drawn["diff"], drawn["poly"]
    conductor = poly - drawn["polyres"]
    body = poly & drawn["polyres"]
    gate = conductor & diff
    ngate, pgate = gate - nwell, gate & nwell
    nsd, psd = (diff - poly) - nwell, (diff - poly) & nwell
    ptap, ntap = drawn["tap"] - nwell, drawn["tap"] & nwell
    substrate = l2n.make_layer("substrate")
    for name, region in (("conductor", conductor), ("body", body), ("ngate", ngate), ("pgate", pgate),
                         ("nsd", nsd), ("psd", psd), ("ptap", ptap), ("ntap", ntap)):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": conductor, "W": substrate})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": psd, "G": pgate, "P": conductor, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorResistorWithBulk("RES", 1.0), {"R": body, "C": conductor, "W": substrate, "tW": body})

    # Connectivity: taps join their well or the substrate, as Magic joins them
    chain = [drawn[name] for name in CHAIN]
    for region in [nsd, psd, ptap, ntap, conductor, nwell] + chain:
        l2n.connect(region)
    for region in (nsd, psd, ptap, ntap, conductor):
        l2n.connect(region, drawn["licon"])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(ntap, nwell)
    l2n.connect_global(ptap, "SUBSTRATE")
    l2n.connect_global(substrate, "SUBSTRATE")
    # A resistor's bodies carry its bulk terminal, so they join the substrate and nothing else
    l2n.connect(body)
    l2n.connect_global(body, "SUBSTRATE")
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"cell {cell_name} holds nothing that extracts")

    # Labels of the top cell; one text on pieces of metal that meet only outside the cell names each piece
    labels = {}
    for text, metal, point in labels_drawn:
        net = l2n.probe_net(drawn[metal], point)
        if net is None:
            raise CheckError(f"label {text} at ({point.x}, {point.y}) lies on no {metal}")
        labels.setdefault(text, set()).add(net.cluster_id)
    names = {}
    for text, nets in labels.items():
        for net in nets:
            names[net] = "+".join(sorted(filter(None, [names.get(net), text])))

    # Units and dummies
    units, dummies = [], 0
    for device in circuit.each_device():
        kind = {"NMOS": "nmos", "PMOS": "pmos", "RES": "resistor"}[device.device_class().name]
        if kind == "resistor":
            ends = [device.net_for_terminal(terminal) for terminal in ("A", "B")]
            bulk = device.net_for_terminal("W")
            gate_net = None
            shape_terminal = db.DeviceClassResistorWithBulk.TERMINAL_W
        else:
            ends = [device.net_for_terminal(terminal) for terminal in ("S", "D")]
            bulk = device.net_for_terminal("B")
            gate_net = device.net_for_terminal("G")
            shape_terminal = db.DeviceClassMOS4Transistor.TERMINAL_G
        ids = [net.cluster_id if net else None for net in ends]
        bulk_id = bulk.cluster_id if bulk else None
        gate_id = gate_net.cluster_id if gate_net else None
        if kind == "resistor" and ids[0] == ids[1] == bulk_id or kind != "resistor" and gate_id == bulk_id:
            dummies += 1
            continue
        region = db.Region()
        for shapes in l2n.shapes_of_terminal(device.terminal_ref(shape_terminal)).values():
            region += shapes
        units.append(Device(kind, gate_id or "", tuple(ids), region.merged(), bulk_id))
        for net in [gate_net, *ends]:
            if net is not None and net.cluster_id not in names:
                names[net.cluster_id] = f"${net.cluster_id}"

    # Parallel stacks join only once each stack is whole, so merge again after the series joins
    labelled = set().union(*labels.values())
    devices = merge_parallel(join_series(merge_parallel(units), labelled))
    name_devices(devices, names, set().union(*(labels[source] for source in sources if source in labels)))
    return Extraction(cell_name, devices, dummies, labels)


def merge_parallel(units):
    """Units of one kind on the same gate and the same pair of end nets are one device."""
    merged = {}
    for unit in units:
        key = (unit.kind, unit.gate, unit.bulk, frozenset(unit.ends))
        if key in merged:
            merged[key].shapes += unit.shapes
            merged[key].units += unit.units
        else:
            merged[key] = Device(unit.kind, unit.gate, unit.ends, unit.shapes.dup(), unit.bulk, unit.units)
    return list(merged.values())


def join_series(devices, labelled):
    """Join two devices of one kind and gate that meet alone at an unlabelled node: a stack or resistor string."""
    devices = list(devices)
    joined = True
    while joined:
        joined = False
        touching = {}
        for device in devices:
            for net in set(device.ends):
                touching.setdefault(net, []).append(device)
        for net, found in touching.items():
            if net in labelled or len(found) != 2:
                continue
            first, second = found
            if (first.kind, first.gate, first.bulk) != (second.kind, second.gate, second.bulk) or net in (first.gate, second.gate):
                continue
            if first.ends[0] == first.ends[1] or second.ends[0] == second.ends[1]:
                continue
            outer = (other_end(first, net), other_end(second, net))
            devices.remove(first)
            devices.remove(second)
            devices.append(Device(first.kind, first.gate, outer, first.shapes + second.shapes, first.bulk,
                                  first.units + second.units))
            joined = True
            break
    return devices


def other_end(device, net):
    return device.ends[1] if device.ends[0] == net else device.ends[0]


def reached(device, net, devices, names, seen=None):
    """Labelled nets reached from one end of a device, directly or through the devices beyond it."""
    if not names[net].startswith("$"):
        return {net}
    seen = (seen or set()) | {id(device)}
    found = set()
    for other in devices:
        if id(other) in seen or net not in other.ends:
            continue
        found |= reached(other, other_end(other, net), devices, names, seen)
    return found


def name_devices(devices, names, sources):
    """Transistors as GATE:DRAIN, by the terminal their drain reaches; resistors as END-END in sorted order."""
    for device in devices:
        ends = [reached(device, net, devices, names) or {net} for net in device.ends]
        spelled = ["+".join(sorted(names[net] for net in found)) for found in ends]
        if device.kind == "resistor":
            device.name = "-".join(sorted(spelled))
            continue
        drains = [index for index, found in enumerate(ends) if not found & sources]
        drain = spelled[drains[0]] if len(drains) == 1 else "-".join(sorted(spelled))
        device.name = f"{names[device.gate]}:{drain}"
