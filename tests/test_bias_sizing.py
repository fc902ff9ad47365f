import json

import klayout.db as db
import pytest

from levrik.bias import groups, hand, netlist, sizing
from levrik.draw import Drawn
from conftest import ROOT

LIBRARY_REPORT = ROOT / "build" / "signoff" / "library" / "report.json"


@pytest.fixture(scope="module")
def block():
    return sizing.size()


# Area of the groups
def test_area_just_under_the_plan():
    assert sizing.check_area({"a": (16999.5, 2), "b": (0.5, 1)}) == pytest.approx(33999.5)


def test_area_just_past_the_plan():
    with pytest.raises(hand.SizingError, match="34001 um2"):
        sizing.check_area({"a": (17000.25, 2), "b": (0.5, 1)})


@pytest.mark.parametrize("areas, message", [
    ({}, "no group has an area"),
    ({"a": (0.0, 1)}, "a has no area"),
    ({"a": (float("nan"), 1)}, "a has no area"),
    ({"a": ("100", 1)}, "a has no area"),
    ({"a": (100.0, 0)}, "a has 0 copies"),
    ({"a": (100.0, 1.5)}, "a has 1.5 copies"),
])
def test_area_refuses_garbled_input(areas, message):
    with pytest.raises(hand.SizingError, match=message):
        sizing.check_area(areas)


def test_area_of_a_drawn_box():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("box")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(-1000, 0, 29000, 4000))
    assert groups.area(Drawn("box", layout, cell, [], "")) == pytest.approx(120.0)
    empty = layout.create_cell("empty")
    with pytest.raises(groups.GroupError, match="draws nothing"):
        groups.area(Drawn("empty", layout, empty, [], ""))


def test_unknown_generator_is_refused():
    group = sizing.Group("cell", "title", "nokit", (), "", {})
    with pytest.raises(groups.GroupError, match="no generator 'nokit'"):
        groups.draw(group)


# Orders and widths
@pytest.mark.parametrize("first, second", [(7, 62), (7, 64), (2, 6), (1, 8), (3, 4)])
def test_interleaved_rows_are_symmetric(first, second):
    row = sizing.interleaved(first, second)
    assert row == row[::-1]
    assert (row.count("A"), row.count("B")) == (first, second)


def test_interleaved_spreads_the_first_resistor():
    row = sizing.interleaved(7, 62)
    places = [index for index, letter in enumerate(row) if letter == "A"]
    gaps = {second - first for first, second in zip(places, places[1:])}
    assert gaps == {10}


def test_two_odd_counts_have_no_symmetric_row():
    with pytest.raises(hand.SizingError, match="7 and 63 units"):
        sizing.interleaved(7, 63)


def test_laid_out_keeps_the_total_width_on_the_grid():
    item = hand.Device("slice1_mn", "slice1", "nfet", 23.25, 16.0, 1, ("n1", "VBN1", "VSS", "VSS"), "")
    drawn = sizing.laid_out(item, 2, 2)
    assert (drawn.units, drawn.fingers, drawn.finger_width) == (2, 2, pytest.approx(5.81))
    assert drawn.w * drawn.units == pytest.approx(23.24)
    assert netlist.finger_width(drawn) == pytest.approx(5.81)


def test_finger_off_the_grid_is_refused():
    item = hand.Device("odd", "core", "nfet", 5.81, 16.0, 1, ("d", "g", "s", "b"), "", fingers=4)
    with pytest.raises(netlist.NetlistError, match="fingers of 1.4525 um lie off the 5 nm grid"):
        netlist.render([item])


def test_fingers_make_one_instance_each():
    item = hand.Device("pair", "core", "nfet", 4.0, 4.0, 2, ("d", "g", "s", "b"), "", fingers=2)
    lines = netlist.render([item]).splitlines()
    assert [line.split()[0] for line in lines] == ["xpair_1", "xpair_2", "xpair_3", "xpair_4"]
    assert all(line.endswith("w=2 l=4") for line in lines)


# Groups of the block
def test_every_device_in_one_group(block):
    sizing.check_groups(block.groups, block.devices)
    held = {name for group in block.groups for name in group.devices}
    assert "slice1_mn" in held and "slice2_mn" not in held


def test_a_device_in_two_groups_is_refused(block):
    first, second = block.groups[:2]
    twice = [first, sizing.Group(second.cell, second.title, second.generator, second.devices + first.devices[:1],
                                 second.pattern, second.parameters)] + block.groups[2:]
    with pytest.raises(hand.SizingError, match=f"devices in two groups: {first.devices[0]}"):
        sizing.check_groups(twice, block.devices)


def test_a_device_in_no_group_is_refused(block):
    short = [group for group in block.groups if group.cell != "bias_core_resistor"]
    with pytest.raises(hand.SizingError, match="devices in no group: core_r1, core_r2"):
        sizing.check_groups(short, block.devices)


