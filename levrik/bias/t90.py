"""Start-up time of the bias block's sinks, read from a transient as the start-up rows define it."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

FRACTION = 0.9
WINDOW = 50e-6
LATE_US = 50.0
RUNNING_LEAST = 1e-6
SINKS = ("sink1", "sink2", "sink3")
RUNNING = tuple(f"running{index}" for index in range(1, len(SINKS) + 1))
SUPPLY = "supply"
# The ramp ends at the first sample within this of the supply's last value
SUPPLY_TOLERANCE = 1e-6


class TraceError(ValueError):
    """A trace or running-state file that we can't read or that can't decide the figure."""


def read_table(path, names):
    """{name: values} of the named columns of a file that ngspice's wrdata wrote with wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise TraceError(f"{path} has no data under its header")
    header = [word.lower() for word in rows[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise TraceError(f"{path} has no column {', '.join(missing)}")
    if any(len(row) != len(header) for row in rows[1:]):
        raise TraceError(f"{path} has rows of another length than its header")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise TraceError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise TraceError(f"{path} holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_trace(path):
    """Times, supply and the sink currents of one transient."""
    columns = read_table(path, ("time", SUPPLY) + SINKS)
    times = columns["time"]
    if np.any(np.diff(times) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return times, columns[SUPPLY], [columns[name] for name in SINKS]


def read_running(path):
    columns = read_table(path, RUNNING)
    if len(columns[RUNNING[0]]) != 1:
        raise TraceError(f"{path} holds {len(columns[RUNNING[0]])} running states, not one")
    return [float(columns[name][0]) for name in RUNNING]


def smoothed(values):
    """Each sample averaged with its neighbours as 1, 2, 1. A trace that alternates from step to step, as the
    trapezoidal method's did (design review C3), is read at its settled value, and a straight one is unchanged."""
    if len(values) < 3:
        return np.array(values, dtype=float)
    inner = (values[:-2] + 2 * values[1:-1] + values[2:]) / 4
    return np.concatenate([values[:1], inner, values[-1:]])


def ramp_end(times, supply):
    final = supply[-1]
    if final <= 0:
        raise TraceError(f"the supply ends at {final:g} V")
    return float(times[np.nonzero(supply >= final - SUPPLY_TOLERANCE)[0][0]])


def rise_time(times, current, running, start):
    """Microseconds from start until the current last rises through FRACTION of running: 0 when it is above
    all along, LATE_US when it is not above at the end of the window."""
    end = start + WINDOW
    if times[-1] < end - 1e-12:
        raise TraceError(f"the trace ends {1e6 * (times[-1] - start):.3g} us after the ramp, inside the "
                         f"{1e6 * WINDOW:g} us window")
    level = smoothed(current)
    threshold = FRACTION * running
    inside = (times > start) & (times < end)
    moments = np.concatenate([[start], times[inside], [end]])
    levels = np.interp(moments, times, level)
    if levels[-1] <= threshold:
        return LATE_US
    below = np.nonzero(levels <= threshold)[0]
    if not below.size:
        return 0.0
    last = below[-1]
    (t0, t1), (l0, l1) = moments[last:last + 2], levels[last:last + 2]
    return 1e6 * (t0 + (threshold - l0) * (t1 - t0) / (l1 - l0) - start)


def figures(times, supply, sinks, running):
    """t90 of each channel in microseconds, or None when a channel's running state is under RUNNING_LEAST."""
    if len(sinks) != len(running):
        raise TraceError(f"{len(sinks)} sink traces against {len(running)} running states")
    if min(running) < RUNNING_LEAST:
        return None
    start = ramp_end(times, supply)
    return [rise_time(times, current, value, start) for current, value in zip(sinks, running)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.bias.t90")
    parser.add_argument("running", help="wrdata file of the running-state operating point")
    parser.add_argument("traces", nargs="+", metavar="TRACE=FIGURE", help="wrdata file of a transient and its figure")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        pairs = [trace.split("=", 1) for trace in args.traces]
        if any(len(pair) != 2 or not all(pair) for pair in pairs):
            raise TraceError(f"expected TRACE=FIGURE, got {' '.join(args.traces)}")
        running = read_running(folder / args.running)
        results = [(name, figures(*read_trace(folder / trace), running)) for trace, name in pairs]
    except TraceError as error:
        print(f"t90: {error}", file=sys.stderr)
        return 1
    for name, values in results:
        if values is None:
            print(f"t90: {name} unprinted, a running state is under {RUNNING_LEAST * 1e6:g} uA: "
                  + ", ".join(f"{value:.4g} A" for value in running), file=sys.stderr)
            continue
        for value in values:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
