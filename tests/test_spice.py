import math
import stat

import pytest

from ratehalfclock import spice
from ratehalfclock.spice import DONE, Job, Point, SpiceError, parse


def two_points():
    return Job("rhc_inv_1", "tt_025C_3v30", "A_Y_rise", ["* nothing"], [
        Point("p0", "A fall, slew 0.03 ns, load 0.001 pF", {}, "op", [], {"delay": "p0_delay"}),
        Point("p1", "A fall, slew 0.1 ns, load 0.001 pF", {}, "op", [], {"delay": "p1_delay"}),
    ])


GOOD = ["POINT p0", "RESULT p0 delay = 4.78155E-11", "POINT p1", "RESULT p1 delay = 9.52095E-11",
        f"{DONE} 2"]


# log parsing
def test_log_parses():
    assert parse(two_points(), "\n".join(GOOD)) == {"p0": {"delay": 4.78155e-11},
                                                    "p1": {"delay": 9.52095e-11}}


@pytest.mark.parametrize("line", [
    "RESULT p1 delay = ",
    "RESULT p1 delay 9.5E-11",
    "RESULT p1 delay = 9.5E-11 extra",
    "RESULTp1 delay = 9.5E-11",
])
def test_garbled_result_line_fails(line):
    lines = [line if text.startswith("RESULT p1") else text for text in GOOD]
    with pytest.raises(SpiceError, match="point p1 .*unreadable line"):
        parse(two_points(), "\n".join(lines))


@pytest.mark.parametrize("value", ["9.5E-11s", "nan", "inf", "--"])
def test_result_that_is_no_finite_number_fails(value):
    lines = [f"RESULT p1 delay = {value}" if text.startswith("RESULT p1") else text for text in GOOD]
    with pytest.raises(SpiceError, match="point p1"):
        parse(two_points(), "\n".join(lines))


def test_failed_measurement_fails():
    lines = GOOD[:3] + [" meas tran p1_delay trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1 failed!",
                        "RESULT p1 delay = 1.0E-10", GOOD[4]]
    with pytest.raises(SpiceError, match=r"rhc_inv_1 tt_025C_3v30 A_Y_rise, point p1 \(A fall, slew 0.1"):
        parse(two_points(), "\n".join(lines))


@pytest.mark.parametrize("line", ["Error: measure  p1_delay  trig(TARG) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
                                  "Warning: singular matrix:  check node y"])
def test_ngspice_complaint_fails(line):
    with pytest.raises(SpiceError, match="point p1"):
        parse(two_points(), "\n".join(GOOD[:3] + [line] + GOOD[3:]))


def test_missing_result_fails():
    with pytest.raises(SpiceError, match="point p1 .*no result for delay"):
        parse(two_points(), "\n".join(GOOD[:3] + GOOD[4:]))


def test_repeated_result_fails():
    with pytest.raises(SpiceError, match="printed twice"):
        parse(two_points(), "\n".join(GOOD[:4] + GOOD[3:]))


@pytest.mark.parametrize("done", [[], [f"{DONE} 1"]])
def test_log_that_stops_early_fails(done):
    with pytest.raises(SpiceError, match="stopped before the end"):
        parse(two_points(), "\n".join(GOOD[:4] + done))


def test_repeated_point_names_fail():
    job = two_points()
    job.points[1].name = "p0"
    with pytest.raises(SpiceError, match="repeat"):
        spice.render(job)


# the process
def fake_ngspice(tmp_path, body):
    path = tmp_path / "fake-ngspice"
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(two_points(), tmp_path, ngspice="no-such-ngspice")


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="A_Y_rise: ngspice wrote no run.log"):
        spice.run(two_points(), tmp_path / "run", ngspice=fake_ngspice(tmp_path, "exit 0"))


def test_non_zero_exit_fails(tmp_path):
    body = 'echo "POINT p1" > run.log; exit 3'
    with pytest.raises(SpiceError, match="point p1 .*exited with 3"):
        spice.run(two_points(), tmp_path / "run", ngspice=fake_ngspice(tmp_path, body))


def test_timeout_fails(tmp_path):
    with pytest.raises(SpiceError, match="did not finish"):
        spice.run(two_points(), tmp_path / "run", ngspice=fake_ngspice(tmp_path, "sleep 5"), timeout=1)


def test_models_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.models("tt")


