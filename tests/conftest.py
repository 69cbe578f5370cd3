import json
import os

import pytest

from ratehalfclock import ROOT
from ratehalfclock.template import load

LIBERTY_RECORDS = ROOT / "tests" / "cases" / "liberty" / "tt_025C_3v30"


def pytest_configure(config):
    config.addinivalue_line("markers", "magic: runs Magic in batch (needs magic on PATH and PDK_ROOT)")


@pytest.fixture(scope="session")
def template():
    return load()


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
