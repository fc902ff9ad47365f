import concurrent.futures
import contextlib
import io
import random
import re

import pytest

from levrik.bias import benches, hand, resistors, schematic, sizing, spice
from levrik.bias.netlist import finger_width, unit_names
from conftest import ROOT
from signoff_runs import command_environment, deck as bench_deck, figures_of, header

CASES = ROOT / "tests" / "cases" / "bias_commands"
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
SHUFFLE_SEED = 7
# Figures of the same circuit agree to 0.01 % of the current or gm that they measure, which is 0.01 points of a
# figure in percent
SAME = 1e-4
SAME_POINTS = 0.01
GM_TOLERANCE = 0.01
CARD_TOLERANCE = 0.001
HIGH_VDD = max(hand.SUPPLIES)
WORKERS = 2
# The stand-in's SINK paths: body length and the plain resistor and TC1 in series with it
STAND_IN = {1: (400, 0.0, 0.0), 2: (200, 0.0, 0.0), 3: (20, 300e3, 0.004)}


# Extraction-like netlist
def magic_name(generator, index):
    if index % 2:
        return f"a_{generator.randrange(0, 4000, 5)}_{generator.randrange(0, 4000, 5)}#"
    return f"net_{index}_{generator.randrange(100)}_{generator.randrange(100)}_{generator.randrange(100)}"


