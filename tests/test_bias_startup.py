import shutil
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from levrik.bias import benches, hand, schematic, sizing, spice, stuck, t90
from conftest import ROOT
from signoff_runs import command_environment, deck

BLOCKS = ROOT / "tests" / "cases" / "bias_blocks"
# Rows startup_fast, startup_slow, startup_stuck and no_zero_state of the specification
T90_MAX_US = 20
RATIO_MIN = 0.9
RUNNING = 2e-6
STEP = 0.1e-6
# The 1, 2, 1 smoothing moves a sharp step by up to two samples
STEP_US = 2 * STEP * 1e6
# The stored state's nets on the blocking side of every cascode, against the design review's test of C2
BLOCKING_SPAN = 0.6
SINK_LEAST = 1e-9
# A state solved again agrees with the stored one to this, in V and A
SAME_VOLTS = 0.02


# t90 post script
def trace(levels, ramp=1e-6, step=STEP, span=60e-6, vdd=3.0):
    """Times, supply and one sink from a function of the time after the ramp, on a uniform grid."""
    times = np.arange(0, span + step / 2, step)
    supply = np.minimum(times / ramp, 1.0) * vdd
    return times, supply, np.array([levels(time - ramp) for time in times])


def t90_of(levels, running=RUNNING, **grid):
    times, supply, current = trace(levels, **grid)
    return t90.figures(times, supply, [current], [running])[0]


def test_flat_picoamp_trace_reads_late():
    assert t90_of(lambda time: 1e-12) == t90.LATE_US


def test_crossing_at_25_us_reads_25():
    # A straight rise that passes 90 % at 25 us
    assert t90_of(lambda time: RUNNING * 0.9 * time / 25e-6) == pytest.approx(25, abs=0.01)


def test_crossing_just_past_the_row_reads_past_it():
    value = t90_of(lambda time: RUNNING * 0.9 * time / 20.05e-6)
    assert value == pytest.approx(20.05, abs=0.01) and value > T90_MAX_US


def test_above_at_the_end_of_the_ramp_reads_zero():
    assert t90_of(lambda time: RUNNING * 0.95) == 0


def test_crossing_and_falling_back_reads_the_last_crossing():
    def levels(time):
        if time < 5e-6:
            return 0.0
        if time < 10e-6:
            return RUNNING
        if time < 15e-6:
            return 0.5 * RUNNING
        return RUNNING

    assert t90_of(levels) == pytest.approx(15, abs=STEP_US)


def test_trapezoidal_alternation_is_read_at_its_settled_value():
    # Design review C3: from 10 us the sink alternates by 15 % from step to step around 95 % of its running state,
    # so every other sample lies under 90 %, and the figure is that of the settled value
    def levels(time):
        if time < 10e-6:
            return 0.0
        sign = 1 if round(time / STEP) % 2 else -1
        return 0.95 * RUNNING * (1 + 0.15 * sign)

    assert t90_of(levels) == pytest.approx(10, abs=STEP_US)


def test_window_edges():
    # Not above 90 % at 50 us reads late, and above by 49.9 us reads 49.9
    assert t90_of(lambda time: RUNNING * (0.95 if time >= 50.05e-6 else 0.0)) == t90.LATE_US
    assert t90_of(lambda time: RUNNING * (0.95 if time >= 49.9e-6 else 0.0)) == pytest.approx(49.9, abs=STEP_US)


def test_threshold_edges():
    assert t90_of(lambda time: RUNNING * 0.899) == t90.LATE_US
    assert t90_of(lambda time: RUNNING * 0.901) == 0


def test_running_state_under_1_uA_leaves_the_figure_unprinted():
    times, supply, current = trace(lambda time: 0.95e-6)
    for running in ([0.999e-6, 1.2e-6], [1.2e-6, 0.999e-6]):
        assert t90.figures(times, supply, [current, current], running) is None
    assert t90.figures(times, supply, [current, current], [1.001e-6, 1.001e-6]) == [0, 0]


