# ==============================================================================
# test_crossings.py : figures read from signoff sim output
# ==============================================================================

import copy
import pathlib

import pytest

from benches import crossings

CASES = pathlib.Path(__file__).resolve().parent / "cases"
OTA1 = (CASES / "crossings_ota1_ss_hot.txt").read_text()
NOISE = (CASES / "crossings_noise_missed.txt").read_text()
BROKEN = (CASES / "crossings_broken.txt").read_text()
CORNERS = [crossing["name"] for crossing in crossings.CROSSINGS]
ROWS = {"noise": {"figure": "noise.input_uvrms", "max": 20, "unit": "uV"},
        "ota1_gain": {"figure": "ota1.gain_db", "min": 60, "unit": "dB"},
        "ota1_gbw_sigma": {"figure": "ota1.gbw_mhz", "samples": 30, "statistic": "sigma", "stretch": True}}


def every_crossing(run):
    return {corner: copy.deepcopy(run) | {"seconds": 1.0} for corner in CORNERS}


# ------------------------------------------------------------------------------
# Known input
# ------------------------------------------------------------------------------

def test_known_run():
    run = crossings.parse_run(OTA1, "ota1", "ss_hot")
    assert run["fault"] == ""
    assert len(run["figures"]) == 15
    assert run["figures"]["gain_db"] == "80.733"
    assert run["figures"]["out_swing_gain_db"] == "52.418"
    assert run["figures"]["fc"] == "3.8481e+05..4.9086e+06"
    assert run["figures"]["phc"] == "-96.569..-84.359"
    assert run["rows"]["ota1_gain"][0] == "met on the schematic"
    assert len(run["rows"]) == 5


def test_known_run_passes_in_table():
    runs = every_crossing(crossings.parse_run(OTA1, "ota1", "ss_hot"))
    lines, failures = crossings.bench_table("ota1", runs, ROWS)
    assert failures == []
    assert any(line.startswith("| gain_db | ota1_gain (at least 60 dB) | 80.733 pass |") for line in lines)
    assert any(line.startswith("| gbw_mhz |  | 3.3511 |") for line in lines)


def test_missed_row_fails():
    runs = every_crossing(crossings.parse_run(NOISE, "noise", "ff_hot_low_vdd"))
    _, failures = crossings.bench_table("noise", runs, ROWS)
    assert len(failures) == len(CORNERS)
    assert "row noise missed on the schematic, input_uvrms = 107.28" in failures[0]


def test_broken_run_is_a_failure():
    run = crossings.parse_run(BROKEN, "broken", "ss_hot")
    assert run["figures"] == {}
    assert run["fault"].startswith("ngspice: Error")
    _, failures = crossings.bench_table("broken", every_crossing(run), ROWS)
    assert len(failures) == len(CORNERS)


# ------------------------------------------------------------------------------
# Missing or garbled figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("gain_db=80.733", "gain_db=8O.733"),
    ("gain_db=80.733", "gain_db=80.733..."),
    ("gain_db=80.733, ", "gain_db=80.733,, "),
    ("gain_db=80.733", "gain_db 80.733"),
    ("cm_loop_phase1_mhz=1.1263", "cm_loop_phase1_mhz=1.1263 and 3 more"),
    ("pm_deg=95.641", "gain_db=95.641"),
])
def test_garbled_figure_fails(old, new):
    with pytest.raises(ValueError):
        crossings.parse_run(OTA1.replace(old, new), "ota1", "ss_hot")


@pytest.mark.parametrize("bench, corner", [("ota1", "ff_cold"), ("ota2", "ss_hot")])
def test_missing_summary_fails(bench, corner):
    with pytest.raises(ValueError):
        crossings.parse_run(OTA1, bench, corner)


def test_error_output_fails():
    with pytest.raises(ValueError):
        crossings.parse_run("SIGNOFF ERROR: there is no bench ota1\n", "ota1", "ss_hot")


def test_figure_printed_as_none_fails():
    runs = every_crossing(crossings.parse_run(OTA1, "ota1", "ss_hot"))
    runs["ff_cold"] = crossings.parse_run(OTA1.replace("gbw_mhz=3.3511", "gbw_mhz=none"), "ota1", "ss_hot")
    runs["ff_cold"]["seconds"] = 1.0
    assert runs["ff_cold"]["figures"]["gbw_mhz"] is None
    _, failures = crossings.bench_table("ota1", runs, ROWS)
    assert failures == ["ff_cold: gbw_mhz missing (printed at another crossing)"]


def test_figure_missing_at_one_crossing_fails():
    runs = every_crossing(crossings.parse_run(OTA1, "ota1", "ss_hot"))
    del runs["ss_hot"]["figures"]["gain_db"]
    lines, failures = crossings.bench_table("ota1", runs, ROWS)
    assert failures == ["ss_hot: gain_db missing (printed at another crossing)"]
    assert any(line.startswith("| gain_db | ota1_gain (at least 60 dB) | none |") for line in lines)
