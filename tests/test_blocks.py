# ==============================================================================
# test_blocks.py : block-run figures that set the loop model's parameters
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import swing  # noqa: E402

from model import noise  # noqa: E402


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_missing_figure_fails_with_its_name():
    with pytest.raises(RuntimeError, match="clkgen: no figure phase_us"):
        blocks.figures_of("gap_ns = 2.81\ndelay_ns = 1.525\n", ["gap_ns", "phase_us"], "clkgen")


def test_garbled_figure_fails_with_its_line():
    with pytest.raises(RuntimeError, match="garbled figure line 'phase_us = 1.9.46'"):
        blocks.figures_of("phase_us = 1.9.46\n", ["phase_us"], "clkgen")
    # a figure that ngspice could not compute reads as missing
    with pytest.raises(RuntimeError, match="no figure x1_pf"):
        blocks.figures_of("x1_pf = nan\n", ["x1_pf"], "loads")


# ------------------------------------------------------------------------------
# ngspice logs
# ------------------------------------------------------------------------------

def test_operating_point_that_fell_back_to_a_transient_one_fails():
    # ngspice-45 on a node with no DC path: every stepping fails, and the
    # transient op "finishes successfully" with exit code 0 and v(1) = 10 kV
    text = (CASES / "ngspice_op_fallback.log").read_text()
    with pytest.raises(RuntimeError, match="loads: 'Note: Transient op started'"):
        blocks.check_log(text, "loads")


def test_operating_point_found_by_gmin_stepping_passes():
    # the loads deck at ss_cold, whose operating point true gmin stepping finds
    blocks.check_log((CASES / "ngspice_op_gmin.log").read_text(), "loads")


@pytest.mark.parametrize("line", [
    "Note: Transient op finished successfully",
    "Error: Transient op failed, timestep too small",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20: trouble with node xint1.sum_p",
    "noise simulation(s) aborted",
    "Error: no such vector onoise_spectrum",
])
def test_failure_lines_fail(line):
    with pytest.raises(RuntimeError, match="noise"):
        blocks.check_log(f"Circuit: * noise\n{line}\nx1_cm_mv = -31.0\n", "noise")


def test_deck_run_refuses_a_fallen_back_operating_point(tmp_path, monkeypatch):
    text = (CASES / "ngspice_op_fallback.log").read_text()
    monkeypatch.setattr(blocks, "run", lambda command, folder, log: text + "x1_pf = 8.9\n")
    with pytest.raises(RuntimeError, match="Transient op started"):
        blocks.spice(tmp_path, "loads")


@pytest.mark.parametrize("offset", [-31.0, 99.9, -100.0])
def test_output_common_mode_near_vcm_passes(offset):
    blocks.check_common_mode(offset, "noise: x1", "run.log")


@pytest.mark.parametrize("offset", [-100.1, 412.0, -860.0, float("nan")])
def test_output_common_mode_far_from_vcm_fails(offset):
    with pytest.raises(RuntimeError, match="noise: x1 settled .* mV from vcm, a false operating point"):
        blocks.check_common_mode(offset, "noise: x1", "run.log")


# ------------------------------------------------------------------------------
# Wiring across the capacitors
# ------------------------------------------------------------------------------

def test_plate_coupling_is_the_mean_of_both_sides():
    # 300 + 80 fF between outp and sum_p, none between outn and sum_n
    case = (CASES / "extracted_integrator.spice").read_text()
    sides = (("sum_p", "outp"), ("sum_n", "outn"))
    assert blocks.plate_coupling(case, ["integrator"], sides) == pytest.approx(0.19)
    assert blocks.plate_coupling(case, ["integrator"], (("outp", "sum_p"),)) == pytest.approx(0.38)
    # outp to outn lies across no capacitor of integrator, only in amp
    assert blocks.plate_coupling(case, ["amp"], (("outp", "outn"),)) == pytest.approx(0.005)


def test_integrator2_schematic_holds_no_wiring_across_its_capacitors():
    # its estimated wire loads all go to vss
    text = (ROOT / "spice/integrator2_network.sp").read_text() + (ROOT / "spice/integrator2.sp").read_text()
    for sides in blocks.INTEGRATOR2_CAPS.values():
        assert blocks.plate_coupling(text, ["integrator2_network", "integrator2"], sides) == 0.0
    assert blocks.plate_coupling(text, ["integrator2"], (("sum_p", "vss"),)) == pytest.approx(0.03)


def test_missing_subcircuit_or_garbled_coupling_fails():
    case = (CASES / "extracted_integrator.spice").read_text()
    with pytest.raises(RuntimeError, match="no .subckt integrator1"):
        blocks.plate_coupling(case, ["integrator1"], (("sum_p", "outp"),))
    with pytest.raises(RuntimeError, match="unreadable capacitor line"):
        blocks.plate_coupling(case.replace("Cw2 outp sum_p 3e-13", "Cw2 outp sum_p 0.3pp"), ["integrator"],
                              (("sum_p", "outp"),))
    with pytest.raises(RuntimeError, match="unreadable capacitor line"):
        blocks.plate_coupling(case.replace("Cw2 outp sum_p 3e-13", "Cw2 outp sum_p 3e-13 m=2"), ["integrator"],
                              (("sum_p", "outp"),))