# ngspice itself, on a deck without device models
RC = ["V1 a 0 PWL(0 0 {ch_t0} 0 {ch_t0+0.1n} 1)", "R1 a b 1k", "C1 b 0 1p", ".param ch_t0=0.1n"]


def rc_job(stop_ns, table="rc"):
    points = []
    for number, start in enumerate((0.1, 0.5)):
        name = f"p{number}"
        points.append(Point(name, f"step at {start} ns", {"ch_t0": start * 1e-9},
                            f"tran 1p {stop_ns}n 0 2p",
                            [f"meas tran {name}_half WHEN v(b)=0.5 RISE=1"],
                            {"half": f"{name}_half"}))
    return Job("case_rc", "tt_025C_3v30", table, RC, points)


def test_ngspice_runs_every_point(tmp_path):
    found = spice.run(rc_job(5), tmp_path)
    # 50 % of an RC step: t0 + ramp / 2 + RC ln 2, within a step or so
    for name, start in (("p0", 0.1e-9), ("p1", 0.5e-9)):
        assert found[name]["half"] == pytest.approx(start + 0.05e-9 + 1e-9 * 0.6931, abs=3e-12)
    assert (tmp_path / "case_rc_tt_025C_3v30_rc" / spice.DECK).is_file()
    assert "set num_threads=1" in (tmp_path / "case_rc_tt_025C_3v30_rc" / ".spiceinit").read_text()


def test_ngspice_failed_measurement_names_the_point(tmp_path):
    # The second point's crossing lies 0.05 ns past the end of its run.
    stop = 0.5 + 0.05 + 0.6931 - 0.05
    with pytest.raises(SpiceError, match=r"case_rc tt_025C_3v30 rc, point p1 \(step at 0.5 ns\)"):
        spice.run(rc_job(round(stop, 4)), tmp_path)


def test_pool_returns_every_job_and_fails_on_one(tmp_path):
    found = spice.run_all([rc_job(5, "a"), rc_job(5, "b")], workers=2, run_root=tmp_path)
    assert set(found) == {"case_rc_tt_025C_3v30_a", "case_rc_tt_025C_3v30_b"}
    with pytest.raises(SpiceError, match="point p1"):
        spice.run_all([rc_job(5, "a"), rc_job(1.0, "b")], workers=2, run_root=tmp_path)


def test_pool_loads_each_circuit_once_per_worker_and_keeps_one_folder_each(tmp_path):
    # Four jobs of one circuit on two workers: two sessions, in worker0 and worker1
    jobs = [rc_job(5, f"t{number}") for number in range(4)]
    finished = []
    pool = spice.Pool(jobs, 2, tmp_path, "ngspice", finished.append)
    found = pool.run()
    assert sorted(found) == sorted(job.key for job in jobs)
    assert pool.sessions == 2
    assert sorted(folder.name for folder in tmp_path.iterdir()) == sorted(["worker0", "worker1", *(job.key for job in jobs)])
    assert sorted(done.job.table for done in finished) == ["t0", "t1", "t2", "t3"]
    assert all(done.runs == 2 and done.seconds > 0 for done in finished)


def test_pool_loads_another_circuit_in_a_new_session(tmp_path):
    other = Job("case_rc", "tt_025C_3v30", "other", [*RC[:-1], ".param ch_t0=0.2n"], rc_job(5).points)
    pool = spice.Pool([rc_job(5, "a"), other], 1, tmp_path, "ngspice")
    pool.run()
    assert pool.sessions == 2
    assert sorted(folder.name for folder in (tmp_path / "worker0").iterdir()) == ["session1", "session2"]


def test_session_refuses_a_job_of_another_circuit(tmp_path):
    other = Job("case_rc", "tt_025C_3v30", "other", RC[:-1], rc_job(5).points)
    with spice.Session(rc_session_job(), tmp_path) as session:
        with pytest.raises(SpiceError, match="other: its circuit is not the one this session loaded"):
            session.run_job(other)


def test_pool_refuses_two_jobs_of_one_name(tmp_path):
    with pytest.raises(SpiceError, match="job names repeat: case_rc_tt_025C_3v30_a"):
        spice.Pool([rc_job(5, "a"), rc_job(5, "a")], 2, tmp_path, "ngspice")


def test_session_results_do_not_depend_on_the_runs_before(tmp_path):
    alone = spice.run_all([rc_job(5, "alone")], workers=1, run_root=tmp_path / "one")
    jobs = [rc_job(3, "before"), rc_job(5, "after")]
    shared = spice.run_all(jobs, workers=1, run_root=tmp_path / "two")
    assert shared["case_rc_tt_025C_3v30_after"] == alone["case_rc_tt_025C_3v30_alone"]


