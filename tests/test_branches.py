# ==============================================================================
# test_branches.py : ota1's devices by terminals and its branch readings
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import branches  # noqa: E402
import ota1  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "ota1_devices.spice").read_text()
PERIOD = 1 / 256e3


def without(text, *names):
    """The case with the instance lines of `names` left out."""
    return "\n".join(line for line in text.splitlines() if not line.split() or line.split()[0] not in names)


# ------------------------------------------------------------------------------
# Devices by their terminals
# ------------------------------------------------------------------------------

def test_devices_of_ota1_gather_fingers_of_either_orientation():
    devices = branches.ota1_devices(CASE, "ota1")
    assert devices["MC1"].fingers == ("X6", "X7")
    assert devices["MC2"].fingers == ("X4", "X5")
    assert devices["MN1"].fingers == ("X2", "X3")
    assert devices["MN2"].fingers == ("X0", "X1")
    assert (devices["MC1"].other, devices["MN2"].end) == ("fn", "fp")


def test_tail_is_found_through_the_pair_and_not_among_the_sources():
    # MS1, MS2 and MT1 all have their gate on vbp and an end on vdd
    tail = branches.ota1_devices(CASE, "ota1")["MT1"]
    assert tail.fingers == ("X15", "X16")
    assert tail.end == "t1"


def test_devices_of_the_flattened_integrator_keep_its_inner_names():
    devices = branches.ota1_devices(CASE, "integrator1")
    assert {role: device.fingers for role, device in devices.items()} == {
        "MC1": ("XM2",), "MC2": ("XM3",), "MN1": ("XM0",), "MN2": ("XM1",), "MT1": ("XM7",)}
    assert devices["MN1"].end == "xota_fn"


def test_missing_device_fails_with_its_role():
    with pytest.raises(branches.ReadError, match="ota1: MC1 is the nfet with an end on outn, gate vbnc, "
                                                  "and 0 such devices were found"):
        branches.ota1_devices(without(CASE, "X6", "X7"), "ota1")


def test_device_found_twice_fails():
    # a sink finger of another length on the same nets is a second device
    text = CASE.replace("X3 vss cmc fn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=10",
                        "X3 vss cmc fn vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=5")
    with pytest.raises(branches.ReadError, match="MN1 .* 2 such devices"):
        branches.ota1_devices(text, "ota1")


def test_second_pair_device_on_the_folding_node_fails():
    text = CASE.replace(".ends ota1", "X25 fn vcm tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=5 l=2\n.ends ota1")
    with pytest.raises(branches.ReadError, match="MP1 .* 2 such devices"):
        branches.ota1_devices(text, "ota1")


def test_missing_cell_fails():
    with pytest.raises(branches.ReadError, match="no .subckt ota2"):
        branches.ota1_devices(CASE, "ota2")


# ------------------------------------------------------------------------------
# Readings at the operating point
# ------------------------------------------------------------------------------

def test_reading_lines_name_each_finger_in_ngspice_terms():
    devices = branches.ota1_devices(CASE, "integrator1")
    lines = branches.reading_lines(devices, "xint1").splitlines()
    assert lines[:2] == ["let reading = @m.xint1.xm2.msky130_fd_pr__nfet_01v8[id]",
                         'echo "reading xint1.xm2 $&reading"']
    assert len(lines) == 10


def log(values):
    return "".join(f"reading xota.{name} {value}\n" for name, value in values.items())


VALUES = {"x6": 1.2e-6, "x7": 1.3e-6, "x4": 1.25e-6, "x5": 1.25e-6, "x2": 2.5e-6, "x3": 2.6e-6,
          "x0": 2.55e-6, "x1": 2.45e-6, "x15": 2.4e-6, "x16": 2.6e-6}


