"""Floorplan files: the rings and matched sets that a group or block must show in its GDS."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import CheckError

RING_KINDS = ("ptap", "ntap")
TOP_KEYS = {"cell", "sources", "ring", "matched"}
RING_KEYS = {"name", "kind", "net", "devices"}
MATCHED_KEYS = {"name", "devices"}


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
class Floorplan:
    path: str
    cell: str
    sources: tuple
    rings: tuple
    matched: tuple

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
    for number, entry in enumerate(data.get("ring", []), 1):
        what = f"floorplan {path}: ring {number}"
        table(entry, RING_KEYS, what)
        if entry["kind"] not in RING_KINDS:
            raise CheckError(f"{what}: kind {entry['kind']!r} must be one of {', '.join(RING_KINDS)}")
        rings.append(Ring(entry["name"], entry["kind"], entry["net"], words(entry["devices"], f"{what}: devices")))
    matched = []
    for number, entry in enumerate(data.get("matched", []), 1):
        what = f"floorplan {path}: matched set {number}"
        table(entry, MATCHED_KEYS, what)
        matched.append(Matched(entry["name"], words(entry["devices"], f"{what}: devices", least=2)))
    if not rings and not matched:
        raise CheckError(f"floorplan {path} names no ring and no matched set")
    for entries, what in ((rings, "ring"), (matched, "matched set")):
        names = [entry.name for entry in entries]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise CheckError(f"floorplan {path} names the {what} {', '.join(twice)} twice")
    return Floorplan(str(path), data["cell"], sources, tuple(rings), tuple(matched))