def test_each_channel_gets_its_own_figure():
    times, supply, early = trace(lambda time: RUNNING * min(1.0, time / 5e-6))
    late = trace(lambda time: RUNNING * min(1.0, time / 15e-6))[2]
    assert t90.figures(times, supply, [early, late], [RUNNING] * 2) == pytest.approx([4.5, 13.5], abs=0.01)
    assert t90.figures(times, supply, [late, early], [RUNNING] * 2) == pytest.approx([13.5, 4.5], abs=0.01)


def test_ramp_end_is_where_the_supply_arrives():
    times, supply, current = trace(lambda time: RUNNING * 0.9 * time / 10e-6, ramp=4e-6)
    assert t90.ramp_end(times, supply) == pytest.approx(4e-6)
    assert t90.figures(times, supply, [current], [RUNNING]) == pytest.approx([10], abs=0.01)


def test_trace_shorter_than_the_window_fails():
    with pytest.raises(t90.TraceError, match="inside the 50 us window"):
        t90_of(lambda time: RUNNING, span=40e-6)


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
                    + "\n")


def write_run(folder, levels=lambda time: RUNNING, running=(RUNNING,) * 3):
    times, supply, current = trace(levels)
    write_table(folder / "running.txt", ["v(vdd)", *t90.RUNNING], [[3.0, *running]])
    write_table(folder / "fast.txt", ["time", "supply", *t90.SINKS], zip(times, supply, current, current, current))


def test_post_script_prints_each_channel(run_folder, capsys):
    write_run(run_folder, lambda time: RUNNING * 0.9 * time / 12e-6)
    assert t90.main(["--folder", str(run_folder), "running.txt", "fast.txt=t90_fast_us"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and all(line.startswith("t90_fast_us = 12.0") for line in lines)


def test_post_script_leaves_a_low_running_state_unprinted(run_folder, capsys):
    write_run(run_folder, running=(RUNNING, 0.5e-6, RUNNING))
    assert t90.main(["--folder", str(run_folder), "running.txt", "fast.txt=t90_fast_us"]) == 0
    printed = capsys.readouterr()
    assert printed.out == "" and "unprinted" in printed.err


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_column", "ragged", "backwards", "empty", "argument"])
def test_post_script_fails_on_a_bad_input(run_folder, capsys, damage):
    write_run(run_folder)
    path = run_folder / "fast.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("\n".join(lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:]))
    elif damage == "no_column":
        path.write_text("\n".join([lines[0].replace("sink2", "sinkx")] + lines[1:]))
    elif damage == "ragged":
        path.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]))
    elif damage == "backwards":
        path.write_text("\n".join(lines[:5] + [lines[6], lines[5]] + lines[7:]))
    elif damage == "empty":
        path.write_text(lines[0] + "\n")
    trace_argument = "fast.txt" if damage == "argument" else "fast.txt=t90_fast_us"
    assert t90.main(["--folder", str(run_folder), "running.txt", trace_argument]) == 1
    assert capsys.readouterr().out == ""


# Stored zero-current state
@pytest.fixture(scope="module")
def states():
    return stuck.read()


def test_states_cover_every_start_supply(states):
    assert sorted(states) == pytest.approx(stuck.SUPPLIES)


def test_states_hold_every_cascode_on_its_blocking_side(states):
    pmos = ("core_pc", "dist_pc") + tuple(f"VBPC{index}" for index in range(1, hand.CHANNELS + 1))
    nmos = ("core_nc", "core_nh") + tuple(f"VBNC{index}" for index in range(1, hand.CHANNELS + 1))
    assert set(pmos + nmos) == set(schematic.CASCODE_GATES)
    for vdd, state in states.items():
        assert all(vdd - state[net] < BLOCKING_SPAN for net in pmos), vdd
        assert all(state[net] < BLOCKING_SPAN for net in nmos), vdd
        assert all(abs(state[sink]) < SINK_LEAST for sink in stuck.SINKS), vdd
        assert state["startup_en"] == 0