def extraction_like(text, seed=SHUFFLE_SEED):
    """The schematic as Magic's flat extraction writes it: devices renumbered in a shuffled order, half the
    transistors with drain and source swapped, unlabelled nets renamed, every device terminal on a labelled net
    moved onto its own piece joined to the net by a 1 ohm Rw, dummies, capacitors and continuation lines."""
    generator = random.Random(seed)
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    pins = lines[0].split()[2:]
    labels = {net.lower(): index for index, net in enumerate(pins + list(schematic.PROBES))}
    devices = [line.split() for line in lines[1:-1]]
    devices += [["dummy_n", "VSS", "VSS", "VSS", "VSS", NFET, "w=4", "l=4"],
                ["dummy_p", "VDD", "VDD", "VDD", "VDD", PFET, "w=10", "l=4"]]
    generator.shuffle(devices)
    inner, pieces, joins, body = {}, {}, [], []
    for number, (_, *words) in enumerate(devices):
        nets = [word for word in words if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        if model in (NFET, PFET) and generator.random() < 0.5:
            nets[0], nets[2] = nets[2], nets[0]
        renamed = []
        for net in nets:
            if net.lower() not in labels:
                renamed.append(inner.setdefault(net, magic_name(generator, len(inner))))
                continue
            piece = f"{net}__label{labels[net.lower()]}xt{pieces.setdefault(net, 0)}"
            pieces[net] += 1
            joins.append(f"Rw{len(joins)} {net} {piece} 1")
            renamed.append(piece)
        parameters = " ".join(word for word in words if "=" in word)
        separator = "\n+ " if number % 3 == 0 else " "
        body.append(f"X{number} {' '.join(renamed)} {model}{separator}{parameters}")
    capacitors = [f"C{index} {net} VSS {generator.randrange(1, 50) / 10}f"
                  for index, net in enumerate(("core_ng", "core_pg", "dist_pg", "VDD"))]
    return "\n".join([f"* {schematic.CELL}, extraction-like copy of the schematic, written by the test",
                      lines[0], *body, *joins, *capacitors, lines[-1]]) + "\n"


# Commands and second simulations
def read_figures(text):
    figures = {}
    for line in text.splitlines():
        key, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        figures.setdefault(key, []).append(float(value))
    return figures


def command(name, folder, netlist, **conditions):
    """{figure: [values]} printed by one command, which must exit with 0."""
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = benches.main([name], command_environment(folder, netlist, **conditions))
    assert status == 0, f"{name} on {netlist} exited with {status}"
    return read_figures(printed.getvalue())


def bench_lines(vss="0"):
    pins = " ".join({"VSS": vss}.get(pin, pin.lower()) for pin in schematic.PINS)
    return (f"Vdd vdd 0 {{vdd}}\nXdut {pins} {schematic.CELL}\n"
            + "".join(f"Vsink{index} sink{index} 0 {hand.SINK_PIN}\n" for index in benches.CHANNELS))


def with_ammeters(text, block):
    """A copy of the schematic with 0 V sources in series with M2's units and the distribution diode."""
    devices = {item.name: item for item in block.devices}
    ammeters = []
    for name, terminal in (("core_m2", 2), ("dist_pd", 0)):
        item = devices[name]
        net = f"{name}_ammeter"
        for unit in unit_names(item):
            nets = list(item.nets)
            before = f"\n{unit} {' '.join(nets)} "
            nets[terminal] = net
            assert text.count(before) == 1, f"{unit} is not in the schematic as {before.strip()}"
            text = text.replace(before, f"\n{unit} {' '.join(nets)} ")
        ammeters.append(f"V{name} {net} {item.nets[terminal]} 0")
    return text.replace(f".ends {schematic.CELL}", "\n".join(ammeters + [f".ends {schematic.CELL}"]))


def ammeter_deck(text, block):
    """The supply bench on the schematic with ammeters, and VSS returned through one more."""
    change = "".join(f"let {name} = i(v.xdut.v{name})\nlet change = 100 * vecmax(abs({name} / {name}[0] - 1))\n"
                     f'echo "{name} = $&change"\n' for name in ("core_m2", "dist_pd"))
    return (f"* supply bench with ammeters\n{header(vdd=HIGH_VDD)}{with_ammeters(text, block)}\n{bench_lines('vss')}"
            "Vss vss 0 0\n.control\nop\nlet returned = (i(vss) + i(vsink1) + i(vsink2) + i(vsink3)) * 1e6\n"
            f'echo "returned = $&returned"\ndc vdd 3 5.5 0.1\n{change}.endc\n.end\n')


def difference_deck(text, block):
    """The block at its operating point beside a copy of M2's units, which is then biased at M2's terminal
    voltages with its gate 1 mV above and below."""
    m2 = next(item for item in block.devices if item.name == "core_m2")
    drain, gate, source, _ = m2.nets
    units = "".join(f"xcopy{index} copy_drain copy_gate copy_source 0 {NFET} w={finger_width(m2):g} l={m2.l:g}\n"
                    for index in range(m2.units * m2.fingers))
    bias = "".join(f"let {terminal} = v(xdut.{net})\nalter vcopy_{terminal} = $&{terminal}\n"
                   for terminal, net in (("drain", drain), ("source", source)))
    steps = "".join(f"let gate = v(xdut.{gate}) + {step}\nalter vcopy_gate = $&gate\nop\n"
                    f"let current = -i(vcopy_drain)\nset {name} = $&current\n"
                    for name, step in (("high", 1e-3), ("low", -1e-3)))
    return (f"* M2's units beside the block, gate stepped by 1 mV either side of the operating point\n"
            f"{header(vdd=hand.NOMINAL_VDD)}{text}\n{bench_lines()}{units}"
            "Vcopy_drain copy_drain 0 0\nVcopy_gate copy_gate 0 0\nVcopy_source copy_source 0 0\n"
            f".control\nop\n{bias}{steps}let gm = ($high - $low) / 2e-3\necho \"gm = $&gm\"\n.endc\n.end\n")


@pytest.fixture(scope="module", autouse=True)
def sized():
    """Sizing takes most of this file's time, so it runs in a thread from the start while the tests that need
    no block run ngspice. The tests that need the block come last."""
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        yield pool.submit(sizing.size)


@pytest.fixture(scope="module")
def block(sized):
    return sized.result()


@pytest.fixture(scope="module")
def runs(block, tmp_path_factory):
    """The commands on the schematic and on the extraction-like netlist, supply at 5.5 V and hand at 3.3 V,
    and the two decks of second simulations, two at a time."""
    folder = tmp_path_factory.mktemp("bias_commands")
    text = schematic.text(block)
    (folder / "schematic.spice").write_text(text)
    (folder / "extracted.spice").write_text(extraction_like(text))
    jobs = {(name, kind): (figures_of, name, folder / f"{name}_{kind}", folder / f"{kind}.spice")
            for name in ("supply", "hand") for kind in ("schematic", "extracted")}
    jobs[("ammeters",)] = (spice.run, folder / "ammeters", "ammeters", ammeter_deck(text, block))
    jobs[("difference",)] = (spice.run, folder / "difference", "difference", difference_deck(text, block))
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(*job, **({"vdd": HIGH_VDD} if key[0] == "supply" else {}))
                   for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}
    return {"folder": folder, **results}


