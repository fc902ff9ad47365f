import math

import klayout.db as db
import pytest

from levrik.devices import poly_resistor, res_high_po, res_xhigh_po
from levrik.draw import RequestError
from gds_files import read_back

# GDS layer and datatype, written out here so that the test does not read them from the code under test
POLY, POLYRES, LICON, TAP, MET1, MET1_LABEL = (66, 20), (66, 13), (66, 44), (65, 44), (68, 20), (68, 5)
URPM, RPM, NPC, PSDM = (79, 20), (86, 20), (95, 20), (94, 20)

WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
GENERATORS = {"res_xhigh_po": res_xhigh_po, "res_high_po": res_high_po}
MARKERS = {"res_xhigh_po": URPM, "res_high_po": RPM}


def model(kind, w):
    return f"sky130_fd_pr__{kind}_{WIDTHS[w]}"


# Refusals
REFUSED = [
    ({"l": 0.505}, r"minimum length of 0\.51 um"),
    ({"w": 0.70}, r"w = 0\.7 um has no KIND model"),
    ({"w": 0.68}, r"w = 0\.68 um has no KIND model"),
    ({"w": 1.415}, r"w = 1\.415 um has no KIND model"),
    ({"w": 0.6901}, r"off the 5 nm grid"),
    ({"l": 10.0025}, r"off the 5 nm grid"),
    ({"w": "0.69"}, r"w must be a number of um"),
    ({"w": None}, r"w must be a number of um"),
    ({"w": True}, r"w must be a number of um"),
    ({"l": "10"}, r"l must be a number of um"),
    ({"l": None}, r"l must be a number of um"),
    ({"l": math.nan}, r"l must be a number of um"),
    ({"l": True}, r"l must be a number of um"),
]


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("change, message", REFUSED, ids=[repr(change) for change, _ in REFUSED])
def test_refuses(kind, change, message):
    request = {"w": 0.69, "l": 10, **change}
    with pytest.raises(RequestError, match=message.replace("KIND", kind)):
        GENERATORS[kind](**request)


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("w, l", [(0.35, 0.51), (0.69, 0.515), (5.73, 0.51)])
def test_accepts_the_limits(kind, w, l):
    assert GENERATORS[kind](w, l).parameters["l"] == round(l * 1000)


def test_refuses_other_kinds():
    with pytest.raises(RequestError, match=r"no poly resistor kind 'res_generic_po'"):
        poly_resistor.draw("res_generic_po", 0.69, 10)


# Netlist writer
def instance_line(spice):
    lines = [line for line in spice.splitlines() if line and not line.startswith("*")]
    assert lines[0].split()[0] == ".subckt" and lines[-1].split()[0] == ".ends"
    assert len(lines) == 3
    return lines[0].split(), lines[1].split()


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("w", sorted(WIDTHS))
def test_netlist(kind, w):
    header, words = instance_line(GENERATORS[kind](w, 12.5, name="unit").spice)
    assert header == [".subckt", "unit", "P", "M", "B"]
    assert words == ["XR1", "P", "M", "B", model(kind, w), "l=12.5"]


def test_netlist_without_tap_keeps_bulk_port():
    header, words = instance_line(res_xhigh_po(0.69, 10, tap=False, name="unit").spice)
    assert header[2:] == ["P", "M", "B"]
    assert words[1:4] == ["P", "M", "B"]


def test_default_names():
    assert res_xhigh_po(1.41, 20).name == "res_xhigh_po_w1p41_l20"
    assert res_high_po(0.69, 7.5).name == "res_high_po_w0p69_l7p5"


# Drawn body, read back from the GDS
def region(layout, cell, layer):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    found.merge()
    return found


def labels(layout, cell):
    return sorted(shape.text.string for shape in cell.shapes(layout.layer(*MET1_LABEL)).each(db.Shapes.STexts))


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("w, l", [(0.35, 0.51), (0.69, 10), (1.41, 20), (2.85, 7.255), (5.73, 33.3)])
def test_body_length_from_gds(run_folder, kind, w, l):
    layout, cell = read_back(GENERATORS[kind](w, l), run_folder)
    marker = region(layout, cell, POLYRES)
    assert marker.count() == 1 and marker.is_box()
    body = marker.bbox()
    assert body.width() == round(l * 1000)
    assert body.height() == round(w * 1000)

    # Slots end at the marker on both sides
    slots = region(layout, cell, LICON).interacting(region(layout, cell, POLY))
    assert slots.count() > 0
    assert slots.bbox().left < body.left and slots.bbox().right > body.right
    assert slots.overlapping(marker).is_empty()
    assert {slot.bbox().right for slot in slots.each() if slot.bbox().right <= body.left} == {body.left}
    assert {slot.bbox().left for slot in slots.each() if slot.bbox().left >= body.right} == {body.right}


def test_ports_and_bulk_strip(run_folder):
    layout, cell = read_back(res_xhigh_po(0.69, 10), run_folder)
    assert labels(layout, cell) == ["B", "M", "P"]
    assert not region(layout, cell, TAP).is_empty()


def test_without_tap(run_folder):
    layout, cell = read_back(res_xhigh_po(0.69, 10, tap=False), run_folder)
    assert labels(layout, cell) == ["M", "P"]
    assert region(layout, cell, TAP).is_empty()


# Implant markers
@pytest.mark.parametrize("kind, other", [("res_xhigh_po", "res_high_po"), ("res_high_po", "res_xhigh_po")])
def test_marker_of_its_kind(run_folder, kind, other):
    layout, cell = read_back(GENERATORS[kind](0.69, 10), run_folder)
    assert region(layout, cell, MARKERS[other]).is_empty()
    marker = region(layout, cell, MARKERS[kind])
    assert marker.count() == 1 and marker.is_box()
    # rpm.3 and rpm.1a: 0.2 um past the poly at each end, and 1.27 um across a 0.69 um body
    poly = region(layout, cell, POLY).interacting(region(layout, cell, POLYRES)).bbox()
    box = marker.bbox()
    assert (poly.left - box.left, box.right - poly.right) == (200, 200)
    assert box.height() == 1270 and box.bottom <= poly.bottom - 200 and box.top >= poly.top + 200
    # rpm.5 and rpm.4
    for implant, enclosure in ((NPC, 95), (PSDM, 110)):
        assert poly.enlarged(enclosure, enclosure).inside(region(layout, cell, implant).bbox())