# ------------------------------------------------------------------------------
# Wires of the top level
# ------------------------------------------------------------------------------

def test_state_wires_come_from_the_top_level_netlist():
    # 50 fF on each side of x1, 20 fF on each side of x2, to vss
    wires = sorted(line.split()[1:] for line in blocks.state_wires().splitlines())
    assert wires == [["x1n", "0", "5.00000e-14"], ["x1p", "0", "5.00000e-14"],
                     ["x2n", "0", "2.00000e-14"], ["x2p", "0", "2.00000e-14"]]


@pytest.mark.parametrize("text, farads", [("50f", 50e-15), ("0.1p", 0.1e-12), ("2e-14", 2e-14), ("1meg", 1e6)])
def test_spice_values_take_their_suffix(text, farads):
    assert blocks.spice_value(text) == pytest.approx(farads)


def test_unreadable_spice_value_fails():
    with pytest.raises(RuntimeError, match="unreadable capacitance 50ff"):
        blocks.spice_value("50ff")


# ------------------------------------------------------------------------------
# Output range
# ------------------------------------------------------------------------------

def sweep_text(up_db, down_db=None, step=0.05):
    lines = []
    for polarity, sign, gains in (("up", 1, up_db), ("down", -1, down_db or up_db)):
        lines += [f"swing_{polarity} {sign * step * k:.4f} {10 ** (gain / 20):.6g}" for k, gain in enumerate(gains)]
    return "\n".join(lines) + "\n"


def test_limit_is_where_the_gain_falls_twenty_db():
    # 70 dB flat to 0.45 V, then 10 dB less every 50 mV: 50 dB is reached at
    # 0.55 V differential, 0.611 FS
    gains = [70.0] * 10 + [60.0, 50.0, 40.0, 30.0]
    assert swing.limit_fs(sweep_text(gains)) == pytest.approx(0.55 / 0.9)


def test_limit_takes_the_worse_polarity():
    # the down sweep falls from 70 to 45 dB between 0.45 and 0.5 V, so it
    # passes 50 dB at 0.49 V
    up = [70.0] * 10 + [60.0, 50.0, 40.0, 30.0]
    down = [70.0] * 10 + [45.0, 40.0, 30.0]
    assert swing.limit_fs(sweep_text(up, down)) == pytest.approx(0.49 / 0.9)


def test_sweep_that_never_drops_or_is_short_fails():
    with pytest.raises(swing.ReadError, match="stays within 20 dB"):
        swing.limit_fs(sweep_text([70.0] * 12))
    with pytest.raises(swing.ReadError, match="the down sweep holds 0 points"):
        swing.limit_fs(sweep_text([70.0] * 10 + [40.0]).split("swing_down")[0])
    with pytest.raises(swing.ReadError, match="not a positive number"):
        swing.limit_fs(sweep_text([70.0] * 10 + [40.0]).replace("swing_up 0.0500 3162.28", "swing_up 0.0500 -1"))


def test_drop_point_reads_the_gain_in_decibels():
    outputs = np.array([0.0, 1.0, 2.0])
    gains = np.array([1000.0, 1000.0, 10.0])
    # 40 dB at 2.0 V and 60 dB at 1.0 V: the 20 dB drop lies halfway
    assert swing.drop_point(outputs, gains) == pytest.approx(1.5)


# ------------------------------------------------------------------------------
# Noise feedback factor
# ------------------------------------------------------------------------------

def test_feedback_factor_reads_the_capacitors(tmp_path):
    (tmp_path / "caps.txt").write_text("cs1_pf = 2.00978\nci1_pf = 8.03912\n")
    assert noise.feedback_factor(tmp_path / "caps.txt") == pytest.approx(0.8, abs=1e-5)


def test_ktc_takes_cs1_from_the_capacitor_reading(tmp_path):
    (tmp_path / "caps.txt").write_text("cs1_pf = 2.10966\ncs1_across_pf = 0.099884\nci1_pf = 8.42056\n")
    assert noise.capacitor_reading(tmp_path / "caps.txt") == (2.10966, 8.42056)


@pytest.mark.parametrize("text", ["cs1_pf = 2.00978\n", "cs1_pf = 2.0\nci1_pf = 8,0\n", "cs1_pf = 0\nci1_pf = 8.0\n"])
def test_missing_or_garbled_capacitor_fails(tmp_path, text):
    (tmp_path / "caps.txt").write_text(text)
    with pytest.raises(ValueError, match="caps.txt"):
        noise.feedback_factor(tmp_path / "caps.txt")
    with pytest.raises(OSError):
        noise.feedback_factor(tmp_path / "absent.txt")


def test_derived_loads_follow_their_printed_formulas():
    figures = {"loads.x1_pf": 10.0, "loads.x2_pf": 3.0, "loads.sum1_pf": 11.5, "loads.sum2_pf": 2.0,
               "caps.ci1_pf": 8.0, "caps.cs1_pf": 2.0, "caps.ci2_pf": 1.0, "caps.cs2a_pf": 0.25, "caps.cs2b_pf": 0.5}
    values = {key: blocks.derived(formula, figures) for key, formula in blocks.DERIVED.items()}
    assert values == pytest.approx({"loads.load1_pf": 2.0, "loads.load2_pf": 2.0,
                                    "loads.cp1_pf": 1.5, "loads.cp2_pf": 0.25})
