import re
import tomllib

import pytest

from levrik import library
from levrik.devices import res_xhigh_po
from conftest import ROOT


def test_configuration_lists_every_cell():
    configuration = tomllib.loads((ROOT / "signoff" / "library.toml").read_text())
    assert configuration["library"]["cells"] == list(library.CELLS)


def resistor_cells():
    return {name: parameters for name, (generator, parameters) in library.CELLS.items() if generator is res_xhigh_po}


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
    for name, parameters in resistor_cells().items():
        drawn = res_xhigh_po(**parameters)
        model, length = re.search(r"(?m)^XR1 P M B (\S+) l=(\S+)$", drawn.spice).groups()
        assert pairs[name] == (model, float(length)), name


def test_bench_reader_refuses_unpaired_lines():
    with pytest.raises(ValueError, match="do not pair up"):
        kit_instances("Xdrawn1 a 0 0 res_a\nXdrawn2 b 0 0 res_b\nXkit1 c 0 0 model l=10\n")
