"""Command benches of the bias block, which signoff starts on the schematic or on Magic's flat extracted netlist.
They find devices by their terminal nets and never by name, because extraction renumbers the devices."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from levrik import kit, tech
from levrik.bias import hand, resistors, schematic, sizing, spice, stuck, t90

CELL = schematic.CELL
ROOT = Path(__file__).resolve().parents[2]
TEMPCO_BENCH = ROOT / "benches" / "tempco.sp"
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")
SWEEP = (3.0, 5.5, 0.1)
SWEEP_POINTS = round((SWEEP[1] - SWEEP[0]) / SWEEP[2]) + 1
# The zero-current check sweeps VDD up from 0 and back down in these steps, and reads the sweeps at the supplies of
# the stored zero-current states
ZERO_SWEEP_TOP = 5.5
ZERO_SWEEP_STEP = 0.25
STUCK_SETTLE = 200e-6
XHIGH_PO = "sky130_fd_pr__res_xhigh_po_"
CHANNELS = tuple(range(1, hand.CHANNELS + 1))
# Terminal count and whether the last positional word is the model, by element letter
ELEMENTS = {"x": (None, True), "m": (4, True), "d": (2, True), "r": (2, False), "c": (2, False), "l": (2, False)}


class BenchError(RuntimeError):
    """A netlist, an environment or a result that a command bench can't use."""


# Netlist reading
@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    parameters: dict = field(default_factory=dict, hash=False)
    line: int = field(default=-1, compare=False)


@dataclass(frozen=True)
class Netlist:
    pins: tuple
    instances: tuple
    lines: tuple
    source: str


