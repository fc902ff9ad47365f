import copy
import os
import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from levrik.bias import groups as groups_module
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


# The block with its injector's gate left open, as the startup_gate_open fault draws it
OPEN_FOLDER = ROOT / "build" / "tests" / "injector_open"
T90 = re.compile(r"^startup \S+ temp=(\S+) vdd=(\S+): t90_fast_us=(\S+), t90_slow_us=(\S+)$", re.M)


def with_injector_open(block):
    groups = []
    for group in block.groups:
        if group.cell == "bias_startup_nmos":
            parameters = copy.deepcopy(group.parameters)
            for member in parameters["members"]:
                if member["name"] == "startup_inject":
                    member["gate"] = "startup_open"
            group = replace(group, parameters=parameters, nets={**group.nets, "startup_open": "startup_open"})
        groups.append(group)
    return replace(block, groups=groups)


@pytest.fixture(scope="module")
def injector_open(block):
    """The faulty block's layout and a sign-off configuration that names it, under build/tests."""
    if OPEN_FOLDER.exists():
        shutil.rmtree(OPEN_FOLDER)
    gds, spice = OPEN_FOLDER / "gds", OPEN_FOLDER / "spice"
    gds.mkdir(parents=True)
    spice.mkdir()
    faulty = with_injector_open(block)
    for group in faulty.groups:
        drawn = groups_module.draw(group)
        drawn.write_gds(gds / f"{group.cell}.gds")
        drawn.write_spice(spice / f"{group.cell}.spice")
    placed, _router = layout.build(faulty, ROOT / layout.FLOORPLAN, gds, spice)
    placed.write(gds / f"{schematic.CELL}.gds")
    configuration = OPEN_FOLDER / "bias.toml"
    text = (ROOT / "signoff" / "bias.toml").read_text()
    configuration.write_text(text.replace('layout = "build/gds/levrik_bias.gds"',
                                          'layout = "build/tests/injector_open/gds/levrik_bias.gds"'))
    return configuration


def startup_figures(configuration, temp):
    result = subprocess.run(["signoff", "sim", str(configuration.relative_to(ROOT)), "startup", "--corner", "tt",
                             "--at", f"temp={temp}", "--at", "vdd=3.0", "-j", "1",
                             "--out", str((OPEN_FOLDER / f"run_{temp}").relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True, timeout=900,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    found = T90.findall(result.stdout)
    assert len(found) == 1, result.stdout + result.stderr
    return float(found[0][2].split("..")[-1]), float(found[0][3].split("..")[-1])


def test_injector_open_layout_never_starts_at_27c(injector_open):
    # Design review C4's point: at 3.0 V and 27 C neither ramp starts the faulty block
    assert startup_figures(injector_open, 27) == (50, 50)


def test_injector_open_layout_never_starts_cold(injector_open):
    assert startup_figures(injector_open, -40) == (50, 50)
