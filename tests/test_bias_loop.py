import concurrent.futures
import contextlib
import io
import math

import numpy as np
import pytest

from levrik.bias import benches, loop, schematic, sizing
from conftest import ROOT
from test_bias_commands import extraction_like

CASES = ROOT / "tests" / "cases" / "bias_loop"
TWO_POLE = CASES / "two_pole.spice"
STAND_IN = "loop_transconductor"
STAND_IN_BREAKS = {"m3": loop.Break("M3", STAND_IN, "core_y", "core_r2", "VSS"),
                   "m4": loop.Break("M4", STAND_IN, None, "core_y", "core_r2")}
# Probe and the fF added at core_y and core_r2. Each addition halves one of the stand-in's poles.
STAND_IN_POINTS = [("m3", 0, 0), ("m3", 0, 400), ("m3", 1600, 0), ("m4", 0, 0)]
NOMINAL = ("tt", 27, 3.3)
ADDED_FF = 100
WORKERS = 2


def hand_loop(core_y_ff, core_r2_ff):
    """(DC gain in dB, unity-gain frequency, phase margin) of the stand-in's loop from its element values. M3's
    gm works into core_y's R and C, and M4's into core_r2's R and C, where M3's gate capacitance adds to C."""
    parts = {item.name.lower(): item.parameters for item in benches.read(TWO_POLE).instances}

    def value(name, key="value"):
        return float(parts[name].get(key, 0))

    gain = value("xm3", "gm") * value("ry") * value("xm4", "gm") * value("rr2")
    first = 1 / (2 * math.pi * value("ry") * (value("cy") + value("xm4", "cg") + core_y_ff * 1e-15))
    second = 1 / (2 * math.pi * value("rr2") * (value("cr2") + value("xm3", "cg") + core_r2_ff * 1e-15))
    # |T| is 1 where (1 + x / first^2) (1 + x / second^2) = gain^2, with x the frequency squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return 20 * math.log10(gain), unity, margin


def in_pool(jobs):
    """{key: result or the error raised} of (function, arguments) jobs, two at a time."""
    def outcome(job):
        try:
            return job[0](*job[1:])
        except (loop.LoopError, benches.BenchError) as error:
            return error

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(jobs, pool.map(outcome, jobs.values())))


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    jobs = {(probe, core_y, core_r2): (loop.measure, loop.Point(*NOMINAL, core_y, core_r2), TWO_POLE,
                                       folder / probe, STAND_IN_BREAKS[probe])
            for probe, core_y, core_r2 in STAND_IN_POINTS}
    jobs.update({name: (loop.measure, loop.Point(*NOMINAL), CASES / f"{name}.spice", folder / name,
                        STAND_IN_BREAKS["m3"]) for name in ("no_crossing", "positive_feedback")})
    return in_pool(jobs)


# The two-pole loop worked by hand
@pytest.mark.parametrize("key", STAND_IN_POINTS)
def test_two_pole_loop_against_hand(stand_in, key):
    measured = stand_in[key]
    assert isinstance(measured, loop.Margin), measured
    dc_gain, unity, margin = hand_loop(*key[1:])
    assert measured.dc_gain_db == pytest.approx(dc_gain, abs=0.01)
    assert measured.unity_hz == pytest.approx(unity, rel=0.002), f"hand {unity:.4g} Hz"
    assert measured.phase_margin == pytest.approx(margin, abs=0.05), f"hand {margin:.2f} degrees"


def test_hand_points_move_the_margin():
    margins = [hand_loop(core_y, core_r2)[2] for _, core_y, core_r2 in STAND_IN_POINTS[:3]]
    assert margins[1] < margins[0] - 5 and margins[2] > margins[0] + 5, margins


def test_no_crossing_fails(stand_in):
    error = stand_in["no_crossing"]
    assert isinstance(error, loop.LoopError) and "no unity-gain crossing" in str(error), error


def test_positive_feedback_fails(stand_in):
    error = stand_in["positive_feedback"]
    assert isinstance(error, loop.LoopError) and "does not feed back negatively" in str(error), error


# Sweeps and loop gains that must fail
@pytest.mark.parametrize("name, message", [
    ("garbled_value", "line 3: can't read"),
    ("short_row", "line 4 has 5 columns, not 7"),
    ("truncated", "has 4 frequencies, not"),
    ("wrong_column", "does not begin with the columns frequency v(core_r2)"),
    ("missing", "is missing"),
])
def test_unreadable_sweep_fails(name, message):
    with pytest.raises(loop.LoopError, match=message.replace("(", r"\(").replace(")", r"\)")):
        loop.read_sweep(CASES / f"{name}.txt", "core_r2")


def falling(magnitudes, phases):
    frequency = np.logspace(0, len(magnitudes) - 1, len(magnitudes))
    return frequency, np.array(magnitudes) * np.exp(1j * np.radians(phases))


def test_single_falling_crossing_is_read():
    # From 10 to 0.1 over a decade in log: unity at 10^1.5 Hz, phase halfway between -100 and -140
    dc_gain, unity, margin = loop.margin(*falling([10, 10, 0.1], [0, -100, -140]))
    assert (dc_gain, unity, margin) == pytest.approx((20, 10 ** 1.5, 60))