def logical_lines(text):
    """(first physical line number, text) of each line, with '+' continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number} continues nothing")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def base(net):
    """The net that a piece of resistance extraction belongs to, in lower case."""
    return net.split("__", 1)[0].lower()


def instance(text, index):
    """One element line of the subcircuit."""
    letter = text[0].lower()
    if letter not in ELEMENTS or text.count("{") != text.count("}"):
        raise BenchError(f"can't read {text!r}")
    words = re.findall(r"[^\s{]*\{[^{}]*\}|\S+", re.sub(r"\s*=\s*", "=", text))
    positional, parameters = [], {}
    for word in words:
        if "=" not in word:
            if parameters:
                raise BenchError(f"can't read {text!r}: {word!r} follows the parameters")
            positional.append(word)
            continue
        key, value = word.split("=", 1)
        if not key or not value:
            raise BenchError(f"can't read {text!r}: {word!r}")
        parameters[key] = value
    if not positional:
        raise BenchError(f"can't read {text!r}: no name")
    count, with_model = ELEMENTS[letter]
    name, rest = positional[0], positional[1:]
    if with_model:
        if len(rest) < 2 or (count is not None and len(rest) != count + 1):
            raise BenchError(f"can't read {text!r}: not the terminals and model of its element")
        return Instance(name, tuple(rest[:-1]), rest[-1], parameters, index)
    if len(rest) != count + 1:
        raise BenchError(f"can't read {text!r}: not two terminals and a value")
    return Instance(name, tuple(rest[:-1]), "", {"value": rest[-1], **parameters}, index)


def parse(text, source="netlist"):
    """The levrik_bias subcircuit of a netlist's text."""
    lines = logical_lines(text)
    starts = [index for index, (_, line) in enumerate(lines)
              if re.match(rf"\.subckt\s+{CELL}(\s|$)", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise BenchError(f"{source} has {'no' if not starts else len(starts)} .subckt {CELL}")
    start = starts[0]
    pins = tuple(word for word in lines[start][1].split()[2:] if "=" not in word)
    instances = []
    for index in range(start + 1, len(lines)):
        number, line = lines[index]
        if line.startswith("."):
            if re.match(r"\.ends\b", line, re.IGNORECASE):
                return Netlist(pins, tuple(instances), tuple(line for _, line in lines), source)
            raise BenchError(f"{source} line {number}: {line!r} inside {CELL}")
        try:
            instances.append(instance(line, index))
        except BenchError as error:
            raise BenchError(f"{source} line {number}: {error}") from None
    raise BenchError(f"{source}: .subckt {CELL} has no .ends")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    netlist = parse(path.read_text(), str(path))
    expected = [pin.lower() for pin in schematic.PINS]
    if [pin.lower() for pin in netlist.pins] != expected:
        raise BenchError(f"{path}: {CELL} has the pins {' '.join(netlist.pins)}, not {' '.join(schematic.PINS)}")
    return netlist


def find(instances, model, drain=None, gate=None, source=None):
    """Every transistor of the model whose terminals lie on the given nets or on their pieces. Drain and source
    match either way round, since extraction does not know which diffusion is which."""
    wanted = tuple(None if net is None else net.lower() for net in (drain, gate, source))
    found = []
    for item in instances:
        if item.model.lower() != model.lower() or len(item.nets) != 4:
            continue
        nets = tuple(base(net) for net in item.nets[:3])
        if wanted[1] is not None and nets[1] != wanted[1]:
            continue
        ends = (nets[0], nets[2])
        if any(all(net is None or net == end for net, end in zip(order, ends))
               for order in ((wanted[0], wanted[2]), (wanted[2], wanted[0]))):
            found.append(item)
    if not found:
        terminals = ", ".join(f"{label} {net}" for label, net in zip(("drain", "gate", "source"),
                                                                      (drain, gate, source)) if net)
        raise BenchError(f"no {model} with {terminals or 'any terminals'}")
    return found


def branches(netlist):
    """The core's branch through M2, whose drain is not matched because a cascode may sit under core_pg, and the
    distribution diode."""
    return {
        "core": find(netlist.instances, tech.NFET_MODEL, gate="core_ng", source="core_r1"),
        "distribution": find(netlist.instances, tech.PFET_MODEL, drain="dist_a0", gate="dist_pg", source="VDD"),
    }


# Decks
def probe(item, parameter):
    """An instance parameter of the kit device inside a subcircuit instance of the block."""
    if not item.name.lower().startswith("x"):
        raise BenchError(f"{item.name} is not a subcircuit instance of a kit device")
    return f"@m.xdut.{item.name.lower()}.m{item.model.lower()}[{parameter}]"


def total(devices, parameter):
    """The sum over the devices. ngspice gives id in the direction in which the device conducts, so units that
    extraction turned round add up with the others."""
    return " + ".join(probe(item, parameter) for item in devices)


def testbench():
    pins = " ".join("0" if pin == "VSS" else pin.lower() for pin in schematic.PINS)
    return ["Vdd vdd 0 {vdd}", f"Xdut {pins} {CELL}"] + [
        f"Vsink{index} sink{index} 0 {hand.SINK_PIN}" for index in CHANNELS]


def deck(title, run, body, netlist=None, parameters=()):
    return "\n".join([f"* {title}", f".include {run.header}", *parameters, f".include {netlist or run.netlist}",
                      *testbench(), *body, ".end"]) + "\n"


# Environment
@dataclass(frozen=True)
class Run:
    header: Path
    netlist: Path
    folder: Path
    process: str
    temp: float
    vdd: float


def settings(environment):
    missing = [name for name in VARIABLES if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    header, netlist = (Path(environment[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    process = environment["SIGNOFF_PROCESS"]
    if process not in hand.CORNERS:
        raise BenchError(f"SIGNOFF_PROCESS {process!r} is none of {', '.join(hand.CORNERS)}")
    try:
        temp, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"can't read SIGNOFF_TEMP {environment['SIGNOFF_TEMP']!r} "
                         f"or SIGNOFF_VDD {environment['SIGNOFF_VDD']!r}") from None
    return Run(header, netlist, Path(environment["SIGNOFF_DIR"]).resolve(), process, temp, vdd)


def single(found, name):
    if len(found[name]) != 1:
        raise BenchError(f"ngspice printed {name} {len(found[name])} times")
    return found[name][0]


# Commands
def supply(run):
    """Each branch's largest change from its value at 3.0 V over the supply sweep, then the supply current."""
    devices = branches(read(run.netlist))
    saved = [probe(item, "id") for group in devices.values() for item in group]
    currents = {name: total(group, "id") for name, group in devices.items()}
    currents.update({f"sink{index}": f"i(vsink{index})" for index in CHANNELS})
    body = [f".save all {item}" if index == 0 else f".save {item}" for index, item in enumerate(saved)]
    body += [".control", "op", "let idd = -i(vdd) * 1e6", 'echo "idd_ua = $&idd"',
             "dc vdd {:g} {:g} {:g}".format(*SWEEP)]
    for name, expression in currents.items():
        body += [f"let {name} = {expression}", f"let change_{name} = 100 * vecmax(abs({name} / {name}[0] - 1))",
                 f'echo "change_{name} = $&change_{name}"']
    body += ["let points = length(sink1)", 'echo "points = $&points"', ".endc"]
    output = spice.run(run.folder, "supply", deck("supply: branch currents over the supply sweep", run, body))
    names = [f"change_{name}" for name in currents]
    found = spice.values(output, names + ["idd_ua", "points"])
    if single(found, "points") != SWEEP_POINTS:
        raise BenchError(f"the supply sweep has {single(found, 'points'):g} points, not {SWEEP_POINTS}")
    return [("branch_change_pct", single(found, name)) for name in names] + [("idd_ua", single(found, "idd_ua"))]


def hand_check(run):
    """The core's branch current and M2's gm by the hand analysis against ngspice."""
    core = branches(read(run.netlist))["core"]
    body = [".control", "op", f"let current = {total(core, 'id')}", f"let gm = {total(core, 'gm')}",
            'echo "core_id = $&current"', 'echo "core_gm = $&gm"', ".endc"]
    output = spice.run(run.folder, "hand", deck("hand: core branch current and M2's gm", run, body))
    found = spice.values(output, ["core_id", "core_gm"])
    current, gm = single(found, "core_id"), single(found, "core_gm")
    if current <= 0 or gm <= 0:
        raise BenchError(f"ngspice gives the core {current:.4g} A and M2 {gm:.4g} S")
    point = sizing.size().core.solve(run.process, run.temp, run.vdd)
    return [("current_err_pct", 100 * (point.branch / current - 1)), ("gm_err_pct", 100 * (point.gm2 / gm - 1))]


def card_model(process):
    """res_xhigh_po with the card's TC read at the run's corner. The kit gives all five corners the same TC."""
    tc1, tc2, tnom = kit.xhigh_po_card_tc(process)
    return replace(resistors.model("res_xhigh_po"), tc1=tc1, tc2=tc2, tnom=tnom)


def scaled(netlist, bodies):
    """The netlist's lines with every res_xhigh_po body's length scaled by the parameter rscale, heads kept."""
    offset = resistors.XHIGH_PO_LENGTH_OFFSET
    lines = list(netlist.lines)
    for item in bodies:
        keys = [key for key in item.parameters if key.lower() == "l"]
        if len(keys) != 1:
            raise BenchError(f"{item.name} of {netlist.source} has no single l")
        length = item.parameters[keys[0]].strip("{}")
        parameters = {**item.parameters, keys[0]: f"{{({length}+{offset:g})*rscale-({offset:g})}}"}
        lines[item.line] = " ".join([item.name, *item.nets, item.model] +
                                    [f"{key}={value}" for key, value in parameters.items()])
    return f"* {CELL} with its res_xhigh_po bodies scaled by rscale, written by levrik.bias.benches\n" + \
        "\n".join(lines) + "\n"


def tempco_card(run):
    """The tempco bench with res_xhigh_po's card TC applied, which ngspice drops. A netlist with no res_xhigh_po
    body runs the tempco bench itself."""
    netlist = read(run.netlist)
    bodies = [item for item in netlist.instances if item.model.lower().startswith(XHIGH_PO)]
    if not bodies:
        if not TEMPCO_BENCH.is_file():
            raise BenchError(f"{TEMPCO_BENCH} is missing")
        body = TEMPCO_BENCH.read_text().split("\n", 1)[1]
        text = f"* tempco_card: no res_xhigh_po body\n.include {run.header}\n.include {run.netlist}\n{body}"
        deviations = spice.values(spice.run(run.folder, "tempco_card", text), ["sink_dev_pct"])["sink_dev_pct"]
        if len(deviations) != len(CHANNELS):
            raise BenchError(f"the tempco bench printed {len(deviations)} sink_dev_pct, not {len(CHANNELS)}")
        return [("bodies", 0)] + [("sink_dev_pct", value) for value in deviations]

    card = run.folder / f"{CELL}_card.spice"
    run.folder.mkdir(parents=True, exist_ok=True)
    card.write_text(scaled(netlist, bodies))
    model = card_model(run.process)
    body = [".control"]
    steps = [("reference", hand.NOMINAL_C)] + [("sink", temp) for temp in hand.TEMPERATURES]
    for name, temp in steps:
        body += [f"alterparam rscale={model.card_scale(temp):.9f}", "reset", f"option temp={temp}", "op"]
        body += [line for index in CHANNELS for line in (f"let current = i(vsink{index})",
                                                         f'echo "{name}{index} = $&current"')]
    body.append(".endc")
    output = spice.run(run.folder, "tempco_card",
                       deck("tempco_card: sink currents with res_xhigh_po's card TC", run, body, card,
                            [".param rscale=1"]))
    names = [f"{kind}{index}" for kind in ("reference", "sink") for index in CHANNELS]
    found = spice.values(output, names)
    figures = [("bodies", len(bodies))]
    for index in CHANNELS:
        reference, currents = single(found, f"reference{index}"), found[f"sink{index}"]
        if len(currents) != len(hand.TEMPERATURES):
            raise BenchError(f"ngspice printed sink{index} at {len(currents)} temperatures, "
                             f"not {len(hand.TEMPERATURES)}")
        if reference == 0:
            raise BenchError(f"channel {index} sinks no current at {hand.NOMINAL_C} C")
        figures.append(("sink_dev_pct", 100 * max(abs(current / reference - 1) for current in currents)))
    return figures


# Start-up from the zero-current state
def sink_vectors(names=("sink1", "sink2", "sink3")):
    return [f"let {name} = -i(vsink{index})" for index, name in enumerate(names, 1)]


def running_state():
    """Control lines that solve the running-state operating point and write it for the t90 script."""
    return ["op", *sink_vectors(t90.RUNNING), f"wrdata running.txt {' '.join(t90.RUNNING)}"]


def figures_or_none(name, values, running):
    if values is None:
        print(f"{name} unprinted: a running state is under {t90.RUNNING_LEAST * 1e6:g} uA: "
              + ", ".join(f"{value:.4g} A" for value in running), file=sys.stderr)
        return []
    return [(name, value) for value in values]


def startup_stuck(run):
    """t90 of every sink from the stored zero-current state at the run's supply, set by .ic without uic."""
    read(run.netlist)
    state = stuck.at(stuck.read(), run.vdd)
    body = [f".include {stuck.SETTINGS}", stuck.initial_conditions(state), ".control", "set wr_singlescale",
            "set wr_vecnames", *running_state(), "tran 0.1u 50u 0 0.5u", "let supply = v(vdd)", *sink_vectors(),
            f"wrdata stuck.txt supply {' '.join(t90.SINKS)}", ".endc"]
    spice.run(run.folder, "startup_stuck", deck("startup_stuck: sinks from the zero-current state", run, body))
    running = t90.read_running(run.folder / "running.txt")
    return figures_or_none("t90_stuck_us", t90.figures(*t90.read_trace(run.folder / "stuck.txt"), running), running)


def dcsweep(run):
    """Each sink over DC sweeps of VDD up from 0 and back down, and at the end of a transient from the stored
    zero-current state at each stored supply, as a share of its running state at that supply."""
    read(run.netlist)
    stored = stuck.read()
    supplies = stuck.SUPPLIES
    states = {supply: stuck.at(stored, supply) for supply in supplies}
    first = states[supplies[0]]
    parameters = [" ".join([".param"] + [f"stuck_{net.lower()}={first[net]:.6g}" for net in stuck.NETS])]
    body = [f".include {stuck.SETTINGS}", stuck.initial_conditions(first, parameters=True), ".control"]
    for step, supply in enumerate(supplies):
        state = states[supply]
        body += [f"alterparam vdd={supply:g}"] + [f"alterparam stuck_{net.lower()}={state[net]:.6g}"
                                                   for net in stuck.NETS]
        body += ["reset", "op"] + sink_vectors()
        body += [f'echo "running{index}_{step} = $&sink{index}"' for index in CHANNELS]
        body += [f"tran 10u {STUCK_SETTLE:g}"] + sink_vectors()
        body += [line for index in CHANNELS for line in (f"let level = sink{index}[length(time) - 1]",
                                                          f'echo "stuck{index}_{step} = $&level"')]
    points = round(ZERO_SWEEP_TOP / ZERO_SWEEP_STEP)
    for direction, sweep in (("up", f"0 {ZERO_SWEEP_TOP:g} {ZERO_SWEEP_STEP:g}"),
                             ("down", f"{ZERO_SWEEP_TOP:g} 0 -{ZERO_SWEEP_STEP:g}")):
        body += [f"dc vdd {sweep}"] + sink_vectors()
        for step, supply in enumerate(supplies):
            point = round(supply / ZERO_SWEEP_STEP) if direction == "up" else points - round(supply / ZERO_SWEEP_STEP)
            body += [f"let level = v(vdd)[{point}]", f'echo "{direction}_vdd_{step} = $&level"']
            body += [line for index in CHANNELS for line in (f"let level = sink{index}[{point}]",
                                                              f'echo "{direction}{index}_{step} = $&level"')]
    body.append(".endc")
    output = spice.run(run.folder, "dcsweep", deck("dcsweep: sinks from the zero-current state and over VDD sweeps",
                                                   run, body, parameters=parameters))
    kinds = ("running", "stuck", "up", "down")
    names = [f"{kind}{index}_{step}" for kind in kinds for index in CHANNELS for step in range(len(supplies))]
    names += [f"{direction}_vdd_{step}" for direction in ("up", "down") for step in range(len(supplies))]
    printed = spice.values(output, names)
    found = {name: single(printed, name) for name in names}
    for direction in ("up", "down"):
        for step, supply in enumerate(supplies):
            if abs(found[f"{direction}_vdd_{step}"] - supply) > 1e-6:
                raise BenchError(f"the {direction} sweep reads VDD {found[f'{direction}_vdd_{step}']:g} V "
                                 f"where it should stand at {supply:g} V")
    running = [found[f"running{index}_{step}"] for index in CHANNELS for step in range(len(supplies))]
    if min(running) < t90.RUNNING_LEAST:
        print(f"min_ratio unprinted: a running state is under {t90.RUNNING_LEAST * 1e6:g} uA, "
              f"{min(running):.4g} A", file=sys.stderr)
        return []
    ratios = {kind: {index: [found[f"{kind}{index}_{step}"] / found[f"running{index}_{step}"]
                             for step in range(len(supplies))] for index in CHANNELS} for kind in kinds[1:]}
    figures = [("min_ratio", min(min(ratios[kind][index]) for kind in ratios)) for index in CHANNELS]
    return figures + [(f"{kind}_ratio", min(min(channel) for channel in channels.values()))
                      for kind, channels in ratios.items()]


COMMANDS = {"supply": supply, "hand": hand_check, "tempco_card": tempco_card, "startup_stuck": startup_stuck,
            "dcsweep": dcsweep}


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.benches")
    parser.add_argument("command", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        figures = COMMANDS[args.command](settings(os.environ if environment is None else environment))
    except (BenchError, spice.SimulationError, hand.SizingError, kit.KitError, stuck.StateError,
            t90.TraceError, OSError) as error:
        print(f"{args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
