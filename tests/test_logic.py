# ==============================================================================
# test_logic.py : output parser of the logic bench
# ==============================================================================

import pytest

from benches import logic

BENCH_OUTPUT = """\
FAIL 281250.000 ns cycle 72 (after rise): valid = 1, expected 0
failures = 3
checks = 44867
/work/tb/dsm_ctrl_tb.sv:337: $finish called at 14456640625 (1ps)
"""

RESET_OUTPUT = """\
unknown at 16605.250 ns: dout x valid 0 int_rst 1 int_rstb 0
unknown_before_reset = 4
unknown_outputs = 1
"""


def test_known_text_gives_known_figures():
    assert logic.parse_figures(BENCH_OUTPUT, logic.BENCH_FIGURES) == {"failures": 3, "checks": 44867}
    assert logic.parse_figures(RESET_OUTPUT, logic.RESET_FIGURES) == {
        "unknown_before_reset": 4, "unknown_outputs": 1}


def test_a_name_inside_another_is_not_taken():
    # "unknown_outputs" must not be read from "unknown_outputs_x"
    text = "unknown_outputs_x = 7\nunknown_outputs = 0\nunknown_before_reset = 4\n"
    assert logic.parse_figures(text, logic.RESET_FIGURES)["unknown_outputs"] == 0


@pytest.mark.parametrize("missing", ["failures = 3\n", "checks = 44867\n"])
def test_missing_line_fails(missing):
    with pytest.raises(logic.BenchError, match="no line"):
        logic.parse_figures(BENCH_OUTPUT.replace(missing, ""), logic.BENCH_FIGURES)


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("", logic.BENCH_FIGURES)


@pytest.mark.parametrize("garbled", ["failures = 3x", "failures = -3", "failures = 3.0",
                                     "failures =", "failures = ", "failures=3", "failures = x"])
def test_garbled_number_fails(garbled):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_figures(BENCH_OUTPUT.replace("failures = 3", garbled), logic.BENCH_FIGURES)


def test_duplicate_fails_in_both_orders():
    for extra in ("failures = 0\n", "failures = 9\n"):
        with pytest.raises(logic.BenchError, match="2 times"):
            logic.parse_figures(extra + BENCH_OUTPUT, logic.BENCH_FIGURES)
        with pytest.raises(logic.BenchError, match="2 times"):
            logic.parse_figures(BENCH_OUTPUT + extra, logic.BENCH_FIGURES)


# ------------------------------------------------------------------------------
# Totals
# ------------------------------------------------------------------------------

RUNS = {"rtl": {"failures": 1, "checks": 10}, "gates": {"failures": 2, "checks": 10}}
RESET = {"unknown_before_reset": 4, "unknown_outputs": 0}


def test_totals_add_the_runs(capsys):
    logic.report(RUNS, RESET, 4)
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["failures = 3", "checks = 20", "unknown_outputs = 0"]


def test_a_run_without_checks_fails():
    with pytest.raises(logic.BenchError, match="gates run made no check"):
        logic.report(dict(RUNS, gates={"failures": 0, "checks": 0}), RESET, 4)


@pytest.mark.parametrize("before", [0, 3, 5])
def test_a_reset_test_not_from_unknown_states_fails(before):
    with pytest.raises(logic.BenchError, match="not from unknown states"):
        logic.report(RUNS, dict(RESET, unknown_before_reset=before), 4)


def test_more_unknown_outputs_than_outputs_fails():
    with pytest.raises(logic.BenchError, match="5 unknown outputs of 4"):
        logic.report(RUNS, dict(RESET, unknown_outputs=5), 4)
