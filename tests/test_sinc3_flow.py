# ==============================================================================
# test_sinc3_flow.py : report parsers and workload of the decimator's flow bench
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from model import sinc3

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("sinc3_flow_bench", ROOT / "benches" / "sinc3_flow.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TT = "sky130_fd_sc_hd__tt_025C_1v80"
FF = "sky130_fd_sc_hd__ff_100C_1v95"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_design_area_of_the_final_report():
    assert bench.design_area(case("sinc3_flow_report.log")) == pytest.approx(13312)


def test_design_area_missing_repeated_or_garbled_fails():
    text = case("sinc3_flow_report.log")
    with pytest.raises(bench.ReportError):
        bench.design_area(text.split("Design area")[0])
    with pytest.raises(bench.ReportError):
        bench.design_area(text + "Design area 13000 um^2 45% utilization.\n")
    with pytest.raises(bench.ReportError):
        bench.design_area(text.replace("13312 um^2", "13312 mm^2"))


def test_final_report_reads_slow_and_fast_views():
    libraries = bench.flow.corner_libraries(case("sinc3_flow_report.log"))
    assert [pathlib.Path(path).name for path in libraries["slow"]] == ["sky130_fd_sc_hd__ss_n40C_1v60.lib"]
    assert [pathlib.Path(path).name for path in libraries["fast"]] == ["sky130_fd_sc_hd__ff_100C_1v95.lib"]


# ------------------------------------------------------------------------------
# Equivalence
# ------------------------------------------------------------------------------

def test_equivalence_proven():
    assert bench.equivalence_proven(case("sinc3_flow_equivalence.log")) == 1114


def test_unproven_points_fail():
    text = case("sinc3_flow_equivalence.log")
    unproven = text.replace("1114 are proven and 0 are unproven", "1112 are proven and 2 are unproven") \
                   .replace("  Equivalence successfully proven!\n", "")
    with pytest.raises(bench.ReportError, match="2 of 1114 points unproven"):
        bench.equivalence_proven(unproven)


def test_equivalence_missing_or_cut_short_fails():
    text = case("sinc3_flow_equivalence.log")
    with pytest.raises(bench.ReportError):
        bench.equivalence_proven(text.split("11. Executing EQUIV_STATUS")[0])
    with pytest.raises(bench.ReportError):
        bench.equivalence_proven(text.replace("  Equivalence successfully proven!\n", ""))
    with pytest.raises(bench.ReportError):
        bench.equivalence_proven(text.replace("1114 are proven", "0 are proven"))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_power_at_each_view():
    assert bench.total_power_uw(case("sinc3_flow_power_tt.log"), TT) == pytest.approx(5.3888)
    assert bench.total_power_uw(case("sinc3_flow_power_ff_hot.log"), FF) == pytest.approx(23.090)


def test_power_of_another_view_fails():
    with pytest.raises(bench.ReportError, match="not sky130_fd_sc_hd__tt_025C_1v80"):
        bench.total_power_uw(case("sinc3_flow_power_ff_hot.log"), TT)
    two_views = case("sinc3_flow_power_tt.log").replace(f"power libraries {TT}", f"power libraries {TT} {FF}")
    with pytest.raises(bench.ReportError):
        bench.total_power_uw(two_views, TT)


def test_power_table_missing_or_garbled_fails():
    text = case("sinc3_flow_power_tt.log")
    with pytest.raises(bench.ReportError):
        bench.total_power_uw(text.split("Group")[0], TT)
    with pytest.raises(bench.ReportError):
        bench.total_power_uw(text.replace("5.3888e-06 100.0%", "5.3888e-0x 100.0%"), TT)
    with pytest.raises(bench.ReportError, match="not the sum"):
        bench.total_power_uw(text.replace("5.3888e-06 100.0%", "4.3888e-06 100.0%"), TT)
    lines = text.splitlines(True)
    total = next(line for line in lines if line.startswith("Total"))
    with pytest.raises(bench.ReportError):
        bench.total_power_uw(text + total, TT)


def test_activity_from_the_vcd():
    assert bench.activity_annotated(case("sinc3_flow_power_tt.log")) == 3961


def test_pins_without_activity_fail():
    text = case("sinc3_flow_power_tt.log")
    with pytest.raises(bench.ReportError, match="12 pins without activity"):
        bench.activity_annotated(text.replace("unannotated     0", "unannotated    12"))
    with pytest.raises(bench.ReportError):
        bench.activity_annotated(text.replace("vcd          3961\n", ""))


def test_power_report_has_every_driver_annotated():
    assert bench.flow.unannotated_drivers(case("sinc3_flow_power_ff_hot.log")) == []


# ------------------------------------------------------------------------------
# Activity bench and workload
# ------------------------------------------------------------------------------

def test_activity_bench_counts():
    assert bench.bench_counts(case("sinc3_flow_activity.log")) == {
        "cycles": 4356, "words": 65, "word_sum": 124826}


def test_activity_bench_missing_or_unknown_word_fails():
    text = case("sinc3_flow_activity.log")
    with pytest.raises(bench.ReportError):
        bench.bench_counts(text.replace("word_sum = 124826", "word_sum = x"))
    with pytest.raises(bench.ReportError):
        bench.bench_counts(text.replace("words = 65\n", ""))
    with pytest.raises(bench.ReportError):
        bench.bench_counts(text + "words = 65\n")


def test_workload_matches_the_recorded_bench():
    rst_n, valid, ratio, dout = bench.workload()
    words, flags = sinc3.run(dout, valid, ratio, rst_n)
    assert {"cycles": dout.size, "words": int(flags.sum()), "word_sum": int(words[flags].sum())} \
        == bench.bench_counts(case("sinc3_flow_activity.log"))


def test_window_opens_on_a_settled_decimator():
    rst_n, valid, ratio, dout = bench.workload()
    _, flags = sinc3.run(dout, valid, ratio, rst_n)
    first = int(np.argmax(flags))
    assert first == bench.WINDOW_START - 1
    assert flags[bench.WINDOW_START:].sum() == bench.WINDOW_CYCLES // bench.RATIO
    assert 0.3 < np.mean(np.diff(dout[bench.WINDOW_START:]) != 0) < 0.7
