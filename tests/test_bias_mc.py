import math
import statistics

import pytest

from levrik.bias import schematic, sizing, spice
from levrik.bias.mismatch import chi_square_quantile
from conftest import ROOT
from signoff_runs import deck, failures, simulate

CASES = ROOT / "tests" / "cases" / "bias_mc"
# Seeds of our own, apart from the 1 to 40 that signoff draws, so that the test is a second Monte Carlo of as
# many samples as the row's
SEEDS = tuple(range(2101, 2141))
STAND_IN_SEED = 2201
SINK_PIN = 1.2
# Stand-in currents 2.0, 2.4 and 3.0 uA: in fifths of a uA 10, 12 and 15, mean 37/3, squared deviations
# (49 + 1 + 64) / 9, so the figure is (114 / 9) / (2 * 1369 / 9)
STAND_IN_VAR = 57 / 1369


def mc_runs(folder, cells, seeds):
    """[(sink currents in uA, channel_var)] of the mc bench, one run a seed."""
    decks = {f"mc_{seed}": deck("mc.sp", cells, seed=seed) for seed in seeds}
    outputs = simulate(folder, decks)
    runs = []
    for name in decks:
        printed = spice.values(outputs[name], ["sink_ua", "channel_var"])
        assert len(printed["sink_ua"]) == 3 and len(printed["channel_var"]) == 1, f"{name} printed {printed}"
        runs.append((printed["sink_ua"], printed["channel_var"][0]))
    return runs


def relative_variance(currents):
    return statistics.variance(currents) / statistics.fmean(currents) ** 2


def sigma_band(hand_figure, runs, model=0.10, confidence=0.999):
    """Where the Monte Carlo's sigma/mean may fall around the hand's figure."""
    # The mean of the runs' variances estimates sigma^2 with two degrees of freedom a run, so the estimated
    # sigma/mean lies within these chi-square bounds in 999 draws of 1000. We widen them by 10 % either way
    # for the hand's device model, which reads up to 6 % off ngspice in gm at the sink current (the known
    # misses of test_bias_device). With 40 runs the band is 0.68 to 1.39 times the hand's figure, which a
    # factor of 2 either way leaves
    freedom = 2 * runs
    tail = (1 - confidence) / 2
    low = math.sqrt(chi_square_quantile(tail, freedom) / freedom) / (1 + model)
    high = math.sqrt(chi_square_quantile(1 - tail, freedom) / freedom) * (1 + model)
    return hand_figure * low, hand_figure * high


# Hand comparison on the schematic
@pytest.fixture(scope="module")
def block():
    return sizing.size()


def test_band_catches_a_factor_of_two():
    low, high = sigma_band(1.0, len(SEEDS))
    assert 0.5 < low < 0.7 and 1.3 < high < 2.0, (low, high)


def test_spread_on_schematic_matches_hand(block, run_folder):
    runs = mc_runs(run_folder, schematic.text(block), SEEDS)
    assert len({tuple(currents) for currents, _ in runs}) == len(SEEDS), "two seeds drew the same sample"
    for currents, printed in runs:
        # The currents are printed to 6 digits, which leaves a figure worked from them good to about 0.1 %,
        # or a few 1e-8 where the channels nearly agree
        assert printed == pytest.approx(relative_variance(currents), rel=2e-3, abs=5e-8), currents
    spread = math.sqrt(statistics.fmean(printed for _, printed in runs))
    expected = block.figures["channel_spread"]
    low, high = sigma_band(expected, len(SEEDS))
    assert low < spread < high, (f"mc.sp over seeds {SEEDS[0]} to {SEEDS[-1]} at tt reads sigma/mean {spread:.3%}, "
                                 f"the hand {expected:.3%}, band {low:.3%} to {high:.3%}")


# Stand-ins
RESISTORS = {"rising": (6e5, 5e5, 4e5), "falling": (4e5, 5e5, 6e5)}


@pytest.fixture(scope="module")
def stand_in_runs(tmp_path_factory):
    decks = {order: deck("mc.sp", (CASES / f"sinks_{order}.spice").read_text(), seed=STAND_IN_SEED)
             for order in RESISTORS}
    return simulate(tmp_path_factory.mktemp("stand_ins"), decks)


@pytest.mark.parametrize("order", RESISTORS)
def test_channel_var_on_stand_in(order, stand_in_runs):
    printed = spice.values(stand_in_runs[order], ["sink_ua", "channel_var"])
    expected = [1e6 * SINK_PIN / value for value in RESISTORS[order]]
    assert printed["sink_ua"] == pytest.approx(expected, rel=1e-5)
    assert printed["channel_var"] == pytest.approx([STAND_IN_VAR], rel=1e-5)


def test_mc_fails_without_a_whole_block(run_folder):
    whole = (CASES / "sinks_rising.spice").read_text()
    cases = {"missing": ("* no levrik_bias here\n", "unknown subckt"),
             "short": (whole.replace(" VBPC3\n", "\n", 1), "Too many parameters")}

    reasons = failures(run_folder, {name: deck("mc.sp", cells, seed=STAND_IN_SEED)
                                    for name, (cells, _) in cases.items()})
    assert all(cases[name][1] in reason for name, reason in reasons.items()), reasons