def test_state_solved_again_matches_the_stored_one(states, run_folder):
    netlist = run_folder / "levrik_bias.spice"
    netlist.write_text(schematic.text(sizing.size()))
    supply = min(stuck.SUPPLIES)
    solved = stuck.solve(netlist, run_folder, supplies=(supply,))[supply]
    assert all(abs(solved[net] - states[supply][net]) < SAME_VOLTS for net in stuck.NETS)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_net", "twice", "not_finite", "empty"])
def test_state_reader_fails_on_a_bad_file(run_folder, damage):
    path = run_folder / "states.toml"
    text = stuck.STATES.read_text()
    if damage == "garbled":
        path.write_text(text.replace("[[state]]", "[[state", 1))
    elif damage == "no_net":
        path.write_text(text.replace("core_pc =", "core_pcx =", 1))
    elif damage == "twice":
        path.write_text(text.replace("vdd = 3.25", "vdd = 3", 1))
    elif damage == "not_finite":
        path.write_text(text.replace("core_pc = ", "core_pc = nan\nold_core_pc = ", 1))
    elif damage == "empty":
        path.write_text('corner = "tt"\n')
    with pytest.raises(stuck.StateError):
        stuck.read(path)


def test_state_lookup_refuses_a_supply_with_no_state(states):
    assert stuck.at(states, 3.25) is states[3.25]
    with pytest.raises(stuck.StateError, match="no stored zero-current state at 3.1 V"):
        stuck.at(states, 3.1)


def test_held_copy_needs_the_enable():
    with pytest.raises(stuck.StateError):
        stuck.held(f".subckt {schematic.CELL} VDD VSS\nR1 VDD VSS 1k\n.ends {schematic.CELL}\n")
    held = stuck.held(f".subckt {schematic.CELL} VDD VSS\nR1 startup_en VSS 1k\n.ends {schematic.CELL}\n")
    assert held.splitlines()[-2] == "Vhold startup_en VSS 0"


# Benches on blocks that must fail them, and on the block itself
def startup_figures(folder, netlist, corner, temp, vdd):
    spice.run(folder, "startup", deck("startup.sp", netlist.read_text(), corner, temp, vdd))
    running = t90.read_running(folder / "running.txt")
    return {name: t90.figures(*t90.read_trace(folder / f"{ramp}.txt"), running)
            for ramp, name in (("fast", "t90_fast_us"), ("slow", "t90_slow_us"))}


def command_figures(folder, netlist, command, corner, temp, vdd):
    run = benches.settings(command_environment(folder, netlist, corner, temp, vdd))
    return benches.COMMANDS[command](run)


def values(figures, name):
    return [value for figure, value in figures if figure == name]


CASES = {
    # name: (block, bench, corner, temp, vdd)
    "no_startup_startup": ("no_startup", "startup", "tt", 27, 3.0),
    "no_startup_stuck": ("no_startup", "startup_stuck", "tt", 27, 3.0),
    "no_startup_dcsweep": ("no_startup", "dcsweep", "tt", 27, 3.3),
    "gate_sensing_stuck": ("gate_sensing", "startup_stuck", "fs", -40, 3.0),
    "gate_sensing_dcsweep": ("gate_sensing", "dcsweep", "fs", -40, 3.3),
    "slice_cascode_stuck": ("slice_cascode", "startup_stuck", "tt", 27, 3.0),
    "slice_cascode_dcsweep": ("slice_cascode", "dcsweep", "tt", 27, 3.3),
    "slice1_vbp_copy_stuck": ("slice1_vbp_copy", "startup_stuck", "tt", 27, 3.0),
    "slice1_vbp_copy_dcsweep": ("slice1_vbp_copy", "dcsweep", "tt", 27, 3.3),
    "slice3_vbp_copy_stuck": ("slice3_vbp_copy", "startup_stuck", "tt", 27, 3.0),
    "slice3_vbp_copy_dcsweep": ("slice3_vbp_copy", "dcsweep", "tt", 27, 3.3),
    "injector_open_startup": ("injector_open", "startup", "tt", 27, 3.0),
    "block_startup": ("block", "startup", "tt", 27, 3.0),
    "block_stuck": ("block", "startup_stuck", "tt", 27, 3.0),
    "block_dcsweep": ("block", "dcsweep", "tt", 27, 3.3),
}


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """{case: figures} of every case, two runs at a time."""
    folder = tmp_path_factory.mktemp("blocks")
    block = folder / "levrik_bias.spice"
    block.write_text(schematic.text(sizing.size()))

    def one(name):
        netlist, bench, corner, temp, vdd = CASES[name]
        path = block if netlist == "block" else BLOCKS / f"{netlist}.spice"
        if bench == "startup":
            return startup_figures(folder / name, path, corner, temp, vdd)
        return command_figures(folder / name, path, bench, corner, temp, vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(CASES, pool.map(one, CASES)))
    yield results
    shutil.rmtree(folder, ignore_errors=True)