@pytest.mark.parametrize("magnitudes, message", [
    ([10, 0.5, 2, 0.5], "3 unity-gain crossings"),
    ([0.5, 2, 2, 2], "rises through unity"),
    ([0.9, 0.5, 0.2, 0.1], "no unity-gain crossing"),
])
def test_undecided_crossing_fails(magnitudes, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.margin(*falling(magnitudes, [0, -30, -60, -90]))


def test_probe_that_did_not_inject_fails():
    frequency = np.array([1.0, 10.0])
    driver, gate = np.array([-0.999, -0.99]), np.array([0.001, 0.01])
    voltage_run = (frequency, driver, gate, np.zeros(2))
    with pytest.raises(loop.LoopError, match="injected nothing"):
        loop.loop_gain(voltage_run, (frequency, np.zeros(2), np.zeros(2), np.zeros(2)))
    with pytest.raises(loop.LoopError, match="does not hold 1 V"):
        loop.loop_gain((frequency, driver, gate + 0.1, np.zeros(2)), voltage_run)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_in_both_orders(order):
    margins = [loop.Margin(loop.Point(*NOMINAL, 0, added), 60.0, 2e7, margin)
               for added, margin in ((0, 52.9), (100, 40.4))][::order]
    assert loop.least(margins).point == loop.Point(*NOMINAL, 0, 100)


# The block
@pytest.fixture(scope="module")
def block_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("block")
    text = schematic.text(sizing.size())
    (folder / "schematic.spice").write_text(text)
    (folder / "extracted.spice").write_text(extraction_like(text))
    # A layout that left core_y unlabelled
    with pytest.MonkeyPatch.context() as patch:
        patch.delitem(schematic.PROBES, "core_y")
        (folder / "unlabelled.spice").write_text(extraction_like(text))
    return folder


@pytest.fixture(scope="module")
def block_runs(block_netlists):
    folder = block_netlists
    point = loop.Point(*NOMINAL)
    jobs = {"m4": (loop.measure, point, folder / "schematic.spice", folder / "m4", loop.BREAKS["m4"]),
            "extracted": (loop.measure, point, folder / "extracted.spice", folder / "extracted"),
            "command": (command, folder / "schematic.spice", folder / "m3", "--core-r2", "0", str(ADDED_FF))}
    return in_pool(jobs)


def command(netlist, folder, *arguments):
    """(exit status, {core_r2 fF: (unity MHz, margin)}, last line, errors) of the command."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = loop.main(["--netlist", str(netlist), "--folder", str(folder), *arguments])
    lines = output.getvalue().splitlines()
    rows = {float(words[4]): (float(words[6]), float(words[7])) for words in map(str.split, lines[2:])
            if len(words) == 8}
    return status, rows, lines[-1], errors.getvalue()


def test_command_on_block(block_runs):
    status, rows, last, errors = block_runs["command"]
    assert status == 0, errors
    assert set(rows) == {0, ADDED_FF}
    assert last.startswith(f"least phase margin {rows[ADDED_FF][1]:.2f} degrees at tt, 27 C, 3.3 V, core_y 0 fF, "
                           f"core_r2 {ADDED_FF} fF")


def test_added_capacitance_lowers_margin_and_unity(block_runs):
    _, rows, _, _ = block_runs["command"]
    assert rows[ADDED_FF][0] < 0.95 * rows[0][0] and rows[ADDED_FF][1] < rows[0][1] - 5, rows


def test_breaks_at_m3_and_m4_agree(block_runs):
    # The two gate wires are single paths of the same loop. The loops that pass only one of them run through the
    # multiplier's overlap capacitances and move the margin by under a degree.
    _, rows, _, _ = block_runs["command"]
    m4 = block_runs["m4"]
    assert isinstance(m4, loop.Margin), m4
    assert m4.unity_hz / 1e6 == pytest.approx(rows[0][0], rel=0.02)
    assert m4.phase_margin == pytest.approx(rows[0][1], abs=1.0)


def test_extraction_like_gives_the_schematic_margin(block_runs):
    _, rows, _, _ = block_runs["command"]
    extracted = block_runs["extracted"]
    assert isinstance(extracted, loop.Margin), extracted
    assert extracted.unity_hz / 1e6 == pytest.approx(rows[0][0], rel=0.002)
    assert extracted.phase_margin == pytest.approx(rows[0][1], abs=0.05)


def test_extraction_without_core_y_fails(block_netlists, tmp_path):
    with pytest.raises(loop.LoopError, match="has no net core_y"):
        loop.measure(loop.Point(*NOMINAL), block_netlists / "unlabelled.spice", tmp_path)


def test_command_without_the_loop_fails(tmp_path):
    status, rows, _, errors = command(ROOT / "tests" / "cases" / "bias_benches" / "sink_resistors.spice", tmp_path)
    assert status == 1 and not rows
    assert "sink_resistors.spice has no net core_y" in errors, errors
