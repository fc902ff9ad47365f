"""Loop gain of the core's local loop, M3 and its follower M4, by Middlebrook's double injection on the block's
netlist, with capacitance added at core_y and core_r2."""

import argparse
import concurrent.futures
import itertools
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from levrik import kit, tech
from levrik.bias import benches, hand, schematic, spice, t90

CELL = f"{schematic.CELL}_loop"
NETLIST = Path("build") / "spice" / f"{schematic.CELL}.spice"
FOLDER = Path("build") / "bias" / "loop"
WORKERS = 2
# The sweep starts four decades under the loop's first pole, near 20 kHz at tt, and ends where the loop gain
# has long settled to its capacitive floor
LOWEST = 1.0
HIGHEST = 1e10
PER_DECADE = 50
POINTS = round(PER_DECADE * math.log10(HIGHEST / LOWEST)) + 1
# A loop that feeds back negatively starts with its phase near 0
DC_PHASE_MOST = 45.0
GATE = "loop_gate"
ADDED = ("core_y", "core_r2")
COLUMNS = ("frequency", "driver", "driver", "gate", "gate", "probe", "probe")


class LoopError(RuntimeError):
    """A loop with no single unity-gain crossing, a netlist without the loop, or a sweep we can't read."""


@dataclass(frozen=True)
class Break:
    """The transistor whose gate wire the probe opens, found by its terminal nets."""
    name: str
    model: str
    drain: str | None
    gate: str
    source: str


BREAKS = {
    "m3": Break("M3", tech.NFET_MODEL, "core_y", "core_r2", "VSS"),
    "m4": Break("M4", tech.NFET_MODEL, None, "core_y", "core_r2"),
}


@dataclass(frozen=True)
class Point:
    corner: str
    temp: float
    vdd: float
    core_y: float = 0.0
    core_r2: float = 0.0

    @property
    def folder(self):
        return f"{self.corner}_{self.temp:g}C_{self.vdd:g}V_core_y_{self.core_y:g}fF_core_r2_{self.core_r2:g}fF"

    def __str__(self):
        return (f"{self.corner}, {self.temp:g} C, {self.vdd:g} V, core_y {self.core_y:g} fF, "
                f"core_r2 {self.core_r2:g} fF")


@dataclass(frozen=True)
class Margin:
    point: Point
    dc_gain_db: float
    unity_hz: float
    phase_margin: float


