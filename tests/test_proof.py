import json

import pytest

from ratehalfclock import ROOT
from ratehalfclock.checker import __main__ as checker_main
from ratehalfclock.checker import inputs
from ratehalfclock.proof import BLOCK, PROOF, ProofError, dump, reference, report
from ratehalfclock.proof.report import AGREE_NS, DUTIES, TESTS, compare, misses, point, same_gate_gains

CORNERS = ("tt_025C_3v30", "ss_100C_3v00")
PAIRS = 19
KINDS = ("checker", "reference", "tightest")


def proof_rows(built, corner, duty):
    for kind in KINDS:
        built(PROOF / f"{kind}_{corner}_{duty:g}.json")
    return compare(corner, duty)


# The routed block, as make proof leaves it in build/proof. The files are read inside each test, so
# that a missing one fails the test rather than its set-up.
@pytest.fixture(scope="module", params=[(corner, duty) for corner in CORNERS for duty in DUTIES],
                ids=lambda case: f"{case[0]}-{case[1]:g}")
def proof(request, built):
    corner, duty = request.param
    return lambda: (corner, duty, proof_rows(built, corner, duty))


def test_every_register_pair_is_compared(proof):
    _, _, rows = proof()
    assert len(rows) == PAIRS


@pytest.mark.parametrize("test", TESTS)
def test_checker_agrees_with_the_least_opensta_slack(proof, test):
    corner, duty, rows = proof()
    off = {f"{row['from']} > {row['to']}": round(row[test]["difference"] * 1000, 2) for row in rows
           if abs(row[test]["difference"]) > AGREE_NS}
    assert not off, f"{corner} {duty:g} {test}: ps off OpenSTA {off}"


@pytest.mark.parametrize("test", TESTS)
def test_checker_predicts_the_gain_over_the_tightest_run(proof, test):
    corner, duty, rows = proof()
    off = {f"{row['from']} > {row['to']}": round(row[test]["gain_error"] * 1000, 2) for row in rows
           if abs(row[test]["gain_error"]) > AGREE_NS}
    assert not off, f"{corner} {duty:g} {test}: predicted gain off the measured by ps {off}"


@pytest.mark.parametrize("test", TESTS)
def test_gain_over_the_tightest_run_is_never_below_the_bar(proof, test):
    corner, duty, rows = proof()
    low = {f"{row['from']} > {row['to']}": round(row[test]["gain"] * 1000, 2) for row in rows
           if row[test]["gain"] < -AGREE_NS}
    assert not low, f"{corner} {duty:g} {test}: gains in ps {low}"


@pytest.mark.parametrize("corner", CORNERS)
def test_same_gate_pairs_gain_at_a_duty_other_than_half(built, corner):
    built(PROOF / f"dump_{corner}_F.json")
    gates = report.register_gates(corner)
    best = {duty: max(same_gate_gains(proof_rows(built, corner, duty), gates)) for duty in DUTIES if duty != 0.5}
    assert max(best.values()) > AGREE_NS, best


# the report's own pieces
def test_histogram_point_is_the_least_value_that_the_share_does_not_exceed():
    values = [5.0, 1.0, 4.0, 2.0, 3.0]
    assert point(values, 0.5) == 3.0
    assert point(values, 0.9) == 5.0
    assert point(values, 0.8) == 4.0
    assert point(values, 0.81) == 5.0
    with pytest.raises(ProofError, match="no values"):
        point([], 0.5)


def row(difference=0.0, gain=0.01, gain_error=0.0):
    figures = {"difference": difference, "gain": gain, "gain_error": gain_error}
    return {"from": "a_bit0", "to": "a_bit1", "setup": dict(figures), "hold": dict(figures)}


@pytest.mark.parametrize("figures, count", [
    ({"difference": 0.00199}, 0),
    ({"difference": 0.00201}, 2),
    ({"difference": -0.00201}, 2),
    ({"gain_error": 0.00201}, 2),
    ({"gain_error": -0.00199}, 0),
    ({"gain": -0.00199}, 0),
    ({"gain": -0.00201}, 2),
])
def test_misses_just_inside_and_just_past_the_bar(figures, count):
    assert len(misses([row(**figures)])) == count


