import math
import re

import pytest

from levrik.bias import spice
from conftest import ROOT
from signoff_runs import deck, failures, simulate

CASES = ROOT / "tests" / "cases" / "bias_ac"
PSRR_CELLS = (CASES / "psrr_channels.spice").read_text()
NOISE_CELLS = (CASES / "noise_resistors.spice").read_text()
CHANNELS = (1, 2, 3)
SINK_PIN = 1.2
# The supply and temperature of the header in signoff_runs
VDD = 3.3
KELVIN = 27 + 273.15
BOLTZMANN = 1.380649e-23
PSRR_HERTZ = 1e5
NOISE_BAND = (100, 10e6)
# Rows psrr and noise of signoff/bias.limits.toml
PSRR_MIN_DB = 40
NOISE_MAX_NA = 2


def elements(cells, name):
    """{channel: value} of the stand-in's elements called name, keyed by the SINK pin that each one reaches."""
    found = {int(channel): float(value) for channel, value in
             re.findall(rf"^{name}\d (?:VDD )?SINK(\d) (?:VSS )?(\S+)$", cells, re.MULTILINE)}
    assert sorted(found) == list(CHANNELS), f"{name}: {found}"
    return found


def swap_first_and_last(cells):
    """The stand-in with channels 1 and 3 swapped in its elements, and its pin list as it was."""
    swapped = {"1": "3", "3": "1"}
    return "\n".join(line if line.startswith(".subckt") else
                     re.sub(r"SINK([13])\b", lambda match: "SINK" + swapped[match.group(1)], line)
                     for line in cells.splitlines()) + "\n"


# Supply rejection by hand
def hand_psrr(cells, hertz=PSRR_HERTZ):
    """{channel: (sink in uA, psrr in dB)} of the stand-in, whose sink is Rdown to VSS less Rup and Cup from VDD."""
    down, up, coupling = (elements(cells, name) for name in ("Rdown", "Rup", "Cup"))
    found = {}
    for channel in CHANNELS:
        sink = SINK_PIN / down[channel] - (VDD - SINK_PIN) / up[channel]
        ripple = abs(1 / up[channel] + 2j * math.pi * hertz * coupling[channel])
        found[channel] = (1e6 * sink, 20 * math.log10(sink / (VDD * ripple)))
    return found


@pytest.fixture(scope="module")
def psrr_runs(tmp_path_factory):
    cases = {"as_drawn": PSRR_CELLS, "swapped": swap_first_and_last(PSRR_CELLS)}
    outputs = simulate(tmp_path_factory.mktemp("psrr"), {name: deck("psrr.sp", cells) for name, cells in cases.items()})
    return {name: (cases[name], outputs[name]) for name in cases}


@pytest.mark.parametrize("order, worst", [("as_drawn", 1), ("swapped", 3)])
def test_psrr_by_hand(psrr_runs, order, worst):
    cells, output = psrr_runs[order]
    hand = hand_psrr(cells)
    # The case straddles the row, and a bench that read at another frequency would miss the hand figures
    least = sorted(CHANNELS, key=lambda channel: hand[channel][1])
    assert least[0] == worst and hand[least[0]][1] < PSRR_MIN_DB < hand[least[1]][1], hand
    for hertz in (PSRR_HERTZ / 2, PSRR_HERTZ * 2):
        assert all(abs(hand_psrr(cells, hertz)[c][1] - hand[c][1]) > 1 for c in CHANNELS)

    printed = spice.values(output, ["psrr_frequency_hz", "sink_ua", "sink_psrr_100k_db"])
    assert printed["psrr_frequency_hz"] == [PSRR_HERTZ]
    assert printed["sink_ua"] == pytest.approx([hand[c][0] for c in CHANNELS], rel=1e-5)
    figures = printed["sink_psrr_100k_db"]
    assert figures == pytest.approx([hand[c][1] for c in CHANNELS], abs=0.01), f"printed {figures}, hand {hand}"
    assert figures.index(min(figures)) + 1 == worst


# Noise by hand
def hand_noise_na(cells, channel=1):
    """The thermal current noise of the channel's sink resistor over the band, in nA rms."""
    resistance = elements(cells, "Rsink")[channel]
    return 1e9 * math.sqrt(4 * BOLTZMANN * KELVIN / resistance * (NOISE_BAND[1] - NOISE_BAND[0]))


def test_noise_by_hand(run_folder):
    output = spice.run(run_folder / "noise", "noise", deck("noise.sp", NOISE_CELLS))
    printed = spice.values(output, ["sink_ua", "sink_noise_na"])
    hand = {channel: hand_noise_na(NOISE_CELLS, channel) for channel in CHANNELS}
    assert hand[2] > hand[1] > NOISE_MAX_NA > hand[3]
    assert printed["sink_ua"] == pytest.approx([1e6 * SINK_PIN / elements(NOISE_CELLS, "Rsink")[1]], rel=1e-5)
    assert printed["sink_noise_na"] == pytest.approx([hand[1]], rel=1e-3), f"hand {hand}"


# Broken blocks
def test_ac_benches_fail_without_a_live_block(run_folder):
    missing = "* no levrik_bias here\n"
    cases = {"psrr_missing": ("psrr.sp", missing, "unknown subckt"),
             "noise_missing": ("noise.sp", missing, "unknown subckt"),
             "psrr_short": ("psrr.sp", PSRR_CELLS.replace(" VBPC3\n", "\n", 1), "Too many parameters"),
             "psrr_dead_channel": ("psrr.sp", PSRR_CELLS.replace("Rdown2 SINK2 VSS 6e5", "Rdown2 SINK2 VSS 2e6"),
                                   "printed no sink_psrr_100k_db"),
             "noise_dead_channel": ("noise.sp", NOISE_CELLS.replace("Rsink1 SINK1 VSS 4.1e4", "Rsink1 SINK1 VSS 2e6"),
                                    "printed no sink_noise_na")}
    assert all(cases[name][1] != PSRR_CELLS and cases[name][1] != NOISE_CELLS for name in cases)
    figures = {"psrr.sp": ["sink_psrr_100k_db"], "noise.sp": ["sink_noise_na"]}
    reasons = failures(run_folder, {name: deck(bench, cells) for name, (bench, cells, _) in cases.items()},
                       {name: figures[bench] for name, (bench, _, _) in cases.items()})
    assert all(cases[name][2] in reason for name, reason in reasons.items()), reasons
