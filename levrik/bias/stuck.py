"""The block's zero-current state, which the stuck-state and zero-current benches start from. It is solved on a
copy of the schematic whose start-up enable is held at VSS, so that no start-up device conducts (design review C2)."""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from levrik.bias import hand, schematic, spice

ROOT = Path(__file__).resolve().parents[2]
SETTINGS = ROOT / "benches" / "startup_settings.spice"
STATES = ROOT / "tests" / "cases" / "bias_stuck" / "states.toml"
SUPPLIES = tuple(round(3.0 + 0.25 * step, 2) for step in range(11))
CORNER = "tt"
TEMP = 27
# A 1 ms ramp does not kick the core on through its capacitances, and 300 us more lets the leakage settle
RAMP = 1e-3
HOLD = 300e-6
OUTPUTS = tuple(f"{pin}{index}" for pin in ("VBN", "VBNC", "VBP", "VBPC") for index in range(1, hand.CHANNELS + 1))
NETS = OUTPUTS + tuple(schematic.PROBES)
SINKS = tuple(f"sink{index}" for index in range(1, hand.CHANNELS + 1))


class StateError(ValueError):
    """A stored state that is missing, garbled or lacks a net or a supply."""


def held(text):
    """The block's netlist with a source that holds startup_en at VSS inside the block."""
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == f".ends {schematic.CELL}"]
    if len(ends) != 1 or "startup_en" not in text:
        raise StateError(f"the netlist has no single .ends {schematic.CELL} or no startup_en")
    return "\n".join(lines[:ends[0]] + ["Vhold startup_en VSS 0"] + lines[ends[0]:]) + "\n"


def probe(net):
    return f"v({net.lower()})" if net in OUTPUTS else f"v(xdut.{net})"


def solve_deck(netlist, vdd):
    pins = " ".join("0" if pin == "VSS" else pin.lower() for pin in schematic.PINS)
    body = [f"* stuck state at {vdd:g} V", spice.models(CORNER), f".temp {TEMP}", f".param vdd={vdd:g}",
            f".include {netlist}", f".include {SETTINGS}", f"Vdd vdd 0 pwl(0 0 {RAMP:g} {vdd:g})",
            f"Xdut {pins} {schematic.CELL}"]
    body += [f"Vsink{index} sink{index} 0 {hand.SINK_PIN}" for index in range(1, hand.CHANNELS + 1)]
    body += [".control", f"tran 10u {RAMP + HOLD:g}"]
    for net in NETS:
        body += [f"let level = {probe(net)}[length(time) - 1]", f'echo "{net} = $&level"']
    for index, sink in enumerate(SINKS, 1):
        body += [f"let level = -i(vsink{index})[length(time) - 1]", f'echo "{sink} = $&level"']
    body += [".endc", ".end"]
    return "\n".join(body) + "\n"


def solve(netlist, folder, supplies=SUPPLIES, workers=2):
    """{vdd: {net or sink: value}} of the held copy of the netlist at each supply."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = (folder / "held.spice").resolve()
    copy.write_text(held(Path(netlist).read_text()))

    def one(vdd):
        output = spice.run(folder / f"vdd_{vdd:g}", "stuck", solve_deck(copy, vdd))
        found = spice.values(output, NETS + SINKS)
        return {name: values[-1] for name, values in found.items()}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(supplies, pool.map(one, supplies)))


def text(states, netlist):
    lines = [f"# Zero-current state of {schematic.CELL} at {CORNER} and {TEMP} C, written by python -m levrik.bias.stuck",
             f"# from {netlist} with startup_en held at VSS. Voltages in V, sink currents in A.",
             f'corner = "{CORNER}"', f"temp = {TEMP}", ""]
    for vdd, state in states.items():
        lines += ["[[state]]", f"vdd = {vdd:g}"] + [f"{name} = {value:.6g}" for name, value in state.items()] + [""]
    return "\n".join(lines)


def read(path=STATES):
    """{vdd: {net or sink: value}} of a stored file."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StateError(f"{path}: {error}") from None
    states = {}
    for entry in data.get("state", []):
        missing = [name for name in ("vdd",) + NETS + SINKS if name not in entry]
        if missing:
            raise StateError(f"{path}: a state has no {', '.join(missing)}")
        values = {name: entry[name] for name in NETS + SINKS}
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in [entry["vdd"], *values.values()]):
            raise StateError(f"{path}: a state holds a value that is not a finite number")
        if entry["vdd"] in states:
            raise StateError(f"{path} holds two states at {entry['vdd']:g} V")
        states[entry["vdd"]] = values
    if not states:
        raise StateError(f"{path} holds no state")
    return states


def at(states, vdd):
    found = [state for supply, state in states.items() if abs(supply - vdd) < 1e-6]
    if not found:
        raise StateError(f"no stored zero-current state at {vdd:g} V; there are "
                         + ", ".join(f"{supply:g}" for supply in sorted(states)))
    return found[0]


def initial_conditions(state, parameters=False):
    """The .ic line that sets every stored net, with the values themselves or as parameters stuck_NET."""
    values = [f"{probe(net)}={{stuck_{net.lower()}}}" if parameters else f"{probe(net)}={state[net]:.6g}"
              for net in NETS]
    return ".ic " + " ".join(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.stuck")
    parser.add_argument("netlist", nargs="?", default=f"build/spice/{schematic.CELL}.spice")
    parser.add_argument("--to", default=str(STATES))
    parser.add_argument("--folder", default="build/stuck")
    args = parser.parse_args(argv)
    try:
        states = solve(args.netlist, args.folder)
    except (StateError, spice.SimulationError) as error:
        print(f"stuck: {error}", file=sys.stderr)
        return 1
    Path(args.to).parent.mkdir(parents=True, exist_ok=True)
    Path(args.to).write_text(text(states, args.netlist))
    return 0


if __name__ == "__main__":
    sys.exit(main())
