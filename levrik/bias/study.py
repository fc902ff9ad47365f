"""The core study: each candidate core on kit devices over the five corners, -40 to 125 C and 3.0 and 5.5 V."""

import argparse
import concurrent.futures
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from levrik.bias import device, hand, netlist, resistors, sizing, spice

FOLDER = Path("build") / "bias" / "study"
SUPPLIES = hand.SUPPLIES
TEMPERATURES = (hand.NOMINAL_C,) + hand.TEMPERATURES
WORKERS = 2
FEEDS = tuple(np.round(np.arange(0.3, 1.21, 0.1), 2))
ROW = re.compile(r"^row (-?\d+) (\S+) (\S+) (\S+)\s*$")
SATURATION = re.compile(r"^saturation (\S+) (\S+) (\S+)\s*$")


class StudyError(RuntimeError):
    """A study run whose output we can't read, or a core that sat in its zero-current state."""


@dataclass(frozen=True)
class Candidate:
    key: str
    title: str
    core: object
    group: str = ""

    @property
    def design(self):
        """The design that the candidate is a world of: both res_xhigh_po worlds are one core."""
        return self.group or self.key


def candidates(table=None):
    """The cores of the study, each sized by the hand analysis. The summed core is the block's own."""
    xhigh = hand.size_stacked(2.0, 2.0, 1, "res_xhigh_po", table=table)
    summed = sizing.size(table=table).core
    return [
        Candidate("stacked_xhigh_flat", "stacked core, res_xhigh_po as ngspice runs it (W/L 2/2, K 1)", xhigh,
                  "stacked_xhigh"),
        Candidate("stacked_xhigh_card", "stacked core, res_xhigh_po with the card's TC (W/L 2/2, K 1)",
                  replace(xhigh, card=True), "stacked_xhigh"),
        Candidate("stacked_high", "stacked core, res_high_po (W/L 2/8, K 4)",
                  hand.size_stacked(2.0, 8.0, 4, table=table)),
        Candidate("isolated", "isolated M1a, res_high_po (W/L 2/8, K 4)",
                  hand.size_stacked(2.0, 8.0, 4, isolated=True, table=table)),
        Candidate("isolated_wide", "isolated M1a, res_high_po (W/L 5/16, K 4)",
                  hand.size_stacked(5.0, 16.0, 4, isolated=True, table=table)),
        Candidate("summed", f"summed currents, res_high_po (feed {summed.feed:g})", summed),
    ]


# Decks
def probe(name, parameter, kind):
    model = netlist.MODELS[kind]
    return f"@m.x{name}.m{model}[{parameter}]"


def circuit(title, core, corner, vdd, table=None):
    """The title, models and supplies, the core's devices and nodesets at the hand analysis' nodes at 27 C. The
    res_xhigh_po bodies of a core in the card world are scaled by the parameter rscale."""
    card = getattr(core, "card", False)
    nodes = core.solve(corner, hand.NOMINAL_C, vdd, table).nodes
    return [title, spice.models(corner), ".param rscale=1", f"vdd VDD 0 {vdd}", "vss VSS 0 0",
            netlist.render(core.devices(), "rscale" if card else None).rstrip(),
            ".nodeset " + " ".join(f"v({net})={value:.4f}" for net, value in sorted(nodes.items()))]