def test_fingers_add_up_to_each_device():
    currents = branches.readings_of("gain_db = 76.3\n" + log(VALUES), branches.ota1_devices(CASE, "ota1"), "xota")
    assert currents["MC1"] == pytest.approx(2.5e-6)
    assert currents["MN1"] == pytest.approx(5.1e-6)
    assert currents["MT1"] == pytest.approx(5.0e-6)


@pytest.mark.parametrize("value, message", [
    ("nan", "MN2 .*reads nan"),
    ("", "reads '', not a number"),
    ("1.2.3e-6", "reads '1.2.3e-6', not a number"),
])
def test_reading_that_is_no_number_fails(value, message):
    with pytest.raises(branches.ReadError, match=message):
        branches.readings_of(log(VALUES | {"x1": value}), branches.ota1_devices(CASE, "ota1"), "xota")


def test_missing_reading_fails():
    values = {name: value for name, value in VALUES.items() if name != "x16"}
    with pytest.raises(branches.ReadError, match=r"no reading of MT1 \(xota.x16\)"):
        branches.readings_of(log(values), branches.ota1_devices(CASE, "ota1"), "xota")


def test_reading_twice_fails():
    with pytest.raises(branches.ReadError, match="xota.x6 is read twice"):
        branches.readings_of(log(VALUES) + "reading xota.x6 1e-6\n", branches.ota1_devices(CASE, "ota1"), "xota")


@pytest.mark.parametrize("sinks", [(5.5e-6, 5.6e-6), (5.6e-6, 5.5e-6)])
def test_sink_ratio_takes_the_smaller_sink(sinks):
    currents = {"MC1": 3e-6, "MC2": 3e-6, "MN1": sinks[0], "MN2": sinks[1], "MT1": 5e-6}
    figures = branches.balance_figures(currents)
    assert figures["sink_tail_ratio"] == pytest.approx(1.1)
    assert figures["mn1_ua"] == pytest.approx(sinks[0] * 1e6)
    assert figures["mt1_ua"] == pytest.approx(5.0)


def test_tail_that_carries_nothing_fails():
    with pytest.raises(branches.ReadError, match="tail MT1 carries 0.0 A"):
        branches.balance_figures({"MC1": 3e-6, "MC2": 3e-6, "MN1": 5e-6, "MN2": 5e-6, "MT1": 0.0})


# ------------------------------------------------------------------------------
# Lowest branch current during the step
# ------------------------------------------------------------------------------

DEVICES = branches.ota1_devices(CASE, "integrator1")
COLUMNS = branches.record_columns(DEVICES, "xint1")
TIME = np.arange(0.0, 9.03 * PERIOD, 2e-9)


def clock(time=TIME):
    """p2 high from 0.503 to 0.997 of each period, with 2 ns edges."""
    offset = np.mod(time, PERIOD) / PERIOD
    return 1.8 * (np.clip((offset - 0.503) * PERIOD / 2e-9, 0, 1) - np.clip((offset - 0.997) * PERIOD / 2e-9, 0, 1))


def dip(depth, start, time=TIME):
    """A current of 2.5 uA that falls by `depth` for 0.4 us from `start`, with 50 ns slopes."""
    fall = np.clip((time - start) / 50e-9, 0, 1) - np.clip((time - start - 0.4e-6) / 50e-9, 0, 1)
    return 2.5e-6 - depth * fall


def record(mc1, mc2, tail):
    return dict(zip(COLUMNS, [TIME, clock(), mc1, mc2, tail]))


STEADY = 8.55 * PERIOD   # inside the ninth integrating phase
FIRST = 1.55 * PERIOD    # inside the second, after the reset


@pytest.mark.parametrize("steered", ["MC1", "MC2"])
def test_steered_branch_gives_the_minimum_on_either_side(steered):
    currents = {"MC1": dip(0.0, STEADY), "MC2": dip(0.0, STEADY)}
    currents[steered] = dip(2.0e-6, STEADY)
    figures = branches.step_figures(record(currents["MC1"], currents["MC2"], np.full(TIME.size, 5e-6)),
                                    DEVICES, "xint1")
    assert figures[f"{steered.lower()}_min_ua"] == pytest.approx(0.5)
    assert figures["branch_min_pct"] == pytest.approx(10.0)