# one ngspice driven point by point
def rc_session_job(table="steered"):
    return Job("case_rc", "tt_025C_3v30", table, RC, [])


def step_point(name, start_ns, stop_ns=5):
    return Point(name, f"step at {start_ns} ns", {"ch_t0": start_ns * 1e-9}, f"tran 1p {stop_ns}n 0 2p",
                 [f"meas tran {name}_half WHEN v(b)=0.5 RISE=1"], {"half": f"{name}_half"})


def test_session_feeds_each_result_into_the_next_point(tmp_path):
    # Each step starts where the last one crossed 50 %, so every crossing is one RC ln 2 plus
    # half the ramp later than the one before.
    with spice.Session(rc_session_job(), tmp_path) as session:
        start, crossings = 0.1, []
        for number in range(3):
            found = session.point(step_point(f"p{number}", start))["half"] * 1e9
            crossings.append(found)
            start = found
        assert session.runs == 3
    gaps = [b - a for a, b in zip(crossings, crossings[1:])]
    assert gaps == pytest.approx([0.05 + 0.6931] * 2, abs=0.003)


def test_point_without_analysis_measures_the_last_one(tmp_path):
    with spice.Session(rc_session_job(), tmp_path) as session:
        first = session.point(step_point("p0", 0.5))["half"]
        again = session.point(Point("p0_again", "", {}, None, ["meas tran p0_again_v FIND v(b) AT=3n"],
                                    {"v": "p0_again_v"}))
        assert session.runs == 1
    assert first == pytest.approx(0.5e-9 + 0.05e-9 + 0.6931e-9, abs=3e-12)
    assert again["v"] == pytest.approx(1 - math.exp(-(3 - 0.55) / 1.0), abs=0.01)


def test_steered_job_runs_through_the_pool(tmp_path):
    jobs = [Job("case_rc", "tt_025C_3v30", name, RC, [],
                lambda session, start=start: session.point(step_point("p0", start))["half"])
            for name, start in (("a", 0.1), ("b", 0.5))]
    found = spice.run_all(jobs, workers=2, run_root=tmp_path)
    assert found["case_rc_tt_025C_3v30_b"] - found["case_rc_tt_025C_3v30_a"] == pytest.approx(0.4e-9, abs=2e-12)
    assert [point.name for point in jobs[0].points] == ["p0"]


def test_session_failed_measurement_names_the_point(tmp_path):
    with spice.Session(rc_session_job(), tmp_path) as session:
        session.point(step_point("p0", 0.1))
        with pytest.raises(SpiceError, match=r"case_rc tt_025C_3v30 steered, point p1 \(step at 4.5 ns\)"):
            session.point(step_point("p1", 4.5))


def test_session_refuses_parameters_without_an_analysis(tmp_path):
    with spice.Session(rc_session_job(), tmp_path) as session:
        with pytest.raises(SpiceError, match="parameters without an analysis"):
            session.point(Point("p0", "", {"ch_t0": 1e-9}, None, [], {}))


def test_session_refuses_a_repeated_point_name(tmp_path):
    with spice.Session(rc_session_job(), tmp_path) as session:
        session.point(step_point("p0", 0.1))
        with pytest.raises(SpiceError, match="repeat"):
            session.point(step_point("p0", 0.2))


def test_session_whose_ngspice_stops_fails(tmp_path):
    with pytest.raises(SpiceError, match="ngspice stopped"):
        with spice.Session(rc_session_job(), tmp_path / "run", ngspice=fake_ngspice(tmp_path, "exit 0")):
            pass


def test_session_whose_ngspice_hangs_fails(tmp_path):
    with pytest.raises(SpiceError, match="did not answer"):
        with spice.Session(rc_session_job(), tmp_path / "run",
                           ngspice=fake_ngspice(tmp_path, "exec sleep 30"), timeout=1):
            pass


def test_files_that_a_job_writes_land_in_its_own_folder(tmp_path):
    jobs = [rc_job(5, name) for name in ("a", "b")]
    for job in jobs:
        job.points[-1].commands.append(f"wrdata wave_{job.table}.txt v(b)")
    spice.Pool(jobs, 1, tmp_path, "ngspice").run()
    for job in jobs:
        assert [path.name for path in (tmp_path / job.key).iterdir()] == [f"wave_{job.table}.txt"]
