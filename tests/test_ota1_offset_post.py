# ==============================================================================
# test_ota1_offset_post.py : offset reader of the ota1 offset bench
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import ota1_offset_post as post  # noqa: E402

PERIOD = 1 / 256e3
CYCLES = 8
TIME = np.arange(0.0, CYCLES * PERIOD, 5e-9)
VDD = 1.8
VREF = 0.9


def feedback(cycle):
    """y of the deck: +1 in cycles 0 and 1, -1 in 2 and 3, and so on."""
    return 1.0 if (cycle // 2) % 2 == 0 else -1.0


def record(error, gain=0.25, start=0.4e-3, pattern=feedback, kick=0.0):
    """Columns of the deck for an integrator whose steps are gain (error - y vref).

    p2 is high from 52% to 98% of every cycle and at the start of the run, y
    changes 20 ns into each cycle, and x1 ramps to its new value during phase
    2. kick (V) is added to x1 in cycle 1 alone, as a reset release does.
    """
    cycle = np.floor(TIME / PERIOD).astype(int)
    offset = TIME / PERIOD - cycle
    clock = np.where(((offset > 0.52) & (offset < 0.98)) | (TIME < 0.02 * PERIOD), VDD, 0.0)

    y = np.array([pattern(k) for k in range(CYCLES)])
    changes = offset < 20e-9 / PERIOD
    level = np.where(y[np.where(changes, np.maximum(cycle - 1, 0), cycle)] > 0, VDD, 0.0)

    states = [0.0, start]
    for k in range(1, CYCLES):
        states.append(states[-1] + gain * (error - y[k] * VREF))
    states = np.array(states)
    progress = np.clip((offset - 0.52) / 0.3, 0.0, 1.0)
    x1 = np.where(cycle >= 1, states[cycle] + progress * (states[np.minimum(cycle + 1, CYCLES)] - states[cycle]), 0.0)
    x1 = x1 + np.where(cycle == 1, kick, 0.0)
    return {"time": TIME, "v(p2)": clock, "v(y)": level, "x1": x1,
            "vref_diff": np.full_like(TIME, VREF)}


def measure(wave):
    return post.offset(*post.cycle_samples(wave))


def write(path, wave):
    table = np.column_stack([wave[name] for name in post.COLUMNS])
    path.write_text(" ".join(post.COLUMNS) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                               for row in table) + "\n")


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [-1.85e-3, 0.0, 2.4e-3])
def test_offset_of_each_sign_is_read(error):
    value, gain = measure(record(error))
    assert value == pytest.approx(error, abs=1e-6)
    assert gain == pytest.approx(0.25, rel=1e-4)


def test_offset_is_divided_by_the_gain():
    # a gain of 0.2 doubles nothing: the drift shrinks with the steps
    value, gain = measure(record(1e-3, gain=0.2))
    assert value == pytest.approx(1e-3, rel=1e-3)
    assert gain == pytest.approx(0.2, rel=1e-4)


def test_reset_kick_before_the_window_is_ignored():
    value, _ = measure(record(1e-3, kick=5e-3))
    assert value == pytest.approx(1e-3, rel=1e-3)


def test_samples_follow_the_cycles():
    x1, y, _ = post.cycle_samples(record(0.0))
    assert x1[0] == 0.0 and x1[1] == pytest.approx(0.4e-3)
    assert list(y[:8]) == [1, 1, -1, -1, 1, 1, -1, -1]


def test_bench_prints_the_offset(tmp_path):
    write(tmp_path / "offset_wave.txt", record(-1.85e-3))
    done = subprocess.run([sys.executable, str(BENCHES / "ota1_offset_post.py"), str(tmp_path / "offset_wave.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["gain = 0.25", "offset_mv = -1.85"]


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------

def test_feedback_of_the_wrong_sign_fails():
    # x1 steps up where y is high, as with the DAC's references swapped
    wave = record(1e-3)
    wave["v(y)"] = VDD - wave["v(y)"]
    with pytest.raises(post.ReadError, match="gain"):
        measure(wave)


def test_unbalanced_feedback_fails():
    with pytest.raises(post.ReadError, match="measured cycles"):
        measure(record(1e-3, pattern=lambda cycle: 1.0))


def test_short_record_fails():
    wave = {name: values[TIME < 6 * PERIOD] for name, values in record(1e-3).items()}
    with pytest.raises(post.ReadError, match="rises"):
        post.cycle_samples(wave)


def test_missing_or_garbled_file_fails(tmp_path):
    script = [sys.executable, str(BENCHES / "ota1_offset_post.py")]
    done = subprocess.run(script + [str(tmp_path / "absent.txt")], capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""

    write(tmp_path / "offset_wave.txt", record(1e-3))
    text = (tmp_path / "offset_wave.txt").read_text()
    (tmp_path / "swapped.txt").write_text(text.replace("v(y) x1", "x1 v(y)", 1))
    (tmp_path / "garbled.txt").write_text(text.replace("e-", "e-x", 3))
    for name in ("swapped.txt", "garbled.txt"):
        done = subprocess.run(script + [str(tmp_path / name)], capture_output=True, text=True)
        assert done.returncode != 0 and done.stdout == ""