def test_only_the_steady_step_counts():
    # the first step after the reset cuts the branch off, the steady one keeps 1 uA
    mc1 = dip(2.5e-6, FIRST) + dip(1.5e-6, STEADY) - 2.5e-6
    figures = branches.step_figures(record(mc1, dip(0.0, STEADY), np.full(TIME.size, 5e-6)), DEVICES, "xint1")
    assert figures["mc1_min_ua"] == pytest.approx(1.0)
    assert figures["branch_min_pct"] == pytest.approx(20.0)


def test_share_is_of_the_tail_at_the_same_instant():
    tail = np.where((TIME > STEADY) & (TIME < STEADY + 0.5e-6), 4e-6, 5e-6)
    figures = branches.step_figures(record(dip(2.0e-6, STEADY), dip(0.0, STEADY), tail), DEVICES, "xint1")
    assert figures["step_tail_ua"] == pytest.approx(4.0)
    assert figures["branch_min_pct"] == pytest.approx(12.5)


def test_record_that_ends_before_the_steady_step_fails():
    short = TIME < 7 * PERIOD
    wave = {name: values[short] for name, values in record(dip(0, STEADY), dip(0, STEADY),
                                                           np.full(TIME.size, 5e-6)).items()}
    with pytest.raises(branches.ReadError, match="p2 rises 7 times, the phase needs 9"):
        branches.step_figures(wave, DEVICES, "xint1")


def write(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_record_is_read_by_its_column_names(tmp_path):
    wave = record(dip(2.0e-6, STEADY), dip(0.0, STEADY), np.full(TIME.size, 5e-6))
    write(tmp_path / "branch_wave.txt", COLUMNS, np.column_stack(list(wave.values())))
    read = branches.read_record(tmp_path / "branch_wave.txt", DEVICES, "xint1")
    assert branches.step_figures(read, DEVICES, "xint1")["branch_min_pct"] == pytest.approx(10.0, rel=1e-4)


def test_record_without_a_device_fails(tmp_path):
    wave = record(dip(2.0e-6, STEADY), dip(0.0, STEADY), np.full(TIME.size, 5e-6))
    del wave[COLUMNS[-1]]
    write(tmp_path / "branch_wave.txt", list(wave), np.column_stack(list(wave.values())))
    with pytest.raises(branches.ReadError, match="the columns must be"):
        branches.read_record(tmp_path / "branch_wave.txt", DEVICES, "xint1")


def test_record_with_a_missing_value_fails(tmp_path):
    wave = record(dip(2.0e-6, STEADY), dip(0.0, STEADY), np.full(TIME.size, 5e-6))
    wave[COLUMNS[2]][100] = np.nan
    write(tmp_path / "branch_wave.txt", COLUMNS, np.column_stack(list(wave.values())))
    with pytest.raises(branches.ReadError, match="finite columns"):
        branches.read_record(tmp_path / "branch_wave.txt", DEVICES, "xint1")


# ------------------------------------------------------------------------------
# Step deck
# ------------------------------------------------------------------------------

def test_step_deck_runs_the_step_circuit_for_whole_cycles(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = ota1.step_deck(DEVICES)
    assert deck.count("\n.control\n") == 1
    assert "integrator1.sp" not in deck
    assert "\nxint1     vdd 0 inp_int inn_int" in deck
    assert ".csparam stop = {9 * period + 0.1u}" in deck
    assert "save v(p2) @m.xint1.xm2.msky130_fd_pr__nfet_01v8[id] @m.xint1.xm3.msky130_fd_pr__nfet_01v8[id] " \
           "@m.xint1.xm7.msky130_fd_pr__pfet_01v8[id]\n" in deck