# Netlist reading
def test_lookup_units_fingers_and_pieces():
    netlist = benches.read(CASES / "lookup.spice")
    core = benches.find(netlist.instances, NFET, gate="core_ng", source="core_r1")
    assert sorted(item.name for item in core) == ["X0", "X11", "X3", "X5", "X7"]
    assert sum(float(item.parameters["w"]) for item in core) == 16
    assert benches.total(core, "id").count("@m.xdut.x") == 5
    distribution = benches.find(netlist.instances, PFET, drain="dist_a0", gate="dist_pg", source="VDD")
    assert sorted(item.name for item in distribution) == ["X1", "X4"]
    assert [item.name for item in benches.find(netlist.instances, NFET, gate="VSS")] == ["X6"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text, r"no sky130_fd_pr__nfet_g5v0d10v5 with gate core_pg"),
    (lambda text: text.replace("+ l=4\n", "+ l\n"), r"line 9: can't read .*'l' follows the parameters"),
    (lambda text: text.replace("X6 core_r1__label12xt5", "Q6 core_r1__label12xt5"), r"line 13: can't read"),
    (lambda text: text.replace(".SUBCKT levrik_bias", ".SUBCKT levrik_core"), r"has no \.subckt levrik_bias"),
    (lambda text: text.replace(".ENDS levrik_bias", ""), r"has no \.ends"),
], ids=["no match", "garbled parameter", "unknown element", "no subcircuit", "no ends"])
def test_lookup_refused(change, message):
    with pytest.raises(benches.BenchError, match=message):
        netlist = benches.parse(change((CASES / "lookup.spice").read_text()))
        benches.find(netlist.instances, NFET, gate="core_pg")


# tempco_card
def stand_in_deviations():
    """Each channel's largest deviation and the temperature where it lies, by hand."""
    model = resistors.model("res_xhigh_po")
    result = {}
    for index, (length, series, tc1) in STAND_IN.items():
        def resistance(temp):
            return model.resistance(length, temp, card=True) + series * (1 + tc1 * (temp - hand.NOMINAL_C))
        changes = {temp: abs(resistance(hand.NOMINAL_C) / resistance(temp) - 1) for temp in hand.TEMPERATURES}
        worst = max(changes, key=changes.get)
        result[index] = (100 * changes[worst], worst)
    return result


def test_tempco_card_against_hand(tmp_path):
    figures = command("tempco_card", tmp_path, CASES / "xhigh_po_sinks.spice")
    expected = stand_in_deviations()
    assert figures["bodies"] == [3]
    assert expected[1][1] == 125 and expected[3][1] == -40
    assert figures["sink_dev_pct"] == pytest.approx([expected[index][0] for index in benches.CHANNELS],
                                                    rel=CARD_TOLERANCE)


def test_tempco_card_without_bodies_is_the_tempco_bench(tmp_path):
    netlist = CASES / "high_po_sinks.spice"
    figures = command("tempco_card", tmp_path / "command", netlist)
    output = spice.run(tmp_path / "bench", "tempco", bench_deck("tempco.sp", netlist.read_text()))
    assert figures["bodies"] == [0]
    assert figures["sink_dev_pct"] == spice.values(output, ["sink_dev_pct"])["sink_dev_pct"]


