"""Seconds that each bench of a sign-off run took, read from the times of the files in its run folders. The
run's report.json gives each check's time but no bench's."""

import argparse
import sys
from pathlib import Path


class RunsError(RuntimeError):
    """A sign-off run folder that holds no bench runs we can time."""


def bench_times(folder):
    """{bench: (runs, seconds)}, where a run's seconds span its first and last file, and a bench's add up."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RunsError(f"{spec} is missing")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise RunsError(f"{bench} holds no run folder")
        seconds = 0.0
        for run in runs:
            stamps = [path.stat().st_mtime for path in run.iterdir() if path.is_file()]
            if len(stamps) < 2:
                raise RunsError(f"{run} holds {len(stamps)} files, too few to time")
            seconds += max(stamps) - min(stamps)
        times[bench.name] = (len(runs), seconds)
    if not times:
        raise RunsError(f"{spec} holds no bench")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levrik.run_times")
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/bias")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.folder)
    except RunsError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{bench}: {runs} runs, {seconds:.0f} s ({seconds / runs:.1f} s a run)")
    print(f"all benches: {sum(runs for runs, _ in times.values())} runs, "
          f"{sum(seconds for _, seconds in times.values()):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
