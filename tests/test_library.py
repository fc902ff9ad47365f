import re
import tomllib

import pytest

from levrik import library
from levrik.check import floorplan
from levrik.devices import res_high_po, res_xhigh_po
from levrik.groups.bank import bank
from levrik.groups.mirror import mirror
from levrik.groups.pair import pair
from levrik.groups.resistor_array import resistor_array
from conftest import ROOT, group_floorplans


def test_configuration_lists_every_cell():
    configuration = tomllib.loads((ROOT / "signoff" / "library.toml").read_text())
    assert configuration["library"]["cells"] == library.names()


def test_unknown_cell_is_refused(tmp_path):
    with pytest.raises(KeyError, match="no such cell: nokit_cell"):
        library.build(["nfet_min", "nokit_cell"], tmp_path)


def resistor_cells():
    return {name: (generator, parameters) for name, (generator, parameters) in library.CELLS.items()
            if generator in (res_xhigh_po, res_high_po)}


def kit_instances(text):
    """{drawn cell: (kit model, l)} from the bench's pairs of a drawn cell and a kit instance on the same index."""
    drawn = dict(re.findall(r"(?m)^Xdrawn(\d+) \S+ \S+ \S+ (\S+)\s*$", text))
    kit = {index: (model, float(length)) for index, model, length in
           re.findall(r"(?m)^Xkit(\d+) \S+ \S+ \S+ (\S+) l=(\S+)\s*$", text)}
    if set(drawn) != set(kit):
        raise ValueError(f"drawn cells {sorted(drawn)} and kit instances {sorted(kit)} do not pair up")
    return {cell: kit[index] for index, cell in drawn.items()}


def test_resistor_bench_matches_cells():
    pairs = kit_instances((ROOT / "benches" / "resistor.sp").read_text())
    assert set(pairs) == set(resistor_cells())
    for name, (generator, parameters) in resistor_cells().items():
        drawn = generator(**parameters)
        model, length = re.search(r"(?m)^XR1 P M B (\S+) l=(\S+)$", drawn.spice).groups()
        assert pairs[name] == (model, float(length)), name


def test_bench_reader_refuses_unpaired_lines():
    with pytest.raises(ValueError, match="do not pair up"):
        kit_instances("Xdrawn1 a 0 0 res_a\nXdrawn2 b 0 0 res_b\nXkit1 c 0 0 model l=10\n")


GROUP_GENERATORS = (mirror, pair, resistor_array, bank)


def test_every_group_cell_has_a_floorplan():
    groups = {name for name, (generator, _parameters) in library.CELLS.items() if generator in GROUP_GENERATORS}
    groups |= set(library.bias_groups())
    files = set(group_floorplans())
    assert groups == files
    for name in groups:
        assert floorplan.read(ROOT / "floorplan" / f"{name}.toml").cell == name


def array_pairs(text):
    """{array index: (cell, driven port index, [(model, l)] of its kit chain)} from the bench."""
    arrays = {index: nodes.split() for index, nodes in re.findall(r"(?m)^Xarray(\d+) (.+)$", text)}
    chains = {}
    for index, model, length in re.findall(r"(?m)^Xchain(\d+)_\d+ \S+ \S+ \S+ (\S+) l=(\S+)\s*$", text):
        chains.setdefault(index, []).append((model, float(length)))
    if set(arrays) != set(chains):
        raise ValueError(f"arrays {sorted(arrays)} and kit chains {sorted(chains)} do not pair up")
    return {index: (nodes[-1], nodes.index(f"array{index}"), chains[index]) for index, nodes in arrays.items()}


def test_resistor_bench_chains_match_arrays():
    pairs = array_pairs((ROOT / "benches" / "resistor.sp").read_text())
    arrays = {name: parameters for name, (generator, parameters) in library.CELLS.items() if generator is resistor_array}
    driven = set()
    for cell, port, chain in pairs.values():
        drawn = resistor_array(**arrays[cell])
        letter = drawn.ports[port][1:]
        assert drawn.ports[port] == f"P{letter}"
        units = re.findall(rf"(?m)^X{letter}\d+ \S+ \S+ B (\S+) l=(\S+)$", drawn.spice)
        assert chain == [(model, float(length)) for model, length in units], (cell, letter)
        driven.add((cell, letter))
    every = {(name, port[1:]) for name, parameters in arrays.items()
             for port in resistor_array(**parameters).ports if port.startswith("P")}
    assert driven == every


def test_array_bench_reader_refuses_unpaired_lines():
    with pytest.raises(ValueError, match="do not pair up"):
        array_pairs("Xarray1 array1 0 0 res_array_x\nXchain2_1 chain2 0 0 model l=10\n")
