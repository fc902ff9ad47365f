import math
import re

import pytest

from levrik import kit
from levrik.bias import device, hand, netlist, resistors, sizing, spice, study

TOLERANCE = 0.10
# The start-up's draw once the core runs, design review R6
STARTUP_CURRENT_MAX = 0.5e-6


@pytest.fixture(scope="module")
def block():
    return sizing.size()


@pytest.fixture(scope="module")
def measured(block, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand_check")
    return study.measure(block.core, "tt", hand.NOMINAL_VDD, (hand.NOMINAL_C, 125), folder)


# Hand analysis against ngspice
@pytest.mark.parametrize("temp", [hand.NOMINAL_C, 125])
def test_core_current_and_gm_against_ngspice(block, measured, temp):
    point = block.core.solve("tt", temp, hand.NOMINAL_VDD)
    output, branch, gm = measured[temp]
    errors = {"branch current": point.branch / branch - 1, "output current": point.output / output - 1,
              "M2 gm": point.gm2 / gm - 1}
    assert all(abs(error) <= TOLERANCE for error in errors.values()), (
        f"hand against ngspice at tt, {temp} C: " + ", ".join(f"{name} {error:+.2%}" for name, error in errors.items()))


def test_temperature_slopes_agree(block, measured):
    hot, nominal = (block.core.solve("tt", temp, hand.NOMINAL_VDD) for temp in (125, hand.NOMINAL_C))
    hand_slope = hot.branch / nominal.branch - 1
    simulated_slope = measured[125][1] / measured[hand.NOMINAL_C][1] - 1
    assert hand_slope * simulated_slope > 0 and abs(hand_slope - simulated_slope) < 0.05, (
        f"multiplier current at 125 C against 27 C: hand {hand_slope:+.2%}, ngspice {simulated_slope:+.2%}")


def test_resistor_against_ngspice(tmp_path):
    length = resistors.UNIT_LENGTH
    steps = "\n".join(f"option temp={temp}\nop\nlet r = 1 / -i(vtop)\necho \"resistance {temp} $&r\""
                      for temp in (-40, 27, 125))
    deck = (f"* one res_high_po unit\n{spice.models('tt')}\nvtop top 0 1\n"
            f"xunit top 0 0 sky130_fd_pr__res_high_po_0p69 l={length:g}\n.control\n{steps}\n.endc\n.end\n")
    output = spice.run(tmp_path, "resistor", deck)
    simulated = {int(temp): float(value) for temp, value in re.findall(r"^resistance (-?\d+) (\S+)", output, re.M)}
    assert sorted(simulated) == [-40, 27, 125]
    for temp, value in simulated.items():
        assert resistors.model("res_high_po").resistance(length, temp) == pytest.approx(value, rel=0.005), f"at {temp} C"


def test_spread_formula():
    coefficients = {"nfet": 8.0, "pfet": 12.0}
    mos = hand.Mos("nfet", 6.25, 16.0, "tt")
    vgs = mos.vgs(hand.SINK, 1.5, hand.NOMINAL_C)
    expected = mos.gm(vgs, 1.5, hand.NOMINAL_C) / hand.SINK * 8.0e-3 / math.sqrt(6.25 * 16.0)
    assert hand.spread("nfet", 6.25, 16.0, hand.SINK, coefficients=coefficients) == pytest.approx(expected)


def test_width_for_overdrive():
    width = hand.width_for_overdrive("pfet", 16.0, hand.SINK, 0.35)
    mos = hand.Mos("pfet", width, 16.0, "tt")
    overdrive = mos.diode(hand.SINK, hand.NOMINAL_C) - float(device.threshold(mos.p, hand.NOMINAL_C))
    assert overdrive == pytest.approx(0.35, abs=0.005)


# The block's sizes
@pytest.mark.parametrize("kind, w, model", [
    ("res_high_po", 0.69, "sky130_fd_pr__res_high_po_0p69"),
    ("res_xhigh_po", 5.73, "sky130_fd_pr__res_xhigh_po_5p73"),
    ("nfet", 4.0, "sky130_fd_pr__nfet_g5v0d10v5"),
])
def test_kit_model_names(kind, w, model):
    assert netlist.model(hand.Device("unit", "core", kind, w, 20.0, 1, ("a", "b", "VSS"), "")) == model


@pytest.mark.parametrize("kind, w, message", [
    ("res_high_po", 0.70, r"w = 0\.7 um has no res_high_po model"),
    ("res_high_po", 0.68, r"w = 0\.68 um has no res_high_po model"),
    ("nokit", 0.69, r"no kit model for kind 'nokit'"),
])
def test_kit_model_refused(kind, w, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.model(hand.Device("unit", "core", kind, w, 20.0, 1, ("a", "b", "VSS"), ""))


def test_block_sizes(block):
    names = [item.name for item in block.devices]
    assert len(names) == len(set(names))
    assert {item.part for item in block.devices} >= {"core", "startup", "cascode_bias", "distribution", "resistor",
                                                     "slice1", "slice2", "slice3"}
    for item in block.devices:
        netlist.model(item)
        if item.kind == "pfet":
            assert item.l >= hand.PMOS_LENGTH_MIN, item.name
    slices = [[(item.kind, item.w, item.l, item.units) for item in block.devices if item.part == f"slice{index}"]
              for index in (1, 2, 3)]
    assert slices[0] == slices[1] == slices[2]
    assert block.figures["channel_spread"] <= hand.PATH_SPREAD_MAX
    assert "m=" not in netlist.render(block.devices)


def test_chosen_core_holds_at_every_corner(block):
    corner, vdd, change = hand.worst_tempco(block.core)
    assert abs(change) < hand.TEMPCO_MAX
    corner, name, margin = hand.least_headroom(block.core)
    assert margin >= hand.HEADROOM_MARGIN - hand.HEADROOM_TOLERANCE


# Limits
def test_channel_spread_limit():
    assert hand.check_channel_spread([0.006, 0.008]) == pytest.approx(0.010)
    with pytest.raises(hand.SizingError, match="1.001%"):
        hand.check_channel_spread([0.01001])
    with pytest.raises(hand.SizingError, match="no device"):
        hand.channel_spread([])


def test_headroom_limit():
    assert hand.check_headroom({"a": 0.119}, "sf") == ("a", 0.119)
    with pytest.raises(hand.SizingError, match="a has 0.119 V"):
        hand.check_headroom({"a": 0.1189}, "sf")


@pytest.mark.parametrize("margins", [{"a": 0.3, "b": 0.2}, {"b": 0.2, "a": 0.3}])
def test_headroom_takes_the_least(margins):
    assert hand.check_headroom(margins, "fs") == ("b", 0.2)
    saturation = {name: (margin + 0.1, 0.1) for name, margin in margins.items()}
    assert hand.Point(1, 1, 1, {}, saturation).least_margin()[0] == "b"


def test_supply_limit():
    assert hand.check_supply({("ff", 125): 50e-6, ("ss", -40): 40e-6}) == (("ff", 125), 50e-6)
    assert hand.check_supply({("ss", -40): 40e-6, ("ff", 125): 50e-6}) == (("ff", 125), 50e-6)
    with pytest.raises(hand.SizingError, match="50.0 uA at ff, 125 C"):
        hand.check_supply({("ss", -40): 40e-6, ("ff", 125): 50.01e-6})


def test_length_limits():
    def one(kind, length):
        return [hand.Device("x", "core", kind, 1.0, length, 1, ("d", "g", "s", "b"), "test")]

    hand.check_lengths(one("pfet", 3.0))
    hand.check_lengths(one("nfet", 20.0))
    with pytest.raises(hand.SizingError, match="PMOS lengths stay at 3.0 um"):
        hand.check_lengths(one("pfet", 2.99))
    with pytest.raises(hand.SizingError, match="beyond the models' 20.0 um"):
        hand.check_lengths(one("nfet", 20.01))


# Picking the worst and the least
class Fixed:
    """A core whose output and margins are set by the test, for the pickers."""

    def __init__(self, outputs, margins):
        self.outputs, self.margins_at = outputs, margins

    def solve(self, corner, temp, vdd, table=None):
        output = self.outputs.get((corner, vdd, temp), 1.0)
        return hand.Point(output, output, 0.0, {}, {"m": (self.margins_at.get(corner, 1.0) + 0.1, 0.1)})


@pytest.mark.parametrize("first, second", [("tt", "ss"), ("ss", "tt")])
def test_worst_tempco_either_order(first, second):
    core = Fixed({(first, 3.0, 125): 1.05, (second, 3.0, -40): 0.93}, {})
    assert hand.worst_tempco(core, corners=(first, second), supplies=(3.0,)) == (second, 3.0, pytest.approx(-0.07))
    core = Fixed({(first, 3.0, 125): 1.09, (second, 3.0, -40): 0.93}, {})
    assert hand.worst_tempco(core, corners=(first, second), supplies=(3.0,)) == (first, 3.0, pytest.approx(0.09))


@pytest.mark.parametrize("order", [("sf", "fs"), ("fs", "sf")])
def test_least_headroom_either_order(order):
    core = Fixed({}, {"sf": 0.2, "fs": 0.15})
    assert hand.least_headroom(core, corners=order) == ("fs", "m", pytest.approx(0.15))


@pytest.mark.parametrize("values", [[0.02, -0.05, 0.01], [0.01, -0.05, 0.02]])
def test_study_pickers_either_order(values):
    assert study.worst(values, lambda value: value) == -0.05
    assert study.least(values, lambda value: value) == -0.05
    with pytest.raises(study.StudyError):
        study.worst([], abs)


# Roots and resistor counts
def test_stable_root_takes_the_running_state():
    # Positive between 1 nA and 1 uA, crossing down at 1 uA; a second crossing down at 10 uA after a rise
    def function(current):
        if current < 1e-6:
            return 1.0
        if current < 3e-6:
            return -1.0
        return 1.0 if current < 1e-5 else -1.0

    assert hand.stable_root(function) == pytest.approx(1e-5, rel=1e-6)
    assert hand.stable_root(lambda current: 1.0) is None


def test_nearest_units_out_of_reach():
    with pytest.raises(hand.SizingError, match="no count from 1 to 400 units"):
        hand.nearest_units(lambda units: 1e-6 / units, 2e-6)
    assert hand.nearest_units(lambda units: 10e-6 / units, 2e-6) == 5


# Parameter files
def test_missing_parameter_file(tmp_path):
    with pytest.raises(device.ParameterError, match="python -m levrik.bias.fit"):
        hand.Mos("nfet", 4.0, 4.0, "tt", table=device.read_parameters(tmp_path / "missing.toml"))


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "devices.toml"
    path.write_text(device.DEFAULT_PATH.read_text().replace("vt0 =", "vt0 = = "))
    with pytest.raises(device.ParameterError):
        device.read_parameters(path)


def test_unknown_length():
    with pytest.raises(device.ParameterError):
        hand.Mos("nfet", 4.0, 5.0, "tt")


# Study output
def study_output(temps=study.TEMPERATURES, output=2e-6):
    rows = [f"row {temp} {output:g} 1e-06 3e-05" for temp in temps]
    return "\n".join(rows + ["saturation core_m1 0.9 0.1"]) + "\n"


def test_study_output_read():
    rows, saturation = study.read(study_output(), 2e-6)
    assert rows[27] == (2e-6, 1e-6, 3e-5) and saturation == {"core_m1": (0.9, 0.1)}


@pytest.mark.parametrize("text, message", [
    (study_output(temps=study.TEMPERATURES[1:]), "no row at 27 C"),
    (study_output().replace("row 27 2e-06", "row 27 2e-O6"), "can't read"),
    (study_output().replace("saturation core_m1 0.9 0.1\n", ""), "no saturation lines"),
    (study_output(output=0.199e-6), "zero-current state"),
], ids=["missing temperature", "garbled", "no saturation", "zero state"])
def test_study_output_refused(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.read(text, 2e-6)


def test_study_output_just_above_zero_state_limit():
    study.read(study_output(output=0.201e-6), 2e-6)


def test_startup_leak_at_its_most(tmp_path):
    # Fast PMOS, -40 C and 5.5 V give the stack its largest current
    nets = ["top"] + [f"l{index}" for index in range(1, sizing.LEAK_UNITS)] + ["bottom"]
    stack = "\n".join(f"xleak{index} {nets[index + 1]} 0 {nets[index]} top sky130_fd_pr__pfet_g5v0d10v5 "
                      f"w={sizing.LEAK_WIDTH:g} l={sizing.LEAK_LENGTH:g}" for index in range(sizing.LEAK_UNITS))
    deck = (f"* start-up leak stack\n{spice.models('ff')}\nvtop top 0 5.5\nvbottom bottom 0 0.1\n{stack}\n"
            ".control\noption temp=-40\nop\nlet leak = i(vbottom)\necho \"leak = $&leak\"\n.endc\n.end\n")
    leak = spice.values(spice.run(tmp_path, "leak", deck), ["leak"])["leak"][0]
    assert 0 < leak <= sizing.LEAK_MOST < STARTUP_CURRENT_MAX, (
        f"the stack leaks {leak * 1e6:.3f} uA at ff, -40 C and 5.5 V")


# The study's choice
def figures(tempco_pct, headroom_v):
    return {"tempco_pct": tempco_pct, "headroom_v": headroom_v}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_choice_takes_the_larger_worst_margin(order):
    results = {"a": ("a", figures(-3.0, 0.06)), "b": ("b", figures(-6.0, 0.12))}
    results = {key: results[key] for key in order}
    # a: min(0.8, 0.5) = 0.5; b: min(0.6, 1.0) = 0.6
    assert study.choose(results) == ("b", pytest.approx(0.6))


def test_choice_takes_a_design_at_its_worst_world():
    results = {"flat": ("xhigh", figures(-10.0, 0.12)), "card": ("xhigh", figures(22.0, 0.12)),
               "other": ("other", figures(-14.0, 0.12))}
    assert study.choose(results) == ("other", pytest.approx(1 / 15))


def test_choice_refuses_designs_past_either_limit():
    assert study.choose({"a": ("a", figures(15.01, 0.2)), "b": ("b", figures(1.0, -0.001))}) is None
    assert study.choose({"a": ("a", figures(14.99, 0.2))})[0] == "a"


def test_study_reuse_needs_the_same_deck(block, tmp_path):
    candidate = study.Candidate("summed", "summed currents", block.core)
    with pytest.raises(study.StudyError, match="holds no run"):
        study.simulate(candidate, "tt", 3.0, tmp_path, reuse=True)
    place = tmp_path / "summed_tt_3"
    place.mkdir()
    (place / "core.sp").write_text(study.deck(candidate, "tt", 3.0).replace("vdd VDD 0 3.0", "vdd VDD 0 3.1"))
    with pytest.raises(study.StudyError, match="holds no run"):
        study.simulate(candidate, "tt", 3.0, tmp_path, reuse=True)


def test_resistor_models():
    xhigh = resistors.model("res_xhigh_po")
    assert (xhigh.tc1, xhigh.tc2, xhigh.tnom) == kit.xhigh_po_card_tc("tt")
    assert not xhigh.applied and xhigh.resistance(20.0, 125) == xhigh.resistance(20.0, -40)
    assert xhigh.resistance(20.0, 125, card=True) < xhigh.resistance(20.0, -40, card=True)
    high = resistors.model("res_high_po")
    assert (high.tc1, high.tc2, high.tnom) == kit.high_po_card_tc()
    assert high.applied
    with pytest.raises(ValueError, match="no resistor model for 'nokit'"):
        resistors.model("nokit")
