import json
import os
from pathlib import Path

import pytest

from ratehalfclock import ROOT
from ratehalfclock.template import load

BUILD = ROOT / "build"
LIBERTY_RECORDS = ROOT / "tests" / "cases" / "liberty" / "tt_025C_3v30"

# build folders that tests read, by the make target that writes them
WRITERS = {"block": "block", "proof": "proof"}


def pytest_configure(config):
    config.addinivalue_line("markers", "magic: runs Magic in batch (needs magic on PATH and PDK_ROOT)")


# CI pins the run with taskset, so the count comes from the affinity mask and not from cpu_count
def cores():
    return len(os.sched_getaffinity(0))


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    return cores()


def spice_workers():
    """ngspice workers for one simulating fixture: two at most, and no more than this test process's
    share of the cores, because every xdist worker may be simulating at the same time."""
    share = cores() // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, min(2, share))


@pytest.fixture(scope="session")
def template():
    return load()


def build_output(path):
    """A file under build/ that a test reads. A missing one fails the test, never skips it, with one
    line that names the make target that writes it."""
    path = Path(path)
    try:
        folder = path.relative_to(BUILD).parts[0]
    except (ValueError, IndexError):
        raise ValueError(f"{path} does not lie in {BUILD}") from None
    if folder not in WRITERS:
        raise ValueError(f"no make target is known to write build/{folder}")
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run make {WRITERS[folder]}", pytrace=False)
    return path


@pytest.fixture(scope="session")
def built():
    return build_output


@pytest.fixture(scope="session")
def build_writers():
    return dict(WRITERS)


@pytest.fixture
def netlist_root(tmp_path):
    """A project root holding every netlist that the Liberty test records name, dated 1970 so that
    every record is newer than its netlist."""
    root = tmp_path / "root"
    for record in LIBERTY_RECORDS.glob("*.json"):
        netlist = root / json.loads(record.read_text())["netlist"]
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f"* stands in for {netlist.name}\n")
        os.utime(netlist, ns=(0, 0))
    return root
