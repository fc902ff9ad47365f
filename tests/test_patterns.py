import pytest

from levrik.draw import RequestError
from levrik.groups.patterns import read

# Refusals, each next to the nearest pattern that is accepted
REFUSED = [
    ("", "ABBA", r"pattern is empty"),
    (None, "ABBA", r"pattern must be a string, not None"),
    (5, "ABBA", r"pattern must be a string, not 5"),
    (b"ABBA", "ABBA", r"pattern must be a string, not b'ABBA'"),
    ("ABBA/BAA", "ABBA/BAAB", r"rows of unequal length \[3, 4\]"),
    ("ABBA/BAABA", "ABBA/BAAB", r"rows of unequal length \[4, 5\]"),
    ("ABBA//BAAB", "ABBA/BAAB", r"has an empty row 2"),
    ("/ABBA", "ABBA", r"has an empty row 1"),
    ("ABBA/", "ABBA", r"has an empty row 2"),
    ("/", "A", r"has an empty row 1"),
    ("AC", "AB", r"skips B: devices are lettered from A without a gap"),
    ("B", "A", r"skips A:"),
    ("AD", "ABC", r"skips B, C:"),
    ("ABbA", "ABBA", r"holds 'b': only capital letters and '/' are allowed"),
    ("AB1A", "ABBA", r"holds '1'"),
    ("AB A", "ABBA", r"holds ' '"),
    ("AB-A", "ABBA", r"holds '-'"),
    ("ABBA\n", "ABBA", r"holds '\\n'"),
    ("ABÄA", "ABBA", r"holds 'Ä'"),
]


@pytest.mark.parametrize("text, neighbour, message", REFUSED, ids=[repr(text) for text, _, _ in REFUSED])
def test_refuses(text, neighbour, message):
    with pytest.raises(RequestError, match=message):
        read(text)
    assert read(neighbour).text == neighbour


def test_several_faults():
    # Lower case, an empty row and a skipped letter at once: the characters are checked first
    with pytest.raises(RequestError, match=r"pattern 'ab//AC' holds 'ab'"):
        read("ab//AC")


# Rows and units
def test_units_by_row():
    pattern = read("ABBA/BAAB")
    assert pattern.rows == ("ABBA", "BAAB")
    assert pattern.devices == ("A", "B")
    assert pattern.columns == 4
    assert pattern.units("A") == [(0, 0), (0, 3), (1, 1), (1, 2)]
    assert pattern.units("B") == [(0, 1), (0, 2), (1, 0), (1, 3)]


def test_refuses_a_device_it_lacks():
    pattern = read("AB")
    assert pattern.units("B") == [(0, 1)]
    with pytest.raises(RequestError, match=r"pattern 'AB' has no device 'C'"):
        pattern.units("C")
    with pytest.raises(RequestError, match=r"pattern 'AB' has no device 'C'"):
        pattern.centroid("C")


# Centroids
COMMON = [
    ("ABBA", (1.5, 0)),
    ("BAB", (1, 0)),
    ("ABABBABA", (3.5, 0)),
    ("ABBA/BAAB", (1.5, 0.5)),
    ("ABCDDCBA", (3.5, 0)),
]


@pytest.mark.parametrize("text, centre", COMMON, ids=[text for text, _ in COMMON])
def test_common_centroid(text, centre):
    pattern = read(text)
    assert [pattern.centroid(device) for device in pattern.devices] == [centre] * len(pattern.devices)


def test_interleaved_offset():
    pattern = read("ABAB")
    assert pattern.centroid("A") == (1.0, 0)
    assert pattern.centroid("B") == (2.0, 0)
