import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
PENDING = ROOT / "signoff" / "pending"
PREFIX = "levrik:test:"


def group_floorplans():
    """Stems of the floorplan files of group cells; a block's floorplan places groups and is left out."""
    return sorted(path.stem for path in (ROOT / "floorplan").glob("*.toml") if "[[place]]" not in path.read_text())


def block_floorplans():
    return sorted(path.stem for path in (ROOT / "floorplan").glob("*.toml") if "[[place]]" in path.read_text())


def pending_tests():
    """{test id: reason} for the tests that signoff/pending lists as known misses."""
    rows = {}
    if PENDING.is_file():
        for line in PENDING.read_text().splitlines():
            words = line.split(None, 1)
            if words and words[0].startswith(PREFIX):
                rows[words[0][len(PREFIX):]] = words[1].strip() if len(words) > 1 else ""
    return rows


def pytest_collection_modifyitems(config, items):
    # A listed miss must still fail: strict xfail turns a pass into a failure, so the row has to leave the list.
    rows = pending_tests()
    seen = set()
    for item in items:
        key = item.nodeid.split("/")[-1]
        if key in rows:
            seen.add(key)
            item.add_marker(pytest.mark.xfail(strict=True, reason=f"listed in signoff/pending: {rows[key]}"))
    whole_run = not config.args or [Path(arg).resolve() for arg in config.args] == [ROOT / "tests"]
    missing = sorted(set(rows) - seen)
    if whole_run and missing and not config.option.keyword and not config.option.markexpr:
        raise pytest.UsageError(f"signoff/pending lists tests that do not exist: {', '.join(missing)}")


@pytest.fixture
def run_folder(tmp_path):
    """One folder per test for ngspice and KLayout output."""
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    return tmp_path
