import re
from typing import NamedTuple

import pytest

from levrik.bias import netlist, schematic, sizing, spice
from conftest import ROOT
from signoff_runs import deck, failures, header, simulate

CASES = ROOT / "tests" / "cases" / "bias_benches"
REPLICA = (ROOT / "benches" / "replica.sp").read_text()
CHANNELS = (1, 2, 3)
SINK_PIN = 1.2
REFERENCE = 27
TEMPERATURES = range(-40, 126, 5)
# Row replica_headroom of signoff/bias.toml
HEADROOM_MIN_MV = 50


class Instance(NamedTuple):
    name: str
    channel: int
    device: str
    nets: tuple
    model: str
    parameters: dict


def replica_instances(text):
    """The replica's instance lines of a bench, one a unit."""
    instances = []
    for line in text.splitlines():
        match = re.fullmatch(r"(Xrep(\d)_([a-z]+)\d*)\s+(.*)", line.strip())
        if not match:
            continue
        words = match.group(4).split()
        parameters = dict(word.split("=", 1) for word in words[5:])
        instances.append(Instance(match.group(1).lower(), int(match.group(2)), match.group(3), tuple(words[:4]),
                                  words[4], {name: float(value) for name, value in parameters.items()}))
    return instances


# Raw replica figures
def raw_deck(cells):
    """The replica bench's circuit with our own control section, which prints each device's VDS and VDSAT and
    the currents of the bench's sources."""
    title, body = REPLICA.split("\n", 1)
    circuit = body.split(".control", 1)[0]
    lines = ["op"]
    for item in replica_instances(REPLICA):
        for quantity in ("vds", "vdsat"):
            lines += [f"let {quantity}_{item.name} = @m.{item.name}.m{item.model}[{quantity}]",
                      f"print {quantity}_{item.name}"]
    for channel in CHANNELS:
        for name, source, sign in (("sink", "vsink", -1), ("psource", "vpsource", 1), ("nsource", "vnsource", 1)):
            lines += [f"let {name}_{channel} = {sign} * i({source}{channel})", f"print {name}_{channel}"]
    control = "\n".join(lines)
    return f"{title}\n{header()}{cells}\n{circuit}.control\n{control}\n.endc\n.end\n"


def raw_values(output):
    names = [f"{quantity}_{item.name}" for item in replica_instances(REPLICA) for quantity in ("vds", "vdsat")]
    names += [f"{name}_{channel}" for name in ("sink", "psource", "nsource") for channel in CHANNELS]
    return {name: numbers[0] for name, numbers in spice.values(output, names).items()}


def margins(raw):
    """{channel: {instance: |VDS| - |VDSAT| in mV}}"""
    found = {channel: {} for channel in CHANNELS}
    for item in replica_instances(REPLICA):
        found[item.channel][item.name] = 1000 * (abs(raw[f"vds_{item.name}"]) - abs(raw[f"vdsat_{item.name}"]))
    return found


def current_errors(raw):
    """{channel: (PMOS source, NMOS source)} deviations in %, as magnitudes"""
    return {channel: (100 * abs(raw[f"psource_{channel}"] / (2 * raw[f"sink_{channel}"]) - 1),
                      100 * abs(raw[f"nsource_{channel}"] / raw[f"sink_{channel}"] - 1)) for channel in CHANNELS}


def replica_and_raw(folder, cells):
    outputs = simulate(folder, {"replica": deck("replica.sp", cells), "raw": raw_deck(cells)})
    printed = spice.values(outputs["replica"], ["sat_margin_mv", "current_err_pct"])
    return printed, raw_values(outputs["raw"])


# Fixtures
@pytest.fixture(scope="module")
def block():
    return sizing.size()


@pytest.fixture(scope="module")
def cells(block, tmp_path_factory):
    path = tmp_path_factory.mktemp("schematic") / f"{schematic.CELL}.spice"
    path.write_text(schematic.text(block))
    return path.read_text()


# Sink and tempco on resistors
SINK_CELLS = (CASES / "sink_resistors.spice").read_text()


def sink_resistors():
    """{channel: (R at 27 C, tc1)} of the stand-in's sink resistors"""
    found = {int(channel): (float(value), float(tc1)) for channel, value, tc1 in
             re.findall(r"^Rsink(\d) SINK\d VSS (\S+) tc1=(\S+)$", SINK_CELLS, re.MULTILINE)}
    assert sorted(found) == list(CHANNELS)
    return found


def deviation_pct(tc1, temp):
    # ngspice's resistor is R (1 + tc1 (T - 27)) with its default tnom of 27 C
    return 100 * abs(1 / (1 + tc1 * (temp - REFERENCE)) - 1)


