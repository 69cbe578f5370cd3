import pytest

from conftest import spice_workers
from ratehalfclock import ROOT, spice
from ratehalfclock.study import mux_choice, workload
from ratehalfclock.study.mux_choice import BITS, StudyError, circuit, figures, measures

SS = "ss_100C_3v00"
VDD = 3.0


def devices(path, cell):
    inside, found = False, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("X"):
            found[words[0]] = words[1:]
    return found


def test_pass_mux_cell_is_rhc_detff_1_with_the_pass_mux():
    cell = devices(ROOT / "cells" / "rhc_detff_1.spice", "rhc_detff_1")
    copy = devices(ROOT / "benches" / "detff_passmux.spice", "rhc_detff_passmux")
    nmos, pmos = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
    expected = {name: words for name, words in cell.items() if name not in ("XMN9", "XMP10")}
    expected["XMN10"] = ["out_hi", "clkn", "mux", "VNB", nmos, "w=0.42", "l=0.5"]
    expected["XMP9"] = ["out_lo", "clkn", "mux", "VPB", pmos, "w=0.84", "l=0.5"]
    assert copy == expected


# the deck's circuit
def test_circuit_swaps_the_device_under_test():
    lines, tran = circuit(cell="rhc_detff_passmux")
    assert [line for line in lines if line.startswith("xdut")] == [
        "xdut d clk q 0 0 vpwr_dut vpwr_dut rhc_detff_passmux"]
    assert tran.split()[0] == "tran"
    assert mux_choice.stop_ns(tran) > mux_choice.edge_ns(BITS)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".control", "* no control"), "no .control"),
    (lambda text: text.replace("rhc_detff_1\ncload", "rhc_other_1\ncload"), "not rhc_detff_1"),
    (lambda text: text.replace("cload q 0 21f", "cload q 0 21f\nxdut d clk q2 0 0 vpwr vpwr rhc_detff_1"),
     "2 xdut lines"),
    (lambda text: text.replace("tran 10p", "* tran 10p"), "0 tran lines"),
])
def test_deck_that_does_not_fit_fails(tmp_path, change, message):
    deck = tmp_path / "deck.sp"
    text = mux_choice.DECK.read_text()
    assert change(text) != text
    deck.write_text(change(text))
    with pytest.raises(StudyError, match=message):
        circuit(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        circuit(tmp_path / "deck.sp")


def test_output_stage_copy_is_sized_as_the_cell():
    lines = mux_choice.output_stage(ROOT / "cells" / "rhc_detff_1.spice")
    assert lines[2:] == [
        "xcopyn q_copy mux_copy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.62 l=0.5",
        "xcopyp q_copy mux_copy vcopy vcopy sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5"]


@pytest.mark.parametrize("old, new", [("XMP11 Q mux", "XMP11 Q other"), ("XMN11 Q mux", "* XMN11 Q mux"),
                                      ("w=1.0 l=0.5\n.ends", "\n.ends")])
def test_output_stage_not_found_fails(tmp_path, old, new):
    netlist = tmp_path / "cell.spice"
    text = (ROOT / "cells" / "rhc_detff_1.spice").read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    with pytest.raises(StudyError, match="from mux to Q"):
        mux_choice.output_stage(netlist)


@pytest.mark.parametrize("tran", ["tran 10p", "tran 10p 332u 0 10p", "tran 10p 332 0"])
def test_unreadable_stop_time_fails(tran):
    with pytest.raises(StudyError, match="stop time"):
        mux_choice.stop_ns(tran)


def test_clock_to_q_is_measured_where_q_must_move():
    # from the power-up low: 0, then 4 5 6 7 9 11 12 and the pattern's wrap at 16, and again
    _, results = measures(VDD)
    toggles = [0, 4, 5, 6, 7, 9, 11, 12]
    assert sorted(int(name[4:]) for name in results if name.startswith("tcq_")) == \
        toggles + [16] + [k + 16 for k in toggles[1:]]


# figures from made-up measures
def values(**changes):
    found = {}
    for k in range(BITS + 1):
        found[f"clk_{k}"] = (mux_choice.edge_ns(k) + 0.2) * 1e-9
        found[f"ist_{k}"] = -1e-10
        found[f"icopy_{k}"] = -1e-11
        found[f"mux_{k}"] = 0.0
        if k < BITS:
            found[f"d_{k}"] = VDD * mux_choice.bit(k)
    for name in measures(VDD)[1]:
        if name.startswith("tcq_"):
            found[name] = 0.2e-9
    found.update(changes)
    return found


def test_figures_of_a_quiet_cell():
    row = figures(values(), VDD, "case")
    assert row["static_ua"] == pytest.approx(1e-4)
    assert (row["tcq_rise_edge_ns"], row["tcq_fall_edge_ns"]) == pytest.approx((0.2, 0.2))


@pytest.mark.parametrize("first, last", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_largest_quiet_current_in_either_order(first, last):
    row = figures(values(ist_1=-first, ist_30=-last, icopy_1=-0.5e-6, icopy_30=-0.7e-6, mux_1=1.1,
                         mux_30=1.2), VDD, "case")
    worst = 1 if first > last else 30
    assert row["static_ua"] == pytest.approx(2.0)
    assert row["static_edge"] == worst
    assert row["output_stage_ua"] == pytest.approx({1: 0.5, 30: 0.7}[worst])
    assert row["mux_v"] == {1: 1.1, 30: 1.2}[worst]


@pytest.mark.parametrize("first, last", [(0.9e-9, 0.6e-9), (0.6e-9, 0.9e-9)])
def test_largest_clock_to_q_of_each_edge_in_either_order(first, last):
    # edges 4 and 28 are rises, 5 and 27 falls
    row = figures(values(tcq_4=first, tcq_28=last, tcq_5=last / 2, tcq_27=first / 2), VDD, "case")
    assert row["tcq_rise_edge_ns"] == pytest.approx(0.9)
    assert row["tcq_fall_edge_ns"] == pytest.approx(0.45)


@pytest.mark.parametrize("lag, passes", [(0.99, True), (1.01, False), (0.0, True), (-0.01, False)])
def test_clock_edge_just_past_its_expected_time_fails(lag, passes):
    changed = values(clk_7=(mux_choice.edge_ns(7) + lag) * 1e-9)
    if passes:
        figures(changed, VDD, "case")
    else:
        with pytest.raises(StudyError, match="case: CLK edge 7"):
            figures(changed, VDD, "case")


def test_data_that_is_not_the_pattern_fails():
    with pytest.raises(StudyError, match="D is 0 at edge 3"):
        figures(values(d_3=0.4 * VDD), VDD, "case")


def test_cell_that_draws_nothing_fails():
    found = values(**{f"ist_{k}": 1e-12 for k in range(BITS + 1)})
    with pytest.raises(StudyError, match="draws no current"):
        figures(found, VDD, "case")


def test_q_that_never_moves_on_one_edge_fails():
    found = {name: value for name, value in values().items()
             if not (name.startswith("tcq_") and int(name[4:]) % 2)}
    with pytest.raises(StudyError, match="never moves after a CLK fall"):
        figures(found, VDD, "case")


# both cells through ngspice at ss, each figure against a second measurement
@pytest.fixture(scope="module")
def studied(tmp_path_factory):
    root = tmp_path_factory.mktemp("mux")
    return root, mux_choice.run([SS], workers=spice_workers(), run_root=root)


@pytest.mark.parametrize("variant", mux_choice.VARIANTS, ids=lambda variant: variant.cell)
def test_clock_to_q_agrees_with_the_workload_counter(studied, variant):
    # ngspice's meas against the counter's own crossings on the same waveform, within 2 ps
    root, found = studied
    row = found[(variant.name, SS)]
    wave = workload.read_waveform(root / f"{variant.cell}_{SS}_mux_choice" / mux_choice.WAVEFORM)
    work = workload.Workload(workload.PATTERN, 2, 10.0, ("rise", "fall"))
    result = workload.count(wave, work, VDD, 2.5)
    assert result.tcq["rise"] * 1e9 == pytest.approx(row["tcq_rise_edge_ns"], abs=0.002)
    assert result.tcq["fall"] * 1e9 == pytest.approx(row["tcq_fall_edge_ns"], abs=0.002)


def test_pass_mux_current_is_its_output_stage(studied):
    # The copy of the output inverter, driven by the mux level alone, must draw nearly all of the
    # cell's quiet current; a current from the wrong window or source misses by far more.
    row = studied[1][("pass", SS)]
    assert row["static_ua"] > 1
    assert 0.8 < row["output_stage_ua"] / row["static_ua"] <= 1.02


def test_run_folder_holds_a_folder_per_cell_and_one_per_worker(studied):
    root, _ = studied
    names = sorted(path.name for path in root.iterdir())
    jobs = [f"rhc_detff_1_{SS}_mux_choice", f"rhc_detff_passmux_{SS}_mux_choice"]
    assert [name for name in names if not name.startswith("worker")] == jobs
    decks = [path.read_text() for path in root.glob(f"worker*/session*/{spice.DECK}")]
    assert sum("xdut d clk q 0 0 vpwr_dut vpwr_dut rhc_detff_passmux" in deck for deck in decks) == 1
    assert all("set num_threads=1" in path.read_text() for path in root.glob("worker*/session*/.spiceinit"))