def test_no_startup_never_starts(outcomes):
    # Design review R2 and C1
    assert outcomes["no_startup_startup"] == {"t90_fast_us": [t90.LATE_US] * 3, "t90_slow_us": [t90.LATE_US] * 3}
    assert values(outcomes["no_startup_stuck"], "t90_stuck_us") == [t90.LATE_US] * 3
    assert max(values(outcomes["no_startup_dcsweep"], "min_ratio")) < RATIO_MIN


def test_gate_sensing_startup_sticks(outcomes):
    # Design review R3 and B1, at fs and -40 C where the review saw it stick
    assert max(values(outcomes["gate_sensing_stuck"], "t90_stuck_us")) > T90_MAX_US
    assert min(values(outcomes["gate_sensing_dcsweep"], "min_ratio")) < RATIO_MIN


def test_slice_fed_through_a_cascode_is_never_judged_running(outcomes):
    # Design review B2 as the schematic check builds it. Its first channel has no running state at all, so every
    # figure goes unprinted and the rows are left unmeasured, which fails them.
    times = values(outcomes["slice_cascode_stuck"], "t90_stuck_us")
    ratios = values(outcomes["slice_cascode_dcsweep"], "min_ratio")
    assert not times or max(times) > T90_MAX_US
    assert not ratios or min(ratios) < RATIO_MIN


@pytest.mark.parametrize("channel", [1, 3])
def test_slice_fed_from_its_vbp_leg_sticks_alone(outcomes, channel):
    # Design review B2's own case: the core and the other slices start, the slice fed from its VBP leg does not
    stuck_figures = values(outcomes[f"slice{channel}_vbp_copy_stuck"], "t90_stuck_us")
    ratios = values(outcomes[f"slice{channel}_vbp_copy_dcsweep"], "min_ratio")
    assert [value > T90_MAX_US for value in stuck_figures] == [index == channel for index in (1, 2, 3)]
    assert [value < RATIO_MIN for value in ratios] == [index == channel for index in (1, 2, 3)]


def test_injector_gate_open_reads_late_on_both_ramps(outcomes):
    # Design review B3 and C4: at 3.0 V and 27 C the cascode pull-downs alone do not start the core
    assert outcomes["injector_open_startup"] == {"t90_fast_us": [t90.LATE_US] * 3, "t90_slow_us": [t90.LATE_US] * 3}


def test_block_passes_every_start_row(outcomes):
    figures = outcomes["block_startup"]
    assert 0 < max(figures["t90_fast_us"]) < T90_MAX_US and max(figures["t90_slow_us"]) < T90_MAX_US
    assert 0 < max(values(outcomes["block_stuck"], "t90_stuck_us")) < T90_MAX_US
    assert min(values(outcomes["block_dcsweep"], "min_ratio")) > RATIO_MIN


def test_start_decks_use_gear_and_rshunt():
    # Design review C3, and rshunt for an open gate
    settings = stuck.SETTINGS.read_text()
    assert "method=gear" in settings and "rshunt=" in settings
    assert ".include startup_settings.spice" in (ROOT / "benches" / "startup.sp").read_text()