def test_scaled_netlist_keeps_everything_else():
    netlist = benches.read(CASES / "xhigh_po_sinks.spice")
    bodies = [item for item in netlist.instances if item.model.startswith(benches.XHIGH_PO)]
    text = benches.scaled(netlist, bodies)
    assert "X1 SINK2 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l={(200+-0.0592)*rscale-(-0.0592)}" in text
    assert "Rseries SINK3 sink3_series 300k tc1=0.004" in text
    assert len(benches.parse(text).instances) == len(netlist.instances)


# Failures
def failed(capsys, name, environment):
    status = benches.main([name], environment)
    return status, capsys.readouterr().err


def test_missing_variable_fails(tmp_path, capsys):
    environment = command_environment(tmp_path, CASES / "high_po_sinks.spice")
    del environment["SIGNOFF_NETLIST"]
    status, error = failed(capsys, "supply", environment)
    assert status == 1 and "SIGNOFF_NETLIST not set" in error


def test_netlist_without_the_block_fails(tmp_path, capsys):
    status, error = failed(capsys, "tempco_card", command_environment(tmp_path, CASES / "no_block.spice"))
    assert status == 1 and "no .subckt levrik_bias" in error


def test_ngspice_error_fails(tmp_path, capsys):
    status, error = failed(capsys, "tempco_card", command_environment(tmp_path, CASES / "unknown_model.spice"))
    assert status == 1 and "unknown subckt" in error


def test_garbled_value_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda folder, name, deck: "core_id = 1.9e-06\ncore_gm = 2.1e-0x5\n")
    status, error = failed(capsys, "hand", command_environment(tmp_path, CASES / "lookup.spice"))
    assert status == 1 and "core_gm = '2.1e-0x5' is not a number" in error


# The block, schematic against an extraction-like netlist
def test_extraction_like_netlist_is_renamed(block, runs):
    netlist = benches.read(runs["folder"] / "extracted.spice")
    assert all(re.fullmatch(r"(X|Rw|C)\d+", item.name) for item in netlist.instances)
    core = benches.branches(netlist)["core"]
    m2 = next(item for item in block.devices if item.name == "core_m2")
    assert len(core) == m2.units * m2.fingers
    # Units written both ways round
    assert {benches.base(item.nets[0]) == "core_r1" for item in core} == {True, False}


@pytest.mark.parametrize("name", ["supply", "hand"])
def test_extracted_like_gives_the_schematic_figures(name, runs):
    schematic_figures, extracted = runs[(name, "schematic")], runs[(name, "extracted")]
    assert schematic_figures.keys() == extracted.keys()
    for key, values in schematic_figures.items():
        tolerance = {"rel": SAME} if key == "idd_ua" else {"abs": SAME_POINTS}
        assert extracted[key] == pytest.approx(values, **tolerance), key


# Second simulations
def test_supply_against_ammeters(runs):
    measured = {key: values[0] for key, values in
                spice.values(runs[("ammeters",)], ["core_m2", "dist_pd", "returned"]).items()}
    figures = runs[("supply", "schematic")]
    assert figures["branch_change_pct"][:2] == pytest.approx([measured["core_m2"], measured["dist_pd"]],
                                                             abs=SAME_POINTS)
    assert figures["idd_ua"][0] == pytest.approx(measured["returned"], rel=SAME)


def test_gm_by_finite_difference(block, runs):
    gm = spice.values(runs[("difference",)], ["gm"])["gm"][0]
    point = block.core.solve("tt", hand.NOMINAL_C, hand.NOMINAL_VDD)
    bench_gm = point.gm2 / (1 + runs[("hand", "schematic")]["gm_err_pct"][0] / 100)
    assert bench_gm == pytest.approx(gm, rel=GM_TOLERANCE)
