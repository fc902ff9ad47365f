"""ngspice runs of the bias block's studies, one thread and one folder each."""

import math
import os
import re
import subprocess
from pathlib import Path

from levrik import kit

NGSPICE = "ngspice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\nset numdgt=10\n"
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                   r"undefined parameter|unable to open|too (few|many) parameters", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed what we can't read."""


def models(corner, mismatch=False):
    """One corner's section of the kit's combined library, written out with its includes as signoff loads it.
    ngspice reads the section's files about ten times faster this way than through .lib."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise SimulationError(f"unknown corner {corner!r}")
    return "\n".join(kit.section(kit.combined_library(), f"{corner}{'_mm' if mismatch else ''}"))


def run(folder, name, deck, minutes=15):
    """Run one deck in its own folder and return ngspice's output. Errors in the output count as a failed run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Our own start-up file, so that no user's .spiceinit is read in its place
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = subprocess.run([NGSPICE, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment, timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError(f"{NGSPICE} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran out of its {minutes} minutes in {folder}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    problems = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if done.returncode or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationError(f"{name} failed: {reason}; log in {folder / (name + '.log')}")
    return output


def values(output, names):
    """{name: [numbers]} of the 'name = number' lines printed for each name, in order. A name never printed,
    or printed with a value that is not a finite number, is an error."""
    found = {name: [] for name in names}
    for line in output.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{match.group(1)} = {match.group(2)!r} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{match.group(1)} = {match.group(2)} is not a finite number")
        found[match.group(1)].append(number)
    missing = [name for name, numbers in found.items() if not numbers]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    return found
