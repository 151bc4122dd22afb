# ==============================================================================
# test_agreement.py : model against a record, level gap and step error
# ==============================================================================

import importlib
import json
import pathlib
import sys

import numpy as np
import pytest

from model import agreement, decoder, loop, parameters
from model.parameters import Parameters

CASES = pathlib.Path(__file__).resolve().parent / "cases"
START = decoder.VALID_CYCLE
LEVEL = 0.5


def ideal_record(x1=0.0, x2=0.0):
    return loop.run(LEVEL, cycles=decoder.RECORD_CYCLES, x1=x1, x2=x2)


def start_states(count, seed=5):
    return np.random.default_rng(seed).uniform(-0.3, 0.3, size=(count, 2))


def flipped_comparator_run(x1, x2, cycles, params):
    """The loop with y[n] = -sign(x2[n]), stepped by the model's own equations."""
    bits, first, second = [], [x1], [x2]
    for _ in range(cycles):
        bits.append(-1.0 if x2 >= 0 else 1.0)
        x1, x2 = (float(value) for value in loop.step(x1, x2, bits[-1], LEVEL, params))
        first.append(x1)
        second.append(x2)
    return np.array(bits), np.array(first), np.array(second)


def test_model_against_itself_reads_zero():
    params = parameters.from_figures(json.loads((CASES / "model_figures_tt.json").read_text()))
    bits, x1, x2 = loop.simulate(np.full(decoder.RECORD_CYCLES, LEVEL), params, x1=0.1, x2=-0.2)
    result = agreement.agreement(bits, x1, x2, START, LEVEL, params)
    assert result.levels.gap_pct == 0.0
    assert result.levels.parting is None
    assert result.step_error_pct < 1e-9
    assert result.levels.corrected_model == result.levels.corrected_transistors


def test_flipped_comparator_reads_far_outside_the_row():
    params = Parameters.ideal()
    bits, x1, x2 = ideal_record()
    model_bits, model_x1, _ = flipped_comparator_run(x1[START], x2[START], decoder.WINDOW_CYCLES, params)
    levels = agreement.level_gap(bits, x1, START, model_bits, model_x1)
    assert abs(levels.gap_pct) > 5.0
    assert levels.parting == START
    # the state-corrected levels both return the input, which is why they can't gate
    assert levels.corrected_model == pytest.approx(levels.corrected_transistors, abs=1e-9)


def test_doubled_a1_reads_100_percent_in_the_step_error():
    bits, x1, x2 = ideal_record()
    result = agreement.agreement(bits, x1, x2, START, LEVEL, Parameters(cs1_pf=4.0))
    assert result.step_error_x1_pct == pytest.approx(100.0, abs=1e-6)
    assert result.step_error_x2_pct == pytest.approx(0.0, abs=1e-9)
    assert result.step_error_pct == pytest.approx(100.0, abs=1e-6)


def test_doubled_a2_reads_100_percent_in_the_step_error():
    bits, x1, x2 = ideal_record()
    result = agreement.agreement(bits, x1, x2, START, LEVEL, Parameters(ci2_pf=0.5))
    assert result.step_error_x2_pct == pytest.approx(100.0, abs=1e-6)
    assert result.step_error_x1_pct == pytest.approx(0.0, abs=1e-9)


def test_planted_input_error_reads_its_size_from_every_start_state():
    # +0.3% FS at the input is ota1_offset_mv = 2.7; the design review gives
    # 0.24 to 0.43% over 2000 start states
    planted = Parameters(ota1_offset_mv=2.7)
    gaps = []
    for x1, x2 in start_states(12):
        bits, states1, states2 = ideal_record(x1, x2)
        gaps.append(agreement.compare_levels(bits, states1, states2, START, LEVEL, planted).gap_pct)
        assert agreement.step_error(bits, states1, states2, START, LEVEL, planted) < 1.0
    assert all(0.15 <= gap <= 0.45 for gap in gaps), gaps


def test_ideal_model_against_ideal_records_reads_zero():
    for x1, x2 in start_states(4, seed=9):
        bits, states1, states2 = ideal_record(x1, x2)
        result = agreement.agreement(bits, states1, states2, START, LEVEL, Parameters.ideal())
        assert result.levels.gap_pct == 0.0 and result.step_error_pct == 0.0


def test_input_may_be_given_per_cycle():
    bits, x1, x2 = ideal_record()
    scalar = agreement.agreement(bits, x1, x2, START, LEVEL, Parameters(cs1_pf=4.0))
    per_cycle = agreement.agreement(bits, x1, x2, START, np.full(bits.size, LEVEL),
                                    Parameters(cs1_pf=4.0))
    assert per_cycle == scalar


@pytest.mark.parametrize("change", ["start_zero", "short", "bad_bit", "nan_state", "short_input"])
def test_broken_record_fails(change):
    bits, x1, x2 = ideal_record()
    start, level = START, LEVEL
    if change == "start_zero":
        start = 0
    elif change == "short":
        bits, x1, x2 = bits[:150], x1[:151], x2[:151]
    elif change == "bad_bit":
        bits = bits.copy()
        bits[100] = 0.0
    elif change == "nan_state":
        x2 = x2.copy()
        x2[120] = np.nan
    elif change == "short_input":
        level = np.full(100, LEVEL)
    with pytest.raises(ValueError):
        agreement.agreement(bits, x1, x2, start, level, Parameters.ideal())


# ------------------------------------------------------------------------------
# Level and power of the agreement's own record
# ------------------------------------------------------------------------------

def bench():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
    return importlib.import_module("agreement")


def test_power_is_averaged_over_the_decoding_window():
    deck = (pathlib.Path(__file__).resolve().parents[1] / "benches" / "dc.sp").read_text()
    start, end = bench().power_window(deck)
    assert start == pytest.approx(decoder.VALID_CYCLE / 256e3, abs=1e-12)
    assert end == pytest.approx(decoder.RECORD_CYCLES / 256e3, abs=1e-12)


def test_power_line_is_read():
    assert bench().read_power("x\npower_uw = 2.63914e+01\ny\n") == pytest.approx(26.3914)


@pytest.mark.parametrize("log", ["no power here\n", "power_uw = 1\npower_uw = 2\n",
                                 "power_uw = nan\n", "power_uw = -3\n", "power_uw = 0\n"])
def test_missing_or_wrong_power_fails(log):
    with pytest.raises(SystemExit):
        bench().read_power(log)
