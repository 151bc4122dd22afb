# ==============================================================================
# test_step_post.py : slope reader of the step bench
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import step_post  # noqa: E402

TIME = np.arange(0.0, 11.72e-6, 2e-9)
PERIOD = 1 / 256e3
START, END = PERIOD + 1.96e-6, PERIOD + 3.9e-6


def clock(time=TIME):
    """p2 high from 1.96 to 3.9 us in each period, with 10 ns edges."""
    offset = np.mod(time, PERIOD)
    rise = np.clip((offset - 1.96e-6) / 10e-9 + 0.5, 0.0, 1.0)
    fall = np.clip((offset - 3.9e-6) / 10e-9 + 0.5, 0.0, 1.0)
    return 1.8 * (rise - fall)


def edge(direction, kick, rate, swing, ring=0.0, time=TIME):
    """A step in `direction` from 0: a jump of `kick` (V) the wrong way, a ramp
    at `rate` (V/us) that stops at `swing` (V) past the start, then a ringing
    of `ring` times the whole travel, with a 0.2 us period and a 0.3 us decay."""
    after = np.clip(time - START, 0.0, END - START)
    position = np.minimum(-kick + rate * 1e6 * after, swing)
    reached = START + (swing + kick) / (rate * 1e6)
    since = np.clip(time - reached, 0.0, None)
    position += ring * (swing + kick) * np.exp(-since / 0.3e-6) * np.sin(2 * np.pi * since / 0.2e-6)
    return direction * np.where(time >= START, position, 0.0)


def read(wave, direction):
    start, end = step_post.phase(TIME, clock())
    return step_post.slope(TIME, wave, start, end, direction)


# ------------------------------------------------------------------------------
# Slopes of known edges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [-1.0, 1.0])
def test_step_of_each_sign_reads_its_ramp(direction):
    # x1 at tt: a jump of 1.05 V the wrong way, then 2 V/us to 0.384 V past the start
    assert read(edge(direction, 1.05, 2.0, 0.384), direction) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("direction", [-1.0, 1.0])
def test_ringing_edge_reads_its_ramp(direction):
    # x2 at tt: the ringing goes back over the 70% and 30% levels of the
    # travel and up again, so only the first crossings belong to the edge
    wave = edge(direction, 0.22, 1.25, 0.224, ring=1.2)
    inside = (TIME > START) & (TIME < END)
    values = direction * wave[inside]
    for level in (-0.22 + 0.3 * 0.444, -0.22 + 0.7 * 0.444):
        assert step_post.crossings(TIME[inside], values, level).size >= 2
    assert read(wave, direction) == pytest.approx(1.25, rel=1e-3)


def test_slow_edge_that_ends_the_wrong_side_of_its_start_reads_its_ramp():
    # The faulted ota2 at ss_cold: x2 jumps 0.23 V up and falls at 0.089 V/us,
    # still 0.06 V above its start when the phase ends. A slope read from 30%
    # to 70% of the start-to-end change would cross only the jump.
    wave = edge(-1.0, 0.23, 0.089, 0.5)
    assert np.interp(END, TIME, wave) > 0.05
    assert read(wave, -1.0) == pytest.approx(0.089, rel=1e-3)


# ------------------------------------------------------------------------------
# Readings that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("wave", [
    edge(1.0, 0.0, 2.0, 0.384),     # the step rises where it must fall
    np.zeros(TIME.size),            # no step
    edge(-1.0, 0.3, 1e-4, 1.0),     # 0.2 mV of the step's own edge in the phase
])
def test_no_edge_in_the_step_direction_fails(wave):
    with pytest.raises(step_post.ReadError):
        read(wave, -1.0)


def test_direction_must_be_a_sign():
    with pytest.raises(step_post.ReadError):
        read(edge(-1.0, 1.05, 2.0, 0.384), -2.0)


def test_phase_needs_its_clock_edges():
    start, end = step_post.phase(TIME, clock())
    assert start == pytest.approx(START, abs=1e-12) and end == pytest.approx(END, abs=1e-12)
    with pytest.raises(step_post.ReadError):
        step_post.phase(TIME, clock(np.minimum(TIME, 5e-6)))
    with pytest.raises(step_post.ReadError):
        step_post.phase(TIME[TIME < START + 1e-6], clock()[TIME < START + 1e-6])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def write_wave(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run(path):
    return subprocess.run([sys.executable, str(BENCHES / "step_post.py"), str(path)],
                          capture_output=True, text=True)


def test_command_prints_both_slopes(tmp_path):
    rows = np.column_stack([TIME, clock(), edge(-1.0, 1.05, 2.0, 0.384), edge(-1.0, 0.22, 1.25, 0.224)])
    write_wave(tmp_path / "step_wave.txt", step_post.COLUMNS, rows)
    result = run(tmp_path / "step_wave.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["slew_v_us = 2", "slew2_v_us = 1.25"]


@pytest.mark.parametrize("case", ["missing", "columns", "nan", "wrong_way"])
def test_command_fails_without_a_figure(tmp_path, case):
    path = tmp_path / "step_wave.txt"
    columns = step_post.COLUMNS
    x2 = edge(-1.0, 0.22, 1.25, 0.224)
    if case == "columns":
        columns = ["time", "v(p2)", "x2", "x1"]
    elif case == "nan":
        x2 = x2.copy()
        x2[100] = np.nan
    elif case == "wrong_way":
        x2 = -x2
    if case != "missing":
        write_wave(path, columns, np.column_stack([TIME, clock(), edge(-1.0, 1.05, 2.0, 0.384), x2]))
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "step_post" in result.stderr
