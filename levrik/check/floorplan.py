"""Floorplan files: the rings and matched sets that a group or block must show in its GDS, and a block's placed
groups and nets."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from . import CheckError

RING_KINDS = ("ptap", "ntap")
TOP_KEYS = {"cell", "sources", "ring", "matched", "place", "net"}
RING_KEYS = {"name", "kind", "net", "devices"}
MATCHED_KEYS = {"name", "devices"}
PLACE_KEYS = {"name", "cell", "x", "y", "orientation"}
NET_KEYS = {"name", "terminals"}
ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Ring:
    name: str
    kind: str
    net: str
    devices: tuple


@dataclass(frozen=True)
class Matched:
    name: str
    devices: tuple


@dataclass(frozen=True)
class Place:
    """A group cell placed in a block: its outline's lower left corner in nm, after the orientation."""
    name: str
    cell: str
    x: int
    y: int
    orientation: str = "R0"


@dataclass(frozen=True)
class Net:
    """A block net: its (placed group, terminal) pairs."""
    name: str
    terminals: tuple


@dataclass(frozen=True)
class Floorplan:
    path: str
    cell: str
    sources: tuple
    rings: tuple
    matched: tuple
    places: tuple = ()
    nets: tuple = ()

    def devices(self):
        """Every device that a ring or a matched set names, in file order."""
        named = [device for entry in self.rings + self.matched for device in entry.devices]
        return list(dict.fromkeys(named))


def words(value, what, least=1):
    if not isinstance(value, list) or len(value) < least or not all(isinstance(word, str) and word for word in value):
        raise CheckError(f"{what} must be a list of at least {least} names")
    if len(set(value)) != len(value):
        raise CheckError(f"{what} names a device twice")
    return tuple(value)


def table(entry, keys, what):
    if not isinstance(entry, dict):
        raise CheckError(f"{what} must be a table")
    unknown = sorted(set(entry) - keys)
    missing = sorted(keys - set(entry))
    if unknown:
        raise CheckError(f"{what} has unknown keys {', '.join(unknown)}")
    if missing:
        raise CheckError(f"{what} lacks {', '.join(missing)}")
    for key in keys - {"devices"}:
        if not isinstance(entry[key], str) or not entry[key]:
            raise CheckError(f"{what}: {key} must be a name")
    return entry


def spice_name(value, what):
    if not isinstance(value, str) or not NAME.fullmatch(value):
        raise CheckError(f"{what} {value!r} must be a letter or _ followed by letters, digits or _")
    return value


def nanometres(value, what):
    """A length in um as whole nm on the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{what} must be a number of um, not {value!r}")
    whole = round(value * 1000)
    if abs(value * 1000 - whole) > 1e-6 or whole % tech.GRID:
        raise CheckError(f"{what} = {value} um is off the {tech.GRID} nm grid")
    return whole


def keys(entry, allowed, required, what):
    if not isinstance(entry, dict):
        raise CheckError(f"{what} must be a table")
    unknown = sorted(set(entry) - allowed)
    missing = sorted(required - set(entry))
    if unknown:
        raise CheckError(f"{what} has unknown keys {', '.join(unknown)}")
    if missing:
        raise CheckError(f"{what} lacks {', '.join(missing)}")


def place(entry, what):
    keys(entry, PLACE_KEYS, PLACE_KEYS - {"orientation"}, what)
    orientation = entry.get("orientation", "R0")
    if orientation not in ORIENTATIONS:
        raise CheckError(f"{what}: orientation {orientation!r} must be one of {', '.join(ORIENTATIONS)}")
    return Place(spice_name(entry["name"], f"{what}: name"), spice_name(entry["cell"], f"{what}: cell"),
                 nanometres(entry["x"], f"{what}: x"), nanometres(entry["y"], f"{what}: y"), orientation)


def net(entry, what):
    keys(entry, NET_KEYS, NET_KEYS, what)
    spelled = entry["terminals"]
    if not isinstance(spelled, list) or not spelled:
        raise CheckError(f"{what}: terminals must be a list of at least 1 GROUP/TERMINAL")
    terminals = []
    for text in spelled:
        parts = text.split("/") if isinstance(text, str) else []
        if len(parts) != 2:
            raise CheckError(f"{what}: terminal {text!r} must be written GROUP/TERMINAL")
        terminals.append((spice_name(parts[0], f"{what}: group"), spice_name(parts[1], f"{what}: terminal")))
    if len(set(terminals)) != len(terminals):
        raise CheckError(f"{what} names a terminal twice")
    return Net(spice_name(entry["name"], f"{what}: name"), tuple(terminals))


def listed(data, key, path):
    found = data.get(key, [])
    if not isinstance(found, list):
        raise CheckError(f"floorplan {path}: {key} must be a list of tables, written [[{key}]]")
    return found


def read_for(path, cell):
    """The floorplan file of one cell; an error when the file names another."""
    plan = read(path)
    if plan.cell != cell:
        raise CheckError(f"floorplan {path} is for cell {plan.cell}, not {cell}")
    return plan


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no floorplan file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"floorplan {path} is not TOML: {error}") from None
    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise CheckError(f"floorplan {path} has unknown keys {', '.join(unknown)}")
    if not isinstance(data.get("cell"), str) or not data["cell"]:
        raise CheckError(f"floorplan {path} names no cell")
    sources = words(data.get("sources", []), f"floorplan {path}: sources", least=0)

    rings = []
    for number, entry in enumerate(listed(data, "ring", path), 1):
        what = f"floorplan {path}: ring {number}"
        table(entry, RING_KEYS, what)
        if entry["kind"] not in RING_KINDS:
            raise CheckError(f"{what}: kind {entry['kind']!r} must be one of {', '.join(RING_KINDS)}")
        rings.append(Ring(entry["name"], entry["kind"], entry["net"], words(entry["devices"], f"{what}: devices")))
    matched = []
    for number, entry in enumerate(listed(data, "matched", path), 1):
        what = f"floorplan {path}: matched set {number}"
        table(entry, MATCHED_KEYS, what)
        matched.append(Matched(entry["name"], words(entry["devices"], f"{what}: devices", least=2)))
    places = [place(entry, f"floorplan {path}: place {number}")
              for number, entry in enumerate(listed(data, "place", path), 1)]
    nets = [net(entry, f"floorplan {path}: net {number}") for number, entry in enumerate(listed(data, "net", path), 1)]
    if not rings and not matched and not places:
        raise CheckError(f"floorplan {path} names no ring, no matched set and no placed group")
    for entries, what in ((rings, "ring"), (matched, "matched set"), (places, "placed group"), (nets, "net")):
        names = [entry.name for entry in entries]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise CheckError(f"floorplan {path} names the {what} {', '.join(twice)} twice")
    return Floorplan(str(path), data["cell"], sources, tuple(rings), tuple(matched), tuple(places), tuple(nets))