def deck(candidate, corner, vdd, table=None):
    """One corner and supply: an operating point at each temperature, printing the output current, the branch
    current and the supply current, and every transistor's VDS and VDSAT at -40 C."""
    core = candidate.core
    card = getattr(core, "card", False)
    devices = core.devices()
    output, branch = core.OUTPUT, core.BRANCH
    lines = circuit(f"* core study: {candidate.key} at {corner}, {vdd} V", core, corner, vdd, table)
    lines.append(".control")
    model = resistors.model(devices_resistor(devices))
    for temp in TEMPERATURES:
        if card:
            lines += [f"alterparam rscale={model.card_scale(temp):.6f}", "reset"]
        lines += [f"option temp={temp}", "op",
                  f"let output = {probe(output, 'id', 'nfet')}",
                  f"let branch = {probe(branch, 'id', 'nfet')}",
                  "let supply = -i(vdd)",
                  f'echo "row {temp} $&output $&branch $&supply"']
        if temp == hand.HEADROOM_C:
            for item in devices:
                if item.kind not in device.DEVICES or item.name in getattr(core, "SWITCHES", ()):
                    continue
                unit = netlist.unit_names(item)[0][1:]
                lines += [f"let vds = abs({probe(unit, 'vds', item.kind)})",
                          f"let vdsat = abs({probe(unit, 'vdsat', item.kind)})",
                          f'echo "saturation {item.name} $&vds $&vdsat"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def devices_resistor(devices):
    kinds = {item.kind for item in devices if item.kind in netlist.RESISTOR_KINDS}
    if len(kinds) != 1:
        raise StudyError(f"a core needs resistors of one kind, not {sorted(kinds) or 'none'}")
    return kinds.pop()


def read(output, expected_output):
    """({temp: (output, branch, supply)}, {device: (vds, vdsat)}) from a study run."""
    rows, saturation = {}, {}
    for line in output.splitlines():
        if line.startswith("row "):
            match = ROW.match(line)
            if not match:
                raise StudyError(f"can't read {line!r}")
            try:
                rows[int(match.group(1))] = tuple(abs(float(value)) for value in match.group(2, 3, 4))
            except ValueError:
                raise StudyError(f"can't read {line!r}") from None
        elif line.startswith("saturation "):
            match = SATURATION.match(line)
            if not match:
                raise StudyError(f"can't read {line!r}")
            try:
                saturation[match.group(1)] = (float(match.group(2)), float(match.group(3)))
            except ValueError:
                raise StudyError(f"can't read {line!r}") from None
    missing = [temp for temp in TEMPERATURES if temp not in rows]
    if missing:
        raise StudyError(f"no row at {', '.join(map(str, missing))} C")
    if not saturation:
        raise StudyError(f"no saturation lines at {hand.HEADROOM_C} C")
    # A core that found its zero-current state carries picoamps; a tenth of the expected current flags it
    if rows[hand.NOMINAL_C][0] < 0.1 * expected_output:
        raise StudyError(f"the core carries {rows[hand.NOMINAL_C][0]:.3g} A at 27 C, against "
                         f"{expected_output:.3g} A expected: it sat in its zero-current state")
    return rows, saturation


@dataclass
class Run:
    candidate: str
    corner: str
    vdd: float
    rows: dict
    saturation: dict

    def deviation(self):
        """Largest deviation of the output from its own 27 C value over the sweep, signed."""
        reference = self.rows[hand.NOMINAL_C][0]
        changes = [self.rows[temp][0] / reference - 1 for temp in hand.TEMPERATURES]
        return max(changes, key=abs)

    def least_margin(self):
        margins = {name: vds - vdsat for name, (vds, vdsat) in self.saturation.items()}
        name = min(margins, key=margins.get)
        return name, margins[name]


def simulate(candidate, corner, vdd, folder, table=None, reuse=False):
    """One run of the study. With reuse, the log that an earlier run left in the same folder is read instead,
    provided that the deck it ran is the one we would write now."""
    text = deck(candidate, corner, vdd, table)
    place = Path(folder) / f"{candidate.key}_{corner}_{vdd:g}"
    if reuse:
        if not (place / "core.sp").is_file() or (place / "core.sp").read_text() != text:
            raise StudyError(f"{place} holds no run of the deck we would write now")
        output = (place / "core.log").read_text()
    else:
        output = spice.run(place, "core", text)
    expected = candidate.core.solve(corner, hand.NOMINAL_C, vdd, table).output
    rows, saturation = read(output, expected)
    return Run(candidate.key, corner, vdd, rows, saturation)


# Figures
def worst(values, key):
    """The item with the largest magnitude of key."""
    if not values:
        raise StudyError("nothing to pick a worst from")
    return max(values, key=lambda item: abs(key(item)))


def least(values, key):
    if not values:
        raise StudyError("nothing to pick a least from")
    return min(values, key=key)


def summary(candidate, runs):
    """Figures of one candidate from its runs: the worst tempco, the least headroom at 3.0 V and -40 C, the core's
    supply current at tt, 27 C and 3.0 V and its most at 5.5 V, and the resistor's body length."""
    mine = [run for run in runs if run.candidate == candidate.key]
    tempco_run = worst(mine, Run.deviation)
    headroom_runs = [run for run in mine if run.vdd == hand.HEADROOM_VDD]
    headroom_run = least(headroom_runs, lambda run: run.least_margin()[1])
    nominal = [run for run in mine if run.corner == "tt" and run.vdd == hand.HEADROOM_VDD]
    highest = max(run.rows[temp][2] for run in mine if run.vdd == max(SUPPLIES) for temp in TEMPERATURES)
    return {
        "tempco_pct": 100 * tempco_run.deviation(),
        "tempco_at": f"{tempco_run.corner}, {tempco_run.vdd:g} V",
        "headroom_v": headroom_run.least_margin()[1],
        "headroom_at": f"{headroom_run.corner}, {headroom_run.least_margin()[0]}",
        "supply_ua": 1e6 * nominal[0].rows[hand.NOMINAL_C][2] if nominal else float("nan"),
        "supply_most_ua": 1e6 * highest,
        "body_um": candidate.core.body_length,
    }


def margins(figures):
    """The tempco row's margin and the headroom, each as a share of its own scale: the row's 15 % and the
    design's 0.12 V over VDSAT."""
    return (hand.TEMPCO_MAX - abs(figures["tempco_pct"]) / 100) / hand.TEMPCO_MAX, \
        figures["headroom_v"] / hand.HEADROOM_MARGIN


def choose(results):
    """(design, worst margin) of the design whose worse margin is largest, from {key: (design, figures)}. A
    design is as good as its worst world. None if no design holds both the tempco row and positive headroom."""
    designs = {}
    for design, figures in results.values():
        worst_margin = min(margins(figures))
        designs[design] = min(worst_margin, designs.get(design, worst_margin))
    holding = {design: margin for design, margin in designs.items() if margin > 0}
    if not holding:
        return None
    design = max(holding, key=holding.get)
    return design, holding[design]


def hand_summary(candidate, table=None):
    corner, vdd, change = hand.worst_tempco(candidate.core, table=table)
    headroom_corner, name, margin = hand.least_headroom(candidate.core, table=table)
    return {"tempco_pct": 100 * change, "tempco_at": f"{corner}, {vdd:g} V", "headroom_v": margin,
            "headroom_at": f"{headroom_corner}, {name}"}


def choose_feed(feeds=FEEDS, table=None):
    """(feed, worst tempco) of the summed core for each feed share, by the hand analysis, with the least first."""
    results, distribution = [], sizing.size_slice(table=table)
    for feed in feeds:
        core = hand.size_summed(feed, table=table, bias=False, distribution=distribution)
        results.append((float(feed), hand.worst_tempco(core, table=table)[2]))
    return sorted(results, key=lambda result: abs(result[1]))


def table_lines(rows):
    header = "| Candidate | Tempco % | at | Headroom V | at | Core current uA | most at 5.5 V | Body um |"
    lines = [header, "|" + "---|" * 8]
    for key, figures in rows:
        lines.append(f"| {key} | {figures['tempco_pct']:+.2f} | {figures['tempco_at']} | {figures['headroom_v']:.3f} "
                     f"| {figures['headroom_at']} | {figures['supply_ua']:.2f} | {figures['supply_most_ua']:.2f} "
                     f"| {figures['body_um']:g} |")
    return lines


def corner_lines(runs):
    """One row a corner: the deviation at each supply, the least headroom at 3.0 V and -40 C and its device, and
    the output current at 27 C."""
    lines = ["| Corner | Tempco at 3.0 V % | Tempco at 5.5 V % | Headroom V | Device | Output at 27 C uA |",
             "|" + "---|" * 6]
    for corner in hand.CORNERS:
        by_supply = {run.vdd: run for run in runs if run.corner == corner}
        if set(by_supply) != set(SUPPLIES):
            continue
        name, margin = by_supply[hand.HEADROOM_VDD].least_margin()
        lines.append(f"| {corner} | {100 * by_supply[3.0].deviation():+.2f} | {100 * by_supply[5.5].deviation():+.2f} "
                     f"| {margin:.3f} | {name} | {1e6 * by_supply[3.0].rows[hand.NOMINAL_C][0]:.3f} |")
    return lines


def measure(core, corner, vdd, temperatures, folder, table=None):
    """{temp: (output, branch, gm of M2)} of one core from ngspice, summing M2's gm over its units."""
    m2 = next(item for item in core.devices() if item.name == "core_m2")
    output, branch = core.OUTPUT, core.BRANCH
    gm = " + ".join(probe(unit[1:], "gm", "nfet") for unit in netlist.unit_names(m2))
    lines = circuit(f"* hand check: core at {corner}, {vdd} V", core, corner, vdd, table) + [".control"]
    for temp in temperatures:
        lines += [f"option temp={temp}", "op", f"let output = {probe(output, 'id', 'nfet')}",
                  f"let branch = {probe(branch, 'id', 'nfet')}", f"let gm = {gm}",
                  f'echo "point {temp} $&output $&branch $&gm"']
    lines += [".endc", ".end"]
    text = spice.run(folder, "measure", "\n".join(lines) + "\n")
    points = {}
    for line in text.splitlines():
        match = re.match(r"^point (-?\d+) (\S+) (\S+) (\S+)\s*$", line)
        if match:
            try:
                points[int(match.group(1))] = tuple(float(value) for value in match.group(2, 3, 4))
            except ValueError:
                raise StudyError(f"can't read {line!r}") from None
    missing = [temp for temp in temperatures if temp not in points]
    if missing:
        raise StudyError(f"no point at {', '.join(map(str, missing))} C")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.study")
    parser.add_argument("--only", nargs="*", help="candidate keys to run")
    parser.add_argument("--corners", nargs="*", default=list(hand.CORNERS))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--feed", action="store_true", help="also rerun the hand analysis' feed search")
    parser.add_argument("--reuse", action="store_true", help="read the logs of the last run instead of running")
    options = parser.parse_args(argv)

    if options.feed:
        print("Summed core, hand analysis: worst tempco against feed share")
        for feed, change in sorted(choose_feed()):
            print(f"  feed {feed:.2f}: {100 * change:+.2f} %")

    chosen = [item for item in candidates() if not options.only or item.key in options.only]
    jobs = [(item, corner, vdd) for item in chosen for corner in options.corners for vdd in SUPPLIES]
    runs, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(simulate, item, corner, vdd, options.folder, None, options.reuse):
                   (item.key, corner, vdd) for item, corner, vdd in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                runs.append(future.result())
            except (spice.SimulationError, StudyError, hand.SizingError) as error:
                failures.append(f"{futures[future]}: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1

    figures = {item.key: (item.design, summary(item, runs)) for item in chosen}
    print("ngspice on kit devices")
    print("\n".join(table_lines([(key, value[1]) for key, value in figures.items()])))
    choice = choose(figures)
    if choice:
        print(f"\nchosen: {choice[0]}, worst margin {choice[1]:.2f} of its scale")
    else:
        print("\nno candidate holds the tempco row and positive headroom")
    for item in chosen:
        print(f"\n{item.key}: {item.title}")
        print("\n".join(corner_lines([run for run in runs if run.candidate == item.key])))
    print("\nhand analysis")
    for item in chosen:
        figures = hand_summary(item)
        print(f"| {item.key} | {figures['tempco_pct']:+.2f} | {figures['tempco_at']} | {figures['headroom_v']:.3f} "
              f"| {figures['headroom_at']} |")
    print("\nsizes")
    for item in chosen:
        print(f"{item.key}: {item.core}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