def test_same_gate_gains_take_pairs_on_one_gate_only():
    rows = [dict(row(gain=0.03), to="a_bit1"), dict(row(gain=0.05), to="b_bit0")]
    gates = {"a_bit0": "gate_a", "a_bit1": "gate_a", "b_bit0": "gate_b"}
    assert same_gate_gains(rows, gates) == [0.03]


def write_case(folder, corner="tt_025C_3v30", duty=0.5, **changes):
    pair = {"from": "a_bit0", "to": "a_bit1"}
    data = {
        "checker": {"pairs": [pair | {"setup_ns": 8.0, "setup_gain_ns": 0.02, "hold_ns": 0.5, "hold_gain_ns": 0.1}]},
        "reference": {"pairs": [pair | {"setup_ns": {"FF": 8.001, "CC": 7.9995}, "hold_ns": {"FF": 0.5, "CC": 0.6}}]},
        "tightest": {"pairs": [pair | {"setup_ns": 7.98, "hold_ns": 0.4}]},
    }
    for kind, text in changes.items():
        data[kind] = text
    for kind, content in data.items():
        path = folder / f"{kind}_{corner}_{duty:g}.json"
        path.write_text(content if isinstance(content, str) else json.dumps(content))
    return folder


def test_compare_takes_the_least_slack_over_the_runs(tmp_path):
    (found,) = compare("tt_025C_3v30", 0.5, write_case(tmp_path))
    assert found["setup"]["reference"] == pytest.approx(7.9995)
    assert found["setup"]["difference"] == pytest.approx(0.0005)
    assert found["setup"]["gain"] == pytest.approx(0.0195)
    assert found["hold"]["reference"] == pytest.approx(0.5)
    assert found["hold"]["gain_error"] == pytest.approx(0.0)


def test_compare_takes_the_least_slack_in_either_order(tmp_path):
    reference = {"pairs": [{"from": "a_bit0", "to": "a_bit1", "setup_ns": {"CC": 7.9995, "FF": 8.001},
                            "hold_ns": {"CC": 0.6, "FF": 0.5}}]}
    (found,) = compare("tt_025C_3v30", 0.5, write_case(tmp_path, reference=reference))
    assert found["setup"]["reference"] == pytest.approx(7.9995)
    assert found["hold"]["reference"] == pytest.approx(0.5)


@pytest.mark.parametrize("changes, message", [
    ({"reference": "{not json"}, "not JSON"),
    ({"tightest": {"pairs": []}}, "no pairs"),
    ({"reference": {"pairs": [{"from": "a_bit0", "to": "a_bit2", "setup_ns": {"FF": 1.0}, "hold_ns": {"FF": 1.0}}]}},
     "hold other pairs"),
    ({"checker": {"pairs": [{"from": "a_bit0", "to": "a_bit1", "setup_ns": "8", "setup_gain_ns": 0.0,
                             "hold_ns": 0.5, "hold_gain_ns": 0.0}]}}, "setup_ns is '8'"),
    ({"reference": {"pairs": [{"from": "a_bit0", "to": "a_bit1", "setup_ns": {}, "hold_ns": {"FF": 1.0}}]}},
     "no setup slack per run"),
    ({"tightest": {"pairs": [{"from": "a_bit0", "to": "a_bit1", "setup_ns": 1.0, "hold_ns": 1.0}] * 2}}, "twice"),
])
def test_garbled_proof_files_fail(tmp_path, changes, message):
    with pytest.raises(ProofError, match=message):
        compare("tt_025C_3v30", 0.5, write_case(tmp_path, **changes))


def test_missing_proof_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "tightest_tt_025C_3v30_0.5.json").unlink()
    with pytest.raises(ProofError, match="no such file"):
        compare("tt_025C_3v30", 0.5, tmp_path)


