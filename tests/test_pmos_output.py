import concurrent.futures
import tomllib
from dataclasses import replace

import pytest

from levrik import tech
from levrik.bias import hand, schematic, sizing, spice
from levrik.bias.netlist import unit_names
from conftest import ROOT
from signoff_runs import figures_of

WORKERS = 2
SHORT_LENGTH = 2.0
REFERENCE = 2e-6
REFERENCE_TOLERANCE = 0.15
# The first leg of the core's mirror ends on M1's gate, at 0.99 V in the operating points of the block as sized
# at ss, -40 C, 3.0 and 5.5 V
M1_GATE = 1.0
# core_pc sits 0.34 V below core_pg in the same operating point at 3.0 V
CASCODE_OFFSET = 0.35
# A factor of 2 or a swapped sense falls well outside either tolerance
GDS_TOLERANCE = 0.2
COPY_RATIO = (1 / 1.5, 1.5)
KINDS = ("leg", "bare")


def supply_row():
    rows = tomllib.loads((ROOT / "signoff" / "bias.limits.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == "supply")


ROW = supply_row()
LIMIT = ROW["max"]
TEMPERATURES = tuple(ROW["at"]["temp"])
COLD = min(TEMPERATURES)
LOW, HIGH = hand.SUPPLIES
MIDDLE = (LOW + HIGH) / 2


# Decks
def mirror_devices(devices):
    """The core's PMOS mirror: every PMOS on core_pg, and the cascodes on core_pc. The diode that sets core_pc
    has its source on VDD and stays as sized."""
    return [item for item in devices if item.kind == "pfet" and
            (item.nets[1] == "core_pg" or (item.nets[1] == "core_pc" and item.nets[2] != "VDD"))]


def short_copy(block):
    """The block's netlist with the core's mirror at SHORT_LENGTH, each W scaled to keep its W/L."""
    mirror = {item.name for item in mirror_devices(block.devices)}
    devices = [replace(item, w=round(item.w * SHORT_LENGTH / item.l, 2), l=SHORT_LENGTH)
               if item.name in mirror else item for item in block.devices]
    text = schematic.text(replace(block, devices=devices))
    title = f"* {schematic.CELL} with the core's PMOS mirror at {SHORT_LENGTH:g} um, written by test_pmos_output"
    return title + text[text.index("\n"):]


def leg_deck(corner, width, lengths, fingers=1):
    """Each length as a leg of the core's mirror (a device under its low-voltage cascode) and as a bare device,
    both mirrored from a diode that carries REFERENCE, with the drain held at M1's gate while VDD steps from 3.0
    to 5.5 V at each temperature of the supply row. Then the bare device's gds and current at the middle of the
    step, at 27 C.

    The leg is the measure that reaches the row. Under its cascode the mirror device's VDS moves by 0.1 V or less
    over the sweep, so its own output conductance hardly counts, but at ss and 2 um the cascode's drain gains
    impact-ionisation current that grows with its VDS, and no cascode holds that."""
    model = tech.PFET_MODEL
    lines = [f"* leg and bare PMOS at {corner}", spice.models(corner), f"Vdd vdd 0 {LOW:g}",
             f"Vdrain drain 0 {M1_GATE:g}"]
    for index, length in enumerate(lengths):
        # Each device is drawn as the block draws it, in fingers, since a narrow finger sits in another width bin
        size = f"w={width * length / fingers:g} l={length:g}"
        for finger in range(1, fingers + 1):
            lines += [
                f"xreference{index}_{finger} gate{index} gate{index} vdd vdd {model} {size}",
                f"xmirror{index}_{finger} source{index} gate{index} vdd vdd {model} {size}",
                f"xcascode{index}_{finger} leg{index} cascode{index} source{index} vdd {model} {size}",
                f"xbare{index}_{finger} bare{index} gate{index} vdd vdd {model} {size}",
            ]
        lines += [
            f"Ireference{index} gate{index} 0 {REFERENCE:g}",
            f"Vcascode{index} gate{index} cascode{index} {CASCODE_OFFSET:g}",
            f"Vleg{index} drain leg{index} 0",
            f"Vbare{index} drain bare{index} 0",
        ]
    lines.append(".control")
    for step, temp in enumerate(TEMPERATURES):
        lines += [f"option temp={temp}", f"dc vdd {LOW:g} {HIGH:g} {HIGH - LOW:g}"]
        for index in range(len(lengths)):
            for kind in KINDS:
                lines += [f"let change = 100 * (i(v{kind}{index})[1] / i(v{kind}{index})[0] - 1)",
                          f'echo "{kind}_{index}_{step} = $&change"',
                          f"let current = abs(i(v{kind}{index})[0])",
                          f'echo "current_{kind}_{index}_{step} = $&current"']
    lines += [f"option temp={hand.NOMINAL_C}", f"alter vdd = {MIDDLE:g}", "op"]
    for index in range(len(lengths)):
        gds = " + ".join(f"@m.xbare{index}_{finger}.m{model}[gds]" for finger in range(1, fingers + 1))
        lines += [f"let ratio = 100 * ({gds}) / abs(i(vbare{index}))",
                  f'echo "gds_{index} = $&ratio"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def legs(folder, corner, width, lengths, fingers=1):
    """{(kind, length): [change in % over the step, one a temperature]}, the currents at 3.0 V the same way, and
    {length: 100 gds / id} of the bare device at 27 C."""
    output = spice.run(folder, "legs", leg_deck(corner, width, lengths, fingers))
    names = [f"{prefix}{kind}_{index}_{step}" for prefix in ("", "current_") for kind in KINDS
             for index in range(len(lengths)) for step in range(len(TEMPERATURES))]
    names += [f"gds_{index}" for index in range(len(lengths))]
    found = spice.values(output, names)
    assert all(len(values) == 1 for values in found.values()), "a figure printed more than once"
    changes, currents = {}, {}
    for kind in KINDS:
        for index, length in enumerate(lengths):
            changes[(kind, length)] = [found[f"{kind}_{index}_{step}"][0] for step in range(len(TEMPERATURES))]
            currents[(kind, length)] = [found[f"current_{kind}_{index}_{step}"][0]
                                        for step in range(len(TEMPERATURES))]
    return {"change": changes, "current": currents,
            "gds": {length: found[f"gds_{index}"][0] for index, length in enumerate(lengths)}}


def largest_branch_change(figures):
    return max(figures["branch_change_pct"])


@pytest.fixture(scope="module")
def block():
    return sizing.size()


@pytest.fixture(scope="module")
def chosen(block):
    mirror = mirror_devices(block.devices)
    assert {item.name for item in mirror} == {f"core_{kind}{index}" for kind in ("mp", "mc")
                                              for index in range(1, 4)} | {"bias_p3", "bias_p4"}
    assert {(item.w * item.units, item.l) for item in mirror} == {(block.core.wp, block.core.lp)}
    return block.core.lp


@pytest.fixture(scope="module")
def runs(block, chosen, tmp_path_factory):
    """The supply command on the block as sized at every corner at the row's coldest temperature and on the short
    copy at ss, then the leg decks, two at a time and one folder a run."""
    folder = tmp_path_factory.mktemp("pmos_output")
    (folder / "sized.spice").write_text(schematic.text(block))
    (folder / "short.spice").write_text(short_copy(block))
    jobs = {("supply", "short", "ss"): (figures_of, "supply", folder / "supply_short_ss", folder / "short.spice")}
    jobs.update({("supply", "sized", corner): (figures_of, "supply", folder / f"supply_sized_{corner}",
                                               folder / "sized.spice") for corner in hand.CORNERS})
    width = block.core.wp / chosen
    leg = next(item for item in block.devices if item.name == "core_mp1")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(*job, corner=key[2], temp=COLD, vdd=LOW) for key, job in jobs.items()}
        futures.update({("legs", corner): pool.submit(legs, folder / f"legs_{corner}", corner, width,
                                                      (chosen, SHORT_LENGTH), leg.units * leg.fingers)
                        for corner in hand.CORNERS})
        return {key: future.result() for key, future in futures.items()}


# The plan's rule
def test_chosen_length_keeps_the_rule_and_the_short_one_breaks_it(chosen):
    assert chosen >= hand.PMOS_LENGTH_MIN > SHORT_LENGTH


def test_short_copy_changes_only_the_mirror(block):
    text = short_copy(block)
    sized = schematic.text(block).splitlines()[1:]
    changed = [line.split()[0] for line, before in zip(text.splitlines()[1:], sized) if line != before]
    assert sorted(changed) == sorted(unit for item in mirror_devices(block.devices) for unit in unit_names(item))
    assert f"xcore_mc1_1 core_ng core_pc core_a1 VDD {tech.PFET_MODEL} w=1.25 l=2" in text


# One leg of the mirror
@pytest.mark.parametrize("corner", hand.CORNERS)
def test_leg_carries_about_the_reference(corner, runs):
    for (kind, length), currents in runs[("legs", corner)]["current"].items():
        assert currents == pytest.approx([REFERENCE] * len(TEMPERATURES), rel=REFERENCE_TOLERANCE), (kind, length)


@pytest.mark.parametrize("corner", hand.CORNERS)
def test_leg_at_the_chosen_length_holds_the_row(corner, chosen, runs):
    changes = runs[("legs", corner)]["change"][("leg", chosen)]
    assert max(abs(change) for change in changes) < LIMIT, dict(zip(TEMPERATURES, changes))


def test_short_leg_breaks_the_row_at_ss_cold(runs):
    change = runs[("legs", "ss")]["change"][("leg", SHORT_LENGTH)][TEMPERATURES.index(COLD)]
    assert change > LIMIT


def test_bare_figure_against_gds(chosen, runs):
    # The step's figure in %/V against 100 gds / id at its middle, a second reading of the same device
    figures = runs[("legs", "tt")]
    per_volt = figures["change"][("bare", chosen)][TEMPERATURES.index(hand.NOMINAL_C)] / (HIGH - LOW)
    assert per_volt == pytest.approx(figures["gds"][chosen], rel=GDS_TOLERANCE)


# The block
@pytest.mark.parametrize("corner", hand.CORNERS)
def test_block_as_sized_holds_the_row_cold(corner, runs):
    assert largest_branch_change(runs[("supply", "sized", corner)]) < LIMIT


def test_short_copy_breaks_the_row_at_ss_cold(runs):
    assert largest_branch_change(runs[("supply", "short", "ss")]) > LIMIT


def test_leg_accounts_for_the_short_copy(runs):
    # In the copy the first leg's current is M1's, so the core branch follows the leg's change
    core = runs[("supply", "short", "ss")]["branch_change_pct"][0]
    leg = runs[("legs", "ss")]["change"][("leg", SHORT_LENGTH)][TEMPERATURES.index(COLD)]
    assert COPY_RATIO[0] < core / leg < COPY_RATIO[1]
