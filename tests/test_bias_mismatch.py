import math
import re
import tomllib

import pytest

from conftest import ROOT
from levrik.bias import mismatch, spice
from levrik.bias.mismatch import MismatchError

OUTPUT = (ROOT / "tests" / "cases" / "bias_mismatch" / "three_pairs.txt").read_text()
THREE = mismatch.Case("nfet", 4, 4, 4201, pairs=3)
RECORD = mismatch.DEFAULT.read_text()


# Statistics
def test_coefficient_of_known_spread():
    deltas = [2e-3, -2e-3] * 100
    spread = 2e-3 * math.sqrt(200 / 199)
    result = mismatch.coefficient(deltas, 16)
    assert result["sigma_mv"] == pytest.approx(spread / math.sqrt(2) * 1e3)
    assert result["a_mv_um"] == pytest.approx(spread / math.sqrt(2) * 4e3)
    # Exact chi-square quantiles of 199 degrees of freedom at 97.5 % and 2.5 %: 239.9597 and 161.8262
    assert result["a_low_mv_um"] == pytest.approx(result["a_mv_um"] * math.sqrt(199 / 239.9597), rel=1e-4)
    assert result["a_high_mv_um"] == pytest.approx(result["a_mv_um"] * math.sqrt(199 / 161.8262), rel=1e-4)


def test_sizing_takes_larger_either_order():
    assert mismatch.sizing_coefficient([8.2, 8.6]) == 8.6
    assert mismatch.sizing_coefficient([8.6, 8.2]) == 8.6


def test_kit_coefficients():
    assert mismatch.kit_coefficient("nfet") == pytest.approx(8.2)
    assert mismatch.kit_coefficient("pfet") == pytest.approx(12.0)


