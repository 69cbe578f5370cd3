import os
import subprocess

import pytest

from ratehalfclock import ROOT
from ratehalfclock.preflight import PreflightError, check


@pytest.fixture
def folders(tmp_path):
    (tmp_path / "pdk" / "sky130A" / "libs.tech").mkdir(parents=True)
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "Makefile").write_text("")
    return {"PDK_ROOT": str(tmp_path / "pdk"), "FLOW_HOME": str(tmp_path / "flow")}


def everything(tool):
    return f"/usr/bin/{tool}"


def test_all_present_passes(folders):
    assert check(folders, which=everything, version=(3, 11, 7)).name == "sky130A"


@pytest.mark.parametrize("key, word", [("PDK_ROOT", "PDK_ROOT is not set"),
                                       ("FLOW_HOME", "FLOW_HOME is not set")])
def test_unset_folder_fails(folders, key, word):
    del folders[key]
    with pytest.raises(PreflightError, match=word):
        check(folders, which=everything, version=(3, 11, 7))


def test_kit_folder_without_the_kit_fails(folders, tmp_path):
    (tmp_path / "nokit").mkdir()
    folders["PDK_ROOT"] = str(tmp_path / "nokit")
    with pytest.raises(PreflightError, match="holds no sky130A"):
        check(folders, which=everything, version=(3, 11, 7))


def test_flow_folder_without_makefile_fails(folders, tmp_path):
    folders["FLOW_HOME"] = str(tmp_path)
    with pytest.raises(PreflightError, match="holds no flow Makefile"):
        check(folders, which=everything, version=(3, 11, 7))


@pytest.mark.parametrize("gone", ["magic", "signoff"])
def test_one_missing_tool_is_named(folders, gone):
    def which(tool):
        return None if tool == gone else everything(tool)
    with pytest.raises(PreflightError, match=f"not on PATH: {gone}$"):
        check(folders, which=which, version=(3, 11, 7))


@pytest.mark.parametrize("version", [(3, 10, 9), (3, 12, 0)])
def test_python_next_to_3_11_is_refused(folders, version):
    with pytest.raises(PreflightError, match="needs 3.11"):
        check(folders, which=everything, version=version)


def test_make_all_without_pdk_root_stops_in_one_line():
    # a make above this one would add its directory lines
    skip = {"PDK_ROOT", "MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES"}
    env = {key: value for key, value in os.environ.items() if key not in skip}
    done = subprocess.run(["make", "-n", "all"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    lines = (done.stdout + done.stderr).strip().splitlines()
    assert len(lines) == 1 and "PDK_ROOT is not set" in lines[0], lines


# build outputs that tests read
def test_make_all_runs_every_target_whose_output_a_test_reads(build_writers):
    rule = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("all:"))
    steps = rule.split(":", 1)[1].split()
    assert set(build_writers.values()) <= set(steps), steps
    assert steps.index("block") < steps.index("proof")


def test_missing_build_output_fails_in_one_line_that_names_its_target(built, tmp_path):
    with pytest.raises(pytest.fail.Exception, match=r"^build/proof/nofile\.json is missing: run make proof$"):
        built(ROOT / "build" / "proof" / "nofile.json")
    with pytest.raises(ValueError, match="no make target is known to write build/nofolder"):
        built(ROOT / "build" / "nofolder" / "nofile.json")
    with pytest.raises(ValueError, match="does not lie in"):
        built(tmp_path / "nofile.json")
