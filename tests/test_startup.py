# ==============================================================================
# test_startup.py : start-up times read from the startup bench records
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from benches import startup_post

ROOT = pathlib.Path(__file__).resolve().parents[1]
FINAL = {"vbp": 0.70, "vbpc": 0.55, "vbnc": 0.84, "vbn": 0.63, "vcmi": 0.56,
         "source": -0.5e-6, "sink": 0.5e-6, "core": 0.05}


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def ramp(ramp_s, tail_s, final=1.8, points=20001):
    time = np.linspace(0, ramp_s + tail_s, points)
    return time, final * np.minimum(time / ramp_s, 1)


def reference(final=1.8):
    """A .dc sweep as the deck writes it, from the top down, with flat values."""
    supply = np.arange(final + 0.02, min(final - 0.02, 1.69) - 1e-9, -1e-3)
    return supply, [supply] + [np.full(supply.size, FINAL[name]) for name in startup_post.OUTPUTS]


def settled_after(time, start_s, tau_s, final):
    """Zero until start_s, then an exponential approach with time constant tau_s."""
    return final * (1 - np.exp(-np.maximum(time - start_s, 0) / tau_s))


def write(path, first, signals):
    columns = []
    for signal in signals:
        columns += [first, signal]
    np.savetxt(path, np.column_stack(columns))


# ------------------------------------------------------------------------------
# Settling time of one output
# ------------------------------------------------------------------------------

def test_started_output_reads_zero():
    time, supply = ramp(10e-6, 150e-6)
    ref_supply, ref_values = reference()
    value = np.full(time.size, FINAL["vcmi"])
    assert startup_post.settling_time(time, supply, value, ref_supply, ref_values[5]) == 0


def test_known_exponential():
    # 1% of an exponential is 4.605 time constants after its start
    time, supply = ramp(10e-6, 150e-6)
    ref_supply, ref_values = reference()
    crossing = time[startup_post.crossing_index(supply)]
    value = settled_after(time, crossing, 2e-6, FINAL["vcmi"])
    found = startup_post.settling_time(time, supply, value, ref_supply, ref_values[5])
    assert found == pytest.approx(2e-6 * np.log(100), abs=0.02e-6)


def test_vcmi_never_settling_reads_whole_run():
    # a 100 us time constant is still 20% off at the end of the run
    time, supply = ramp(10e-6, 150e-6)
    ref_supply, ref_values = reference()
    value = settled_after(time, 5e-6, 100e-6, FINAL["vcmi"])
    found = startup_post.settling_time(time, supply, value, ref_supply, ref_values[5])
    assert found == pytest.approx(time[-1])
    assert found * 1e6 > 20


def test_ramp_ending_below_crossing_is_judged_from_its_end():
    time, supply = ramp(10e-6, 150e-6, final=1.65)
    ref_supply, ref_values = reference(final=1.65)
    end = time[np.flatnonzero(supply >= 1.65 - 1e-4)[0]]
    value = settled_after(time, end, 1e-6, FINAL["vcmi"])
    found = startup_post.settling_time(time, supply, value, ref_supply, ref_values[5])
    assert found == pytest.approx(1e-6 * np.log(100), abs=0.02e-6)


def test_band_follows_the_instantaneous_supply():
    # an output that tracks a sloped .dc curve exactly reads zero on a slow ramp
    time, supply = ramp(1e-3, 150e-6)
    ref_supply = np.arange(1.82, 1.69, -1e-3)
    curve = 0.5 + 0.2 * (ref_supply - 1.8)
    value = 0.5 + 0.2 * (supply - 1.8)
    assert startup_post.settling_time(time, supply, value, ref_supply, curve) == 0
    assert startup_post.settling_time(time, supply, np.full(time.size, 0.5), ref_supply, curve) > 20e-6


# ------------------------------------------------------------------------------
# Records and printed figures
# ------------------------------------------------------------------------------

def bench_folder(folder, vcmi_tau_s):
    ref_supply, ref_values = reference()
    write(folder / "reference.txt", ref_supply, ref_values)
    for _, name in startup_post.RAMPS:
        ramp_s = 10e-6 if "fast" in name else 1e-3
        time, supply = ramp(ramp_s, 150e-6)
        values = [settled_after(time, 0.9 * ramp_s, vcmi_tau_s if key == "vcmi" else 0.5e-6, FINAL[key])
                  for key in startup_post.OUTPUTS]
        write(folder / name, time, [supply] + values)


def run_post(folder):
    done = subprocess.run([sys.executable, str(ROOT / "benches/startup_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return done.returncode, dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)), done.stdout + done.stderr


def test_post_prints_vcmi_as_slowest(tmp_path):
    bench_folder(tmp_path, 100e-6)
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert float(figures["time_us"]) > 20
    assert float(figures["time_us"]) == max(float(figures["vcmi_fast_us"]), float(figures["vcmi_slow_us"]))
    assert figures["slowest_output"] == str(startup_post.OUTPUTS.index("vcmi") + 1)
    assert "slowest output: vcmi, slow ramp of 1000 us" in output
    assert max(float(figures[f"{name}_fast_us"]) for name in startup_post.OUTPUTS if name != "vcmi") < 20
    assert len(figures) <= 30


def test_post_started_bias_names_no_output(tmp_path):
    bench_folder(tmp_path, 1e-6)
    for _, name in startup_post.RAMPS:
        time, (supply, *_) = startup_post.read_record(tmp_path / name)
        write(tmp_path / name, time, [supply] + [np.full(time.size, FINAL[key]) for key in startup_post.OUTPUTS])
    code, figures, output = run_post(tmp_path)
    assert code == 0, output
    assert float(figures["time_us"]) == 0
    assert figures["slowest_output"] == "0"


def test_post_fails_on_a_missing_record(tmp_path):
    bench_folder(tmp_path, 1e-6)
    (tmp_path / "ramp_slow.txt").unlink()
    code, figures, _ = run_post(tmp_path)
    assert code != 0
    assert "time_us" not in figures


def test_record_with_a_column_short_fails(tmp_path):
    time, supply = ramp(10e-6, 10e-6, points=11)
    write(tmp_path / "ramp_fast.txt", time, [supply] * len(startup_post.OUTPUTS))
    with pytest.raises(ValueError):
        startup_post.read_record(tmp_path / "ramp_fast.txt")