# Refusals
@pytest.mark.parametrize("deltas, message", [
    ([0.0] * 200, r"all 200 pair differences are zero"),
    ([3e-6] * 200, r"all 200 pair differences are 3\.000 uV"),
    ([1e-3], r"1 pair differences, too few"),
], ids=["zero", "equal", "one pair"])
def test_equal_differences_refused(deltas, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.coefficient(deltas, 16)


def test_one_unequal_difference_accepted():
    mismatch.check_draws([0.0] * 199 + [1e-9])


@pytest.mark.parametrize("deltas, message", [
    ([0.0, 0.0, 2e-6], r"pair 3 differs by \+2\.000 uV"),
    ([2e-6, 0.0, 0.0], r"pair 1 differs by \+2\.000 uV"),
    ([-1.1e-6, 1e-6, 0.0], r"pair 1 differs by -1\.100 uV"),
    ([1e-6, -1.1e-6, 0.0], r"pair 2 differs by -1\.100 uV"),
    ([], r"no pair differences"),
], ids=["last", "first", "just past, first", "just past, second", "none"])
def test_mismatch_off_refused(deltas, message):
    with pytest.raises(MismatchError, match=message):
        mismatch.check_off(deltas)


def test_mismatch_off_at_limit_accepted():
    mismatch.check_off([1e-6, -1e-6, 0.0])


def test_differences_read():
    assert mismatch.differences(OUTPUT, THREE) == pytest.approx([-3.18761862e-3, -3.96075578e-3, 0.92931594e-3])


@pytest.mark.parametrize("old, new, error, message", [
    ("b2 = 9.1945026111e-01", "b2 = 9.19450-", spice.SimulationError, r"b2 = '9\.19450-' is not a number"),
    ("b3 = 9.1560323997e-01\n", "", spice.SimulationError, r"printed no b3"),
    ("ngspice-45 done", "a1 = 9.1e-01", MismatchError, r"printed a1 2 times"),
], ids=["garbled", "short", "repeated"])
def test_bad_output_refused(old, new, error, message):
    assert old in OUTPUT
    with pytest.raises(error, match=message):
        mismatch.differences(OUTPUT.replace(old, new), THREE)


def test_pmos_body_on_source():
    deck = mismatch.deck(mismatch.Case("pfet", 4, 4, 1, pairs=1))
    assert "xa1 a1 a1 supply supply sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4" in deck
    assert "ia1 a1 0 1e-06" in deck


# Reader
def edited(pattern, new, text=RECORD):
    """The record with the first match of pattern replaced."""
    changed, count = re.subn(pattern, new, text, count=1, flags=re.MULTILINE)
    assert count == 1
    return changed


def test_record_read_back(tmp_path):
    written = tomllib.loads(RECORD)
    assert mismatch.read_coefficients() == {device: written[device]["a_mv_um"] for device in ("nfet", "pfet")}

    results = {}
    for case, spread in zip(mismatch.cases(), (2e-3, 3e-3, 1e-3, 4e-3)):
        results[case] = (mismatch.coefficient([spread, -spread] * 100, case.area), 1.0)
    path = tmp_path / "mismatch.toml"
    path.write_text(mismatch.record(results))
    coefficients = mismatch.read_coefficients(path)
    assert coefficients == {"nfet": pytest.approx(results[mismatch.cases()[1]][0]["a_mv_um"], abs=1e-3),
                            "pfet": pytest.approx(results[mismatch.cases()[3]][0]["a_mv_um"], abs=1e-3)}


@pytest.mark.parametrize("text, message", [
    (edited(r"^samples = 200$", "samples = 199"), r"nfet case 1 .* has 199 samples, fewer than 200"),
    (RECORD.split("\n", 1)[1], r"does not begin with the generator's line"),
    (edited(r"^a_mv_um = ", "a_mv_um = = "), r"not valid TOML"),
    (RECORD.split("[pfet]")[0], r"no \[pfet\] table"),
    (edited(r"^a_mv_um = .*\n", ""), r"no a_mv_um in \[nfet\]"),
    (edited(r"^samples = 200\n", ""), r"no samples in nfet case 1"),
    (edited(r"^a_mv_um = (.*)$", r'a_mv_um = "\1"'), r"is not a number"),
    (edited(r"^a_mv_um = .*$", "a_mv_um = nan"), r"a_mv_um = nan .* not a positive number"),
    (edited(r"^a_mv_um = .*$", "a_mv_um = inf"), r"a_mv_um = inf .* not a positive number"),
    (edited(r"^a_mv_um = .*$", "a_mv_um = 0.0"), r"a_mv_um = 0\.0 .* not a positive number"),
    (edited(r"^(\[pfet\][^[]*?^)a_mv_um = ", r"\1a_mv_um = -"), r"a_mv_um = -[\d.]+ in \[pfet\]"),
], ids=["199 samples", "no header", "garbled", "no pfet", "no coefficient", "no samples", "string", "nan", "inf",
        "zero", "negative"])
def test_record_refused(tmp_path, text, message):
    path = tmp_path / "mismatch.toml"
    path.write_text(text)
    with pytest.raises(MismatchError, match=message):
        mismatch.read_coefficients(path)


def test_200_samples_accepted(tmp_path):
    path = tmp_path / "mismatch.toml"
    path.write_text(edited(r"^samples = \d+$", "samples = 200"))
    mismatch.read_coefficients(path)


def test_missing_record_refused(tmp_path):
    with pytest.raises(MismatchError, match=r"missing; python -m levrik\.bias\.mismatch writes it"):
        mismatch.read_coefficients(tmp_path / "mismatch.toml")


# Simulation
def test_twenty_pairs_follow_record(run_folder):
    # 20 pairs give a sample spread that a factor of 1.5 would reject about once in 50 seeds. We accept the 99.9 %
    # chi-square band of 19 degrees of freedom instead, about 0.50 to 1.56 times the recorded sigma.
    case = mismatch.Case("nfet", 4, 4, 4301, pairs=20)
    deltas, _ = mismatch.simulate(case, run_folder)
    sigma = mismatch.coefficient(deltas, case.area)["sigma_mv"]
    expected = mismatch.read_coefficients()["nfet"] / math.sqrt(case.area)
    low, high = mismatch.sigma_bounds(1.0, case.pairs, confidence=0.999)
    assert sigma > 0
    assert low <= expected / sigma and expected / sigma <= high, (
        f"sigma {sigma:.3f} mV from 20 pairs against {expected:.3f} mV recorded")
