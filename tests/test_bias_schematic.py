import re
from dataclasses import replace
from pathlib import Path

import pytest

from levrik import tech
from levrik.bias import netlist, parts, schematic, sizing

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = {tech.NFET_MODEL: "nfet", tech.PFET_MODEL: "pfet"} | {
    name: kind for kind, widths in tech.RESISTOR_MODELS.items() for name in widths.values()}


@pytest.fixture(scope="module")
def block():
    return sizing.size()


@pytest.fixture(scope="module")
def lines(block):
    return schematic.text(block).splitlines()


def instances(lines):
    return [line.split() for line in lines if line and line[0] in "xX"]


def transistors(devices):
    return [item for item in devices if item.kind in netlist.MODELS]


# The netlist
def test_pins_in_the_plan_order():
    assert schematic.PINS == ("VDD", "VSS", "SINK1", "SINK2", "SINK3", "VBN1", "VBN2", "VBN3", "VBNC1", "VBNC2",
                              "VBNC3", "VBP1", "VBP2", "VBP3", "VBPC1", "VBPC2", "VBPC3")


def test_subcircuit_holds_kit_devices_only(lines):
    body = [line for line in lines[lines.index(next(l for l in lines if l.startswith(".subckt"))) + 1:]
            if line and not line.startswith("*") and not line.startswith(".ends")]
    assert body and all(line[0] in "xX" for line in body), [line for line in body if line[0] not in "xX"]
    models = {words[-3] if words[-1].startswith("l=") and words[-2].startswith("w=") else words[-2]
              for words in instances(lines)}
    assert models <= set(KIT_MODELS), models - set(KIT_MODELS)
    assert not any(re.search(r"\bm\s*=", line) for line in lines)


def test_device_names_follow_the_sizing(block, lines):
    names = {words[0] for words in instances(lines)}
    expected = {unit for item in block.devices for unit in netlist.unit_names(item)}
    assert names == expected
    assert {"xcore_m2_1", "xslice2_mn_1", "xstartup_inject"} <= names


def test_probe_nets_reach_devices(block):
    nets = schematic.nets(block.devices)
    assert set(schematic.PROBES) <= nets


def test_three_identical_slices(block):
    def shape(index):
        def net(name):
            if name.startswith(f"slice{index}_"):
                return name.removeprefix(f"slice{index}_")
            return name.removesuffix(str(index)) if name not in schematic.RAILS else name
        return sorted((item.name.removeprefix(f"slice{index}_"), item.kind, item.w, item.l, item.units,
                       tuple(net(name) for name in item.nets))
                      for item in block.devices if item.part == f"slice{index}")
    assert shape(1) == shape(2) == shape(3)


def test_refuses_a_part_without_a_pin(block):
    devices = [item for item in block.devices if item.name != "slice3_msc"]
    with pytest.raises(schematic.SchematicError, match="SINK3"):
        schematic.check(devices)


def test_refuses_a_repeated_name(block):
    with pytest.raises(schematic.SchematicError, match="core_m1"):
        schematic.check(block.devices + [block.devices[0]])


# Design review B2 and B3
def test_cascode_gates_are_listed(block):
    # Every transistor whose source is off the rails is a cascode on a listed gate net, except diodes, the
    # start-up's leak stack with its gates on VSS, the core's M2 over R1 and its follower M4 over R2
    loop = {"core_m2", "core_m4"}
    off_rails = {item.name: item.nets[1] for item in transistors(block.devices)
                 if item.nets[2] not in schematic.RAILS and item.nets[1] not in schematic.RAILS
                 and item.nets[1] != item.nets[0]}
    assert {name: gate for name, gate in off_rails.items() if name not in loop
            and gate not in schematic.CASCODE_GATES} == {}
    assert set(schematic.CASCODE_GATES) <= set(off_rails.values())


def test_every_cascode_gate_leg_fed_from_a_copy_with_no_cascode(block):
    assert schematic.fed_through_cascodes(block.devices) == {}


def test_a_slice_leg_fed_through_a_cascode_is_found(block):
    # Design review B2's failing case: slice1_pn becomes the cascode of a new PMOS source on VBP1
    pn = next(item for item in block.devices if item.name == "slice1_pn")
    source = replace(pn, name="slice1_pns", nets=("slice1_pn_top", "VBP1", "VDD", "VDD"))
    devices = [replace(item, nets=("VBNC1", "VBPC1", "slice1_pn_top", "VDD")) if item is pn else item
               for item in block.devices] + [source]
    assert schematic.fed_through_cascodes(devices) == {"VBNC1": ["slice1_pn"]}
    with pytest.raises(schematic.SchematicError, match="VBNC1 by slice1_pn"):
        schematic.check(devices)


def test_a_slice_leg_fed_from_its_vbp_leg_is_refused(block):
    # Design review B2 as the review wrote it: VBNC's diode fed by a copy of the VBP leg's PMOS. That copy has its
    # source on VDD, but its gate VBP1 comes from a leg that VBNC1 itself cascodes, so it is off in the stuck state.
    # The case tests/cases/bias_blocks/slice1_vbp_copy.spice sticks in the start-up benches.
    pn = next(item for item in block.devices if item.name == "slice1_pn")
    pd = next(item for item in block.devices if item.name == "slice1_pd")
    devices = [replace(item, w=pd.w, l=pd.l, nets=("VBNC1", "VBP1", "VDD", "VDD")) if item is pn else item
               for item in block.devices]
    with pytest.raises(schematic.SchematicError, match="VBNC1"):
        schematic.check(devices)


def test_startup_injects_through_nmos(block):
    enabled = [item for item in transistors(block.devices) if item.nets[1] == "startup_en"]
    assert {item.name for item in enabled} == {"startup_inject", "startup_cascode", "startup_distribution"}
    assert all(item.kind == "nfet" and item.nets[2] == "VSS" for item in enabled)
    injector = next(item for item in enabled if item.name == "startup_inject")
    assert injector.nets[0] == "core_pg"


def test_startup_senses_core_current(block):
    sense = next(item for item in block.devices if item.name == "startup_sense")
    core_m1 = next(item for item in block.devices if item.name == "core_m1")
    assert sense.nets[1] == core_m1.nets[1] == "core_ng" and sense.nets[2] == "VSS"


# Records
def test_parts_table_matches_the_sizing(block):
    assert (ROOT / "doc" / "bias_parts.rst").read_text() == parts.text(block), (
        "doc/bias_parts.rst differs from the sizing: run python -m levrik.bias.parts")