# the checker 0.5 ps or 3.5 ps above the least reference slack of 7.9995 ns, everything else inside the bar
@pytest.mark.parametrize("setup, status", [(8.0, 0), (8.003, 1)])
def test_proof_fails_when_a_pair_misses_the_bar(tmp_path, monkeypatch, capsys, setup, status):
    pair = {"from": "a_bit0", "to": "a_bit1", "setup_ns": setup, "setup_gain_ns": 0.02, "hold_ns": 0.5,
            "hold_gain_ns": 0.1}
    write_case(tmp_path, checker={"pairs": [pair]})
    registers = {"a_bit0": {"gate": "gate_a"}, "a_bit1": {"gate": "gate_a"}}
    (tmp_path / "dump_tt_025C_3v30_F.json").write_text(json.dumps({"registers": registers}))
    monkeypatch.setattr(report, "benchmark", lambda corner, duty: {"checker": 0.2, "reference": 1.0})
    assert report.main(["--corners", "tt_025C_3v30", "--duties", "0.5", "--folder", str(tmp_path)]) == status
    listed = "a_bit0 > a_bit1 setup: checker +3.50 ps from OpenSTA"
    assert (listed in (tmp_path / "proof.md").read_text()) == bool(status)
    assert ("proof: 1 miss of the 2 ps bar" in capsys.readouterr().err) == bool(status)


def test_chart_draws_one_panel_for_each_case():
    svg = report.chart({"tt 40%": {"checker": [1.0, 2.0], "tightest": [0.5, 1.5]},
                        "tt 60%": {"checker": [1.0, 1.0], "tightest": [1.0, 1.0]}})
    assert svg.count("<polyline") == 4 and svg.startswith("<svg") and svg.rstrip().endswith("</svg>")


# DR3: GCLK rising 100 ps slower in mode C than in mode F, on the routed block
SLOW_RISE = ROOT / "tests" / "cases" / "proof" / "slow_rise" / "rhc__tt_025C_3v30.lib"
CLEAN = ROOT / "lib" / "rhc__tt_025C_3v30.lib"


def runs_of(folder, liberty):
    for mode in ("F", "C"):
        data, _ = dump.dump("tt_025C_3v30", mode, 0.5, liberty=liberty, folder=folder)
        (folder / f"dump_tt_025C_3v30_{mode}.json").write_text(json.dumps(data))
    found, _ = reference.reference("tt_025C_3v30", 0.5, liberty=liberty, folder=folder)
    design = inputs.load("tt_025C_3v30", 0.5, liberty, folder)
    return checker_main.report(design, "tt_025C_3v30", 0.5), found


@pytest.fixture(scope="module")
def slow_rise(tmp_path_factory, built):
    found = {}

    # run on the first call, inside a test, once the block's files are there
    def runs():
        for name in ("6_final.v", "6_final.spef", "6_final.sdc"):
            built(BLOCK / name)
        if not found:
            found.update({name: runs_of(tmp_path_factory.mktemp(name), liberty)
                          for name, liberty in (("slow", SLOW_RISE), ("clean", CLEAN))})
        return found

    return runs


def by_run(result, run):
    return {(entry["from"], entry["to"]): (entry["setup_ns"][run] if isinstance(entry["setup_ns"], dict)
                                           else entry["setup_by_run_ns"][run]) for entry in result["pairs"]}


def test_checker_agrees_with_the_c_c_run_when_gclk_rises_slower_in_mode_c(slow_rise):
    mine, theirs = slow_rise()["slow"]
    checked, opensta = by_run(mine, "CC"), by_run(theirs, "CC")
    assert set(checked) == set(opensta) and len(checked) == PAIRS
    off = {key: round((checked[key] - opensta[key]) * 1000, 3) for key in checked
           if abs(checked[key] - opensta[key]) > AGREE_NS}
    assert not off, off


def test_the_slow_rise_reaches_the_c_c_run(slow_rise):
    # the case must change what OpenSTA sees in mode C, or it tests nothing
    runs = slow_rise()
    slow, clean = by_run(runs["slow"][1], "CC"), by_run(runs["clean"][1], "CC")
    assert max(abs(slow[key] - clean[key]) for key in slow) > 0.005