# Opened netlist
def opened(netlist, where):
    """The block's subcircuit renamed, with the gates of the break's transistor on a net of their own, and with
    that net, the net that drives it and the nets that take added capacitance as pins. Returns the text, the
    added pins and the driving net."""
    nets = {net.lower(): net for item in netlist.instances for net in item.nets}
    missing = [net for net in ADDED if net not in nets]
    if missing:
        raise LoopError(f"{netlist.source} has no net {' or '.join(missing)}")
    if GATE in nets:
        raise LoopError(f"{netlist.source} already has a net {GATE}")
    devices = benches.find(netlist.instances, where.model, drain=where.drain, gate=where.gate, source=where.source)
    # Extraction may put each unit's gate on a piece of its own. The pieces become one net, which puts their wire
    # resistances in parallel, so that a single probe carries the whole loop.
    pieces = list(dict.fromkeys(item.nets[1] for item in devices))
    driver = pieces[0]
    lines = list(netlist.lines)
    for item in netlist.instances:
        moved = [GATE if item in devices and index == 1 else driver if net in pieces else net
                 for index, net in enumerate(item.nets)]
        if moved != list(item.nets):
            lines[item.line] = element(item, moved)
    pins = [nets[net] for net in ADDED]
    pins += [net for net in (driver, GATE) if net not in pins]
    header = next(index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{schematic.CELL}(\s|$)", line, re.IGNORECASE))
    words = lines[header].split()[2:]
    lines[header] = " ".join([".subckt", CELL] + [word for word in words if "=" not in word] + pins +
                             [word for word in words if "=" in word])
    end = next(index for index in range(header + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.IGNORECASE))
    lines[end] = f".ends {CELL}"
    text = (f"* {CELL}: {netlist.source} with {where.name}'s gates opened onto {GATE}, written by "
            f"python -m levrik.bias.loop\n" + "\n".join(lines) + "\n")
    return text, pins, driver


def element(item, nets):
    """The instance's line on other nets. A resistor or capacitor keeps its value in place."""
    parameters = dict(item.parameters)
    head = [item.name, *nets, item.model or parameters.pop("value")]
    return " ".join(head + [f"{key}={value}" for key, value in parameters.items()])


def deck(point, copy, pins, driver):
    """The opened block in the benches' test bench. An operating point prints the sinks, then one AC sweep with
    the probe's voltage source injecting and one with its current source injecting each write the probe's two
    voltages and its current."""
    block_pins = " ".join("0" if pin == "VSS" else pin.lower() for pin in schematic.PINS)
    driver = driver.lower()
    lines = [f"* loop: M3 and M4 loop at {point}", spice.models(point.corner), f".temp {point.temp:g}",
             f".param vdd={point.vdd:g}", f".include {copy}", "Vdd vdd 0 {vdd}",
             f"Xdut {block_pins} {' '.join(pin.lower() for pin in pins)} {CELL}"]
    lines += [f"Vsink{index} sink{index} 0 {hand.SINK_PIN}" for index in benches.CHANNELS]
    for net, added in zip(ADDED, (point.core_y, point.core_r2)):
        if added:
            lines.append(f"Cadded_{net} {net} 0 {added:g}f")
    sweep = f"ac dec {PER_DECADE} {LOWEST:g} {HIGHEST:g}"
    written = f"v({driver}) v({GATE}) i(vprobe)"
    lines += [f"Vprobe {GATE} {driver} dc 0 ac 1", f"Iprobe 0 {driver} dc 0 ac 0", ".control", "op",
              *benches.sink_vectors(), *[f'echo "{name} = $&{name}"' for name in t90.SINKS],
              "set wr_singlescale", "set wr_vecnames", sweep, f"wrdata voltage.txt {written}",
              "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", sweep, f"wrdata current.txt {written}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Reading the sweeps
def read_sweep(path, driver):
    """(frequency, driver's voltage, gate's voltage, probe's current) of one AC sweep written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    rows = path.read_text().splitlines()
    names = {"driver": f"v({driver.lower()})", "gate": f"v({GATE})", "probe": "i(vprobe)"}
    header = [names.get(column, column) for column in COLUMNS]
    if not rows or rows[0].lower().split() != header:
        raise LoopError(f"{path} does not begin with the columns {' '.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        words = row.split()
        if len(words) != len(COLUMNS):
            raise LoopError(f"{path} line {number} has {len(words)} columns, not {len(COLUMNS)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path} line {number}: can't read {row.strip()!r}") from None
        if not all(math.isfinite(number) for number in numbers):
            raise LoopError(f"{path} line {number}: {row.strip()!r} is not finite")
        table.append(numbers)
    if len(table) != POINTS:
        raise LoopError(f"{path} has {len(table)} frequencies, not {POINTS}")
    table = np.array(table)
    frequency = table[:, 0]
    if not (np.all(np.diff(frequency) > 0) and math.isclose(frequency[0], LOWEST, rel_tol=1e-6)
            and math.isclose(frequency[-1], HIGHEST, rel_tol=1e-6)):
        raise LoopError(f"{path} does not sweep from {LOWEST:g} to {HIGHEST:g} Hz upwards")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4], table[:, 5] + 1j * table[:, 6]


def loop_gain(voltage_run, current_run):
    """(frequency, T) from the two injections. With the voltage run's probe voltages vd and vg (vg - vd = 1) and
    the current run's probe current i, which ngspice counts from the gate side to the driver, Middlebrook's
    T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -vd / vg and Ti = -(1 + i) / i comes to (i - vd) / (vg - i)."""
    frequency, driver, gate, _ = voltage_run
    frequency_again, driver_again, gate_again, current = current_run
    if not np.allclose(frequency, frequency_again, rtol=1e-9, atol=0):
        raise LoopError("the two sweeps are not at the same frequencies")
    scale = np.maximum(1.0, np.maximum(np.abs(driver), np.abs(gate)))
    if np.any(np.abs(gate - driver - 1) > 1e-6 * scale):
        raise LoopError("the voltage run's probe does not hold 1 V across the break")
    scale = np.maximum(1.0, np.abs(driver_again))
    if np.any(np.abs(gate_again - driver_again) > 1e-6 * scale):
        raise LoopError("the current run's probe still holds a voltage across the break")
    if not np.any(current) or not np.any(driver_again):
        raise LoopError("the current run injected nothing")
    return frequency, (current - driver) / (gate - current)


def margin(frequency, gain):
    """(DC gain in dB, unity-gain frequency, phase margin in degrees) of a loop gain that falls through unity
    once, interpolated in log frequency."""
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is 0 at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > DC_PHASE_MOST:
        raise LoopError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:g} Hz, so the loop "
                        "does not feed back negatively there")
    level = np.log10(magnitude)
    above = level >= 0
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if not len(crossings):
        raise LoopError(f"no unity-gain crossing from {frequency[0]:g} to {frequency[-1]:g} Hz: the loop gain "
                        f"stays between {magnitude.min():.4g} and {magnitude.max():.4g}")
    if len(crossings) > 1:
        raise LoopError(f"{len(crossings)} unity-gain crossings, near "
                        f"{', '.join(f'{frequency[index]:.4g}' for index in crossings)} Hz, so the phase margin "
                        "is not one figure")
    index = crossings[0]
    if not above[index]:
        raise LoopError(f"the loop gain rises through unity near {frequency[index]:.4g} Hz")
    share = level[index] / (level[index] - level[index + 1])
    logs = np.log10(frequency[index:index + 2])
    unity = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return 20 * level[0], float(unity), float(180 + crossing_phase)


# Runs
def measure(point, netlist, folder, where=BREAKS["m3"]):
    """The loop's margin at one point, run in a folder of its own under folder."""
    text, pins, driver = opened(benches.read(netlist), where)
    place = Path(folder) / point.folder
    place.mkdir(parents=True, exist_ok=True)
    for name in ("voltage.txt", "current.txt"):
        (place / name).unlink(missing_ok=True)
    copy = place / f"{CELL}.spice"
    copy.write_text(text)
    printed = spice.values(spice.run(place, "loop", deck(point, copy.resolve(), pins, driver)), t90.SINKS)
    sinks = {name: benches.single(printed, name) for name in t90.SINKS}
    if min(sinks.values()) < t90.RUNNING_LEAST:
        raise LoopError("the block is not in its running state: "
                        + ", ".join(f"{name} {value:.4g} A" for name, value in sinks.items()))
    frequency, gain = loop_gain(read_sweep(place / "voltage.txt", driver), read_sweep(place / "current.txt", driver))
    return Margin(point, *margin(frequency, gain))


def least(margins):
    if not margins:
        raise LoopError("no margins to pick the least from")
    return min(margins, key=lambda item: item.phase_margin)


def capacitance(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text} fF is not a capacitance")
    return value


ROW = "{:<7}{:>8}{:>7}{:>11}{:>12}{:>12}{:>11}{:>12}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.loop",
                                     description="Unity-gain frequency and phase margin of the loop of M3 and M4")
    parser.add_argument("--netlist", default=str(NETLIST), help="the block's netlist")
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=hand.CORNERS)
    parser.add_argument("--temp", nargs="+", type=float, default=[hand.NOMINAL_C], help="C")
    parser.add_argument("--vdd", nargs="+", type=float, default=[hand.NOMINAL_VDD], help="V")
    parser.add_argument("--core-y", nargs="+", type=capacitance, default=[0.0], help="fF from core_y to VSS")
    parser.add_argument("--core-r2", nargs="+", type=capacitance, default=[0.0], help="fF from core_r2 to VSS")
    parser.add_argument("--probe", choices=sorted(BREAKS), default="m3", help="the gate wire that the probe opens")
    parser.add_argument("--folder", default=str(FOLDER), help="one run folder a point is made under it")
    options = parser.parse_args(argv)

    points = list(dict.fromkeys(Point(*values) for values in itertools.product(
        options.corner, options.temp, options.vdd, options.core_y, options.core_r2)))
    where = BREAKS[options.probe]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(measure, point, options.netlist, options.folder, where) for point in points]
        results, failures = [], []
        for point, future in zip(points, futures):
            try:
                results.append(future.result())
            except (LoopError, benches.BenchError, spice.SimulationError, kit.KitError, OSError) as error:
                failures.append(f"{point}: {error}")

    print(f"loop of M3 and M4 in {options.netlist}, probe in {where.name}'s gate wire")
    print(ROW.format("corner", "temp C", "VDD V", "core_y fF", "core_r2 fF", "DC gain dB", "unity MHz",
                     "margin deg"))
    for item in results:
        point = item.point
        print(ROW.format(point.corner, f"{point.temp:g}", f"{point.vdd:g}", f"{point.core_y:g}", f"{point.core_r2:g}",
                         f"{item.dc_gain_db:.2f}", f"{item.unity_hz / 1e6:.3f}", f"{item.phase_margin:.2f}"))
    if failures:
        print("\n".join(failures), file=sys.stderr)
        print(f"{len(failures)} of {len(points)} points gave no margin", file=sys.stderr)
        return 1
    worst = least(results)
    print(f"least phase margin {worst.phase_margin:.2f} degrees at {worst.point}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
