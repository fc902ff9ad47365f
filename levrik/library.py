"""The cells of the device library that sign-off judges, and the command that builds them."""

import argparse
from pathlib import Path

from .bias import groups, sizing
from .devices import nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po, res_xhigh_po, stack
from .groups.bank import bank
from .groups.mirror import mirror
from .groups.pair import pair
from .groups.resistor_array import resistor_array

CELLS = {
    "nfet_min": (nfet_g5v0d10v5, {"w": 0.42, "l": 0.5}),
    "pfet_min": (pfet_g5v0d10v5, {"w": 0.42, "l": 0.5}),
    "nfet_w2_l1_nf4": (nfet_g5v0d10v5, {"w": 2, "l": 1, "nf": 4, "dummies": 1}),
    "pfet_w2_l1_nf4": (pfet_g5v0d10v5, {"w": 2, "l": 1, "nf": 4, "dummies": 1}),
    "nfet_w2_l8_nf2": (nfet_g5v0d10v5, {"w": 2, "l": 8, "nf": 2, "dummies": 2, "gate": "bottom"}),
    "pfet_w2_l8_nf2": (pfet_g5v0d10v5, {"w": 2, "l": 8, "nf": 2, "dummies": 2, "gate": "bottom"}),
    "nfet_w5_l0p5_nf3": (nfet_g5v0d10v5, {"w": 5, "l": 0.5, "nf": 3, "dummies": 1}),
    "pfet_w5_l4_nf3": (pfet_g5v0d10v5, {"w": 5, "l": 4, "nf": 3, "dummies": 1}),
    "res_w0p35_l20": (res_xhigh_po, {"w": 0.35, "l": 20}),
    "res_w0p69_l10": (res_xhigh_po, {"w": 0.69, "l": 10}),
    "res_w1p41_l20": (res_xhigh_po, {"w": 1.41, "l": 20}),
    "res_w5p73_l5": (res_xhigh_po, {"w": 5.73, "l": 5}),
    "res_high_po_w0p69_l20": (res_high_po, {"w": 0.69, "l": 20}),
    "res_high_po_w1p41_l10": (res_high_po, {"w": 1.41, "l": 10}),
    "nfet_mirror_abba": (mirror, {"device": "nfet_g5v0d10v5", "w": 2, "l": 2, "pattern": "ABBA"}),
    "pfet_cascode_mirror_abcddcba": (mirror, {"device": "pfet_g5v0d10v5", "w": 2, "l": 4, "pattern": "ABCDDCBA", "cascode": True}),
    "pfet_cascode_mirror_abcddcba_l16_l4": (mirror, {"device": "pfet_g5v0d10v5", "w": 4, "l": 16, "pattern": "ABCDDCBA",
                                                     "cascode": True, "cascode_w": 5, "cascode_l": 4,
                                                     "cascode_fingers": 4}),
    "nfet_mirror_bab": (mirror, {"device": "nfet_g5v0d10v5", "w": 2, "l": 2, "pattern": "BAB"}),
    "nfet_mirror_bcbabdb_bdbabcb_sb": (mirror, {"device": "nfet_g5v0d10v5", "w": 1, "l": 4,
                                                "pattern": "BCBABDB/BDBABCB", "sources": {"B": "SB"}}),
    "nfet_pair_abba_baab": (pair, {"device": "nfet_g5v0d10v5", "w": 2, "l": 1, "pattern": "ABBA/BAAB"}),
    "pfet_pair_ababbaba": (pair, {"device": "pfet_g5v0d10v5", "w": 2, "l": 1, "pattern": "ABABBABA"}),
    "res_array_aaaaaaaa": (resistor_array, {"w": 0.69, "l": 10, "pattern": "AAAAAAAA"}),
    "res_array_abba": (resistor_array, {"w": 0.69, "l": 10, "pattern": "ABBA"}),
    "res_high_po_array_abba": (resistor_array, {"w": 0.69, "l": 20, "pattern": "ABBA", "kind": "res_high_po"}),
    "nfet_stack_w1_l2_n5": (stack, {"device": "nfet_g5v0d10v5", "w": 1, "l": 2, "count": 5, "strips": 2}),
    "pfet_stack_w0p42_l1_n6": (stack, {"device": "pfet_g5v0d10v5", "w": 0.42, "l": 1, "count": 6}),
    "nfet_bank_four": (bank, {"device": "nfet_g5v0d10v5", "members": [
        {"name": "sense", "w": 8, "l": 4, "nf": 2, "drain": "EN", "gate": "NG", "source": "VSS"},
        {"name": "injector", "w": 2, "l": 4, "nf": 1, "drain": "PG", "gate": "EN", "source": "VSS"},
        {"name": "core_pulldown", "w": 1, "l": 4, "nf": 1, "drain": "PC", "gate": "EN", "source": "VSS"},
        {"name": "distribution_pulldown", "w": 1, "l": 4, "nf": 1, "drain": "DC", "gate": "EN", "source": "VSS"}]}),
    "pfet_bank_four": (bank, {"device": "pfet_g5v0d10v5", "members": [
        {"name": "pd", "w": 5.59, "l": 8, "nf": 2, "drain": "P1", "gate": "VBP", "source": "VDD"},
        {"name": "pdc", "w": 11.29, "l": 4, "nf": 2, "drain": "VBP", "gate": "VBPC", "source": "P1"},
        {"name": "pb", "w": 3.06, "l": 16, "nf": 1, "drain": "VBPC", "gate": "VBPC", "source": "VDD"},
        {"name": "pn", "w": 3.06, "l": 16, "nf": 1, "drain": "VBNC", "gate": "VBPC", "source": "VDD"}]}),
}


def bias_groups():
    """{cell: group} of the bias block's groups, from the block's sizing, which takes about 40 s."""
    return {group.cell: group for group in sizing.size().groups}


def names():
    """Every cell of the library: the generators' own cases, then the bias block's groups."""
    return list(CELLS) + list(bias_groups())


def build(cells, folder):
    bias = bias_groups() if set(cells) - set(CELLS) else {}
    unknown = [name for name in cells if name not in CELLS and name not in bias]
    if unknown:
        raise KeyError(f"no such cell: {', '.join(unknown)}")
    gds, spice, routes = Path(folder, "gds"), Path(folder, "spice"), Path(folder, "routes")
    for path in (gds, spice, routes):
        path.mkdir(parents=True, exist_ok=True)
    for name in cells:
        if name in bias:
            drawn = groups.draw(bias[name])
        else:
            generator, parameters = CELLS[name]
            drawn = generator(**parameters, name=name)
        drawn.write_gds(gds / f"{name}.gds")
        drawn.write_spice(spice / f"{name}.spice")
        if drawn.routes:
            (routes / f"{name}.csv").write_text(drawn.routes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.library")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--to", default="build", help="folder for gds/ and spice/")
    args = parser.parse_args(argv)
    try:
        build(args.cells or names(), args.to)
    except KeyError as error:
        parser.error(error.args[0])


if __name__ == "__main__":
    main()
