# ==============================================================================
# test_dsm_ctrl_cosim.py : dsm_ctrl from its RTL acts as its RTL says
# ==============================================================================

import os
import pathlib
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/dsm_ctrl_cosim_tb.sp"
VDD = 1.8


def edges(time, signal, rising):
    high = signal > VDD / 2
    index = np.nonzero(high[1:] != high[:-1])[0]
    return np.array([time[i + 1] for i in index if high[i + 1] == rising])


def level_at(time, signal, when):
    return np.interp(when, time, signal) > VDD / 2


def run(tmp_path):
    assert (ROOT / "build/rtl/dsm_ctrl_cosim.spice").is_file(), "make rtl first"
    shutil.copy(DECK, tmp_path / "run.sp")
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "mismatched XSPICE/co-simulator" not in log, "d_cosim did not load the RTL"
    data = np.loadtxt(tmp_path / "cosim.txt")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in
                        enumerate(["clk", "rst_n", "y", "dout", "valid", "int_rst", "int_rstb"])}


def test_rtl_through_d_cosim(tmp_path):
    time, v = run(tmp_path)
    rises = edges(time, v["clk"], True)
    falls = edges(time, v["clk"], False)
    release = edges(time, v["rst_n"], True)[0]

    # release on the second rising edge after rst_n rises
    after = rises[rises > release]
    rstb_up = edges(time, v["int_rstb"], True)
    assert abs(rstb_up[0] - after[1]) < 2e-9
    # the bridges start low, so int_rst rises only 0.05 ns into the run
    settled = time[(time > 1e-6)][::50]
    settled = settled[np.min(np.abs(settled[:, None] - rises[None, :]), axis=1) > 20e-9]
    assert np.all(level_at(time, v["int_rst"], settled) != level_at(time, v["int_rstb"], settled))

    # valid on the 64th rising edge after the release
    valid_up = edges(time, v["valid"], True)
    assert abs(valid_up[0] - after[1 + 64]) < 2e-9

    # dout takes y on every falling edge out of reset
    for edge in falls[(falls > release + 1e-6) & (falls < 279e-6)]:
        assert level_at(time, v["dout"], edge + 20e-9) == level_at(time, v["y"], edge - 20e-9)

    # a reset pulse clears int_rstb and valid at once and dout stays low
    pulse = edges(time, v["rst_n"], False)[0]
    assert not level_at(time, v["int_rstb"], pulse + 20e-9)
    assert not level_at(time, v["valid"], pulse + 20e-9)
    assert not level_at(time, v["dout"], pulse + 1e-6)
