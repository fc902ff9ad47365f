import subprocess
from dataclasses import replace

import pytest

from levrik.bias import layout, schematic, sizing
from levrik.check import floorplan
from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted" / f"{schematic.CELL}.spice"


@pytest.fixture(scope="module")
def block():
    return sizing.size()


@pytest.fixture(scope="module")
def groups(block):
    return {group.cell: group for group in block.groups}


@pytest.fixture(scope="module")
def plan():
    return floorplan.read_for(ROOT / layout.FLOORPLAN, schematic.CELL)


@pytest.fixture(scope="module")
def ports(plan):
    return {place.cell: layout.subcircuit_ports(ROOT / "build" / "spice", place.cell) for place in plan.places}


# The floorplan against the groups
def test_every_pin_and_probe_is_a_net(plan, groups, ports):
    nets = {net.name: net for net in layout.block_nets(plan, groups, ports, {"bias_distribution": {"MID_A": 0}})}
    assert set(schematic.PINS) | set(schematic.PROBES) - {"dist_a0"} <= set(nets)
    assert {terminal for terminal in nets["VBN2"].terminals} == {("slice2_input", "DA"), ("slice2_input", "G"),
                                                                ("slice2_nmos", "VBN"), ("distribution", "DC")}


def test_a_slice_placed_twice_is_refused(plan, groups, ports):
    again = next(place for place in plan.places if place.name == "slice2_input")
    doubled = replace(plan, places=plan.places + (replace(again, name="slice2_input_again"),))
    with pytest.raises(layout.LayoutError, match="places bias_slice_input of slice 2 twice"):
        layout.block_nets(doubled, groups, ports)


def test_a_group_left_out_is_refused(plan, groups, ports):
    short = replace(plan, places=tuple(place for place in plan.places if place.name != "slice3_pmos"))
    with pytest.raises(layout.LayoutError, match="places no bias_slice_pmos of slice 3"):
        layout.block_nets(short, groups, ports)


@pytest.mark.parametrize("name, cell, message", [
    ("slice4_input", "bias_slice_input", "names no slice from 1 to 3"),
    ("input", "bias_slice_input", "names no slice from 1 to 3"),
    ("spare", "nfet_mirror_abba", "nfet_mirror_abba is no group of the block"),
])
def test_a_strange_placement_is_refused(groups, name, cell, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.group_of(floorplan.Place(name, cell, 0, 0), groups)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(layout.LayoutError, match="no netlist"):
        layout.subcircuit_ports(tmp_path, "bias_core_nmos")


# The probe nets after extraction
def test_probe_nets_survive_extraction():
    result = subprocess.run(["signoff", "extract", "signoff/bias.toml", schematic.CELL], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    nodes = set()
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "XxCcRr":
            nodes.update(words[1:-1])
    missing = sorted(net for net in list(schematic.PROBES) + list(schematic.PINS) if net not in nodes)
    assert not missing, f"nets that the extraction does not name: {', '.join(missing)}"