def test_slices_share_one_layout(block):
    devices = {item.name: item for item in block.devices}
    for name in ("mn", "ms", "mnc", "mp", "pd", "rb"):
        sizes = {(devices[f"slice{index}_{name}"].w, devices[f"slice{index}_{name}"].units,
                  devices[f"slice{index}_{name}"].fingers) for index in (1, 2, 3)}
        assert len(sizes) == 1, name


def test_groups_fit_the_plan(block):
    areas = block.figures["areas"]
    assert set(areas) == {group.cell for group in block.groups}
    assert block.figures["area"] == pytest.approx(sum(area * copies for area, copies in areas.values()))
    assert block.figures["area"] <= sizing.GROUP_AREA_MAX


def test_areas_agree_with_signoff(block):
    # make test runs the library's lvs check first, which reports each cell's area from Magic's extraction
    figures = json.loads(LIBRARY_REPORT.read_text())["figures"]
    for cell, (area, _copies) in block.figures["areas"].items():
        assert figures[f"{cell}.area_um2"] == pytest.approx(area, rel=1e-4), cell


def test_hand_prints_the_group_table(block):
    lines = sizing.group_lines(block).splitlines()
    assert lines[0].startswith("| Group | Cell |")
    assert len(lines) == 2 + len(block.groups) + 1
    assert lines[-1] == f"| total | | | | | {block.figures['area']:.0f} |"


# Matched lengths and the bias legs' copies
def test_matched_lengths_keep_the_spread(block):
    spreads = block.figures["spread"]
    assert block.figures["channel_spread"] == pytest.approx(hand.channel_spread(list(spreads.values())))
    assert block.figures["channel_spread"] <= hand.PATH_SPREAD_MAX
    assert (block.slice.ln, block.slice.ld) == (sizing.SLICE_LENGTH, sizing.DISTRIBUTION_LENGTH)


def test_copy_error_is_the_largest_miss(block):
    sizes = block.slice
    error = sizing.copy_error(sizes.wm, sizes.lm, sizes.wn, sizes.ln)
    assert abs(error) <= sizing.COPY_ERROR_MOST
    # The input copied by itself misses nothing
    assert sizing.copy_error(sizes.wn, sizes.ln, sizes.wn, sizes.ln) == pytest.approx(0.0, abs=1e-9)
    # A copy 10 % wider carries about 10 % more at every point
    assert sizing.copy_error(1.1 * sizes.wn, sizes.ln, sizes.wn, sizes.ln) == pytest.approx(0.10, abs=0.002)


# Each group's drawn subcircuit against the block's devices
def drawn_instances(group):
    """(drain, gate, source, body, W, L) of every transistor finger the cell draws, on the block's nets, with
    the dummies whose four terminals lie on one net left out, as LVS leaves them."""
    found = []
    for words in (line.split() for line in groups.draw(group).spice.splitlines()):
        if not words or not words[0].startswith("X") or len(words) < 8:
            continue
        drain, gate, source, body = (group.nets[net] for net in words[1:5])
        if words[0].startswith("XDUMMY") and len({drain, gate, source, body}) == 1:
            continue
        sizes = dict(word.split("=") for word in words[6:])
        found.append((*sorted((drain, source)), gate, body, float(sizes["w"]), float(sizes["l"])))
    return sorted(found)


def block_instances(block, group):
    by_name = {item.name: item for item in block.devices}
    found = []
    for item in (by_name[name] for name in group.devices):
        drain, gate, source, body = item.nets
        found += [(*sorted((drain, source)), gate, body, netlist.finger_width(item), item.l)] * (
            item.units * item.fingers)
    return sorted(found)


def test_groups_draw_the_block_devices(block):
    transistor_groups = [group for group in block.groups if group.generator != "resistor_array"
                         and group.cell != "bias_startup_leak"]
    assert len(transistor_groups) == 9
    for group in transistor_groups:
        assert drawn_instances(group) == block_instances(block, group), group.cell


def test_resistor_groups_join_the_block_nets(block):
    by_name = {item.name: item for item in block.devices}
    for group in (group for group in block.groups if group.generator == "resistor_array"):
        text = groups.draw(group).spice
        for letter, name in zip("AB", group.devices):
            item = by_name[name]
            assert (group.nets[f"P{letter}"], group.nets[f"M{letter}"]) == item.nets[:2], name
            assert len([line for line in text.splitlines() if line.startswith(f"X{letter}")]) == item.units, name


def test_a_wrong_net_map_is_seen(block):
    group = next(group for group in block.groups if group.cell == "bias_distribution")
    swapped = sizing.Group(group.cell, group.title, group.generator, group.devices, group.pattern,
                           group.parameters, group.copies, {**group.nets, "DA": group.nets["DB"],
                                                            "DB": group.nets["DA"]})
    assert drawn_instances(swapped) != block_instances(block, swapped)
