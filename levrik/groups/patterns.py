"""Pattern strings for matched groups: one capital letter a unit, rows split by '/'."""

import string
from dataclasses import dataclass

from ..draw import RequestError


@dataclass(frozen=True)
class Pattern:
    text: str
    rows: tuple
    devices: tuple

    @property
    def columns(self):
        return len(self.rows[0])

    def units(self, device):
        """(row, column) of every unit of a device. The first row written is the bottom row of the layout."""
        if device not in self.devices:
            raise RequestError(f"pattern {self.text!r} has no device {device!r}")
        return [(row, column) for row, letters in enumerate(self.rows)
                for column, letter in enumerate(letters) if letter == device]

    def centroid(self, device):
        """(x, y) of a device's units in unit pitches, from the pattern alone."""
        units = self.units(device)
        return (sum(column for _row, column in units) / len(units),
                sum(row for row, _column in units) / len(units))


def read(text):
    if not isinstance(text, str):
        raise RequestError(f"pattern must be a string, not {text!r}")
    if not text:
        raise RequestError("pattern is empty")
    strange = sorted({character for character in text if character not in string.ascii_uppercase + "/"})
    if strange:
        raise RequestError(f"pattern {text!r} holds {''.join(strange)!r}: only capital letters and '/' are allowed")
    rows = tuple(text.split("/"))
    for index, row in enumerate(rows):
        if not row:
            raise RequestError(f"pattern {text!r} has an empty row {index + 1}")
    lengths = sorted({len(row) for row in rows})
    if len(lengths) > 1:
        raise RequestError(f"pattern {text!r} has rows of unequal length {lengths}")
    used = sorted(set(text) - {"/"})
    expected = list(string.ascii_uppercase[:len(used)])
    if used != expected:
        missing = sorted(set(string.ascii_uppercase[:string.ascii_uppercase.index(used[-1]) + 1]) - set(used))
        raise RequestError(f"pattern {text!r} skips {', '.join(missing)}: devices are lettered from A without a gap")
    return Pattern(text, rows, tuple(used))