@pytest.fixture(scope="module")
def resistor_runs(tmp_path_factory):
    # The tempco bench runs at 125 C, far from its own 27 C reference
    decks = {"sink": deck("sink.sp", SINK_CELLS), "tempco": deck("tempco.sp", SINK_CELLS, temp=125)}
    return simulate(tmp_path_factory.mktemp("resistors"), decks)


def test_sink_on_resistors(resistor_runs):
    resistors = sink_resistors()
    printed = spice.values(resistor_runs["sink"], ["sink_ua"])["sink_ua"]
    expected = [1e6 * SINK_PIN / resistors[channel][0] for channel in CHANNELS]
    assert printed == pytest.approx(expected, rel=1e-5)


def test_tempco_on_resistors(resistor_runs):
    resistors = sink_resistors()
    worst = {channel: max(TEMPERATURES, key=lambda temp: deviation_pct(tc1, temp))
             for channel, (_, tc1) in resistors.items()}
    assert (worst[1], worst[2]) == (-40, 125)
    expected = [deviation_pct(resistors[channel][1], worst[channel]) for channel in CHANNELS]
    printed = spice.values(resistor_runs["tempco"], ["sink_dev_pct"])["sink_dev_pct"]
    assert printed == pytest.approx(expected, abs=0.01), f"printed {printed}, hand {expected}"


# Replica
def test_replica_sizes_are_the_amplifier(block):
    def amplifier_net(net, channel):
        # The bench's current meters sit between the rails and the two sources
        rails = {"vdd": "VDD", f"prail{channel}": "VDD", "0": "VSS", f"nrail{channel}": "VSS"}
        if net in rails:
            return rails[net]
        stem = net.removesuffix(str(channel))
        return stem.upper() if stem.startswith("vb") else stem

    expected = {item.name: [(netlist.model(item), {"w": item.w, "l": item.l}, item.nets)] * item.units
                for item in block.amplifier}
    instances = replica_instances(REPLICA)
    for channel in CHANNELS:
        drawn = {}
        for item in instances:
            if item.channel == channel:
                nets = tuple(amplifier_net(net, channel) for net in item.nets)
                drawn.setdefault(f"amp_{item.device}", []).append((item.model, item.parameters, nets))
        assert drawn == expected, f"replica {channel}"


def test_replica_on_schematic(cells, run_folder):
    printed, raw = replica_and_raw(run_folder, cells)
    found = margins(raw)
    message = (f"replica.sp at tt, 27 C, 3.3 V printed sat_margin_mv {printed['sat_margin_mv']} and "
               f"current_err_pct {printed['current_err_pct']}")
    assert all(raw[f"vds_{name}"] > 0 for channel in CHANNELS for name in found[channel]), message
    assert printed["sat_margin_mv"] == pytest.approx([min(found[c].values()) for c in CHANNELS], abs=1e-3), message
    errors = current_errors(raw)
    assert printed["current_err_pct"] == pytest.approx([max(errors[c]) for c in CHANNELS], abs=1e-4), message


def test_replica_faults_by_channel(run_folder):
    # Channel 1's PMOS source and channel 3's NMOS source are out of saturation, channel 2 is as the schematic
    printed, raw = replica_and_raw(run_folder, (CASES / "replica_faults.spice").read_text())
    found = margins(raw)
    least = {channel: min(found[channel], key=found[channel].get) for channel in CHANNELS}
    assert (least[1], least[3]) == ("xrep1_psource1", "xrep3_nsource"), least
    sat = printed["sat_margin_mv"]
    assert sat[0] < 0 and sat[1] >= HEADROOM_MIN_MV and sat[2] < 0, f"sat_margin_mv {sat}"
    assert sat == pytest.approx([found[c][least[c]] for c in CHANNELS], abs=1e-3)

    errors = current_errors(raw)
    assert errors[1][0] > errors[1][1] and errors[3][1] > errors[3][0]
    assert printed["current_err_pct"] == pytest.approx([max(errors[c]) for c in CHANNELS], abs=1e-4)


# Broken blocks
def test_benches_fail_without_a_whole_block(run_folder):
    missing = "* no levrik_bias here\n"
    short = SINK_CELLS.replace(" VBPC3\n", "\n", 1)
    cases = {"sink_missing": ("sink.sp", missing, "unknown subckt"),
             "tempco_missing": ("tempco.sp", missing, "unknown subckt"),
             "replica_missing": ("replica.sp", missing, "unknown subckt"),
             "replica_short": ("replica.sp", short, "Too many parameters")}
    reasons = failures(run_folder, {name: deck(bench, cells) for name, (bench, cells, _) in cases.items()})
    assert all(cases[name][2] in reason for name, reason in reasons.items()), reasons
