# ==============================================================================
# test_model.py : loop model with its errors, SNDR and budget
# ==============================================================================

import dataclasses
import json
import math
import pathlib

import numpy as np
import pytest

from model import budget, loop, noise, parameters, spectrum
from model.parameters import Parameters

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def typical_figures():
    return json.loads((CASES / "model_figures_tt.json").read_text())


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

def test_ideal_model_is_the_loop_equations():
    tone = 0.7079 * np.sin(2 * np.pi * 27 * np.arange(4096) / 4096)
    assert np.array_equal(loop.simulate(tone, Parameters.ideal())[0], loop.run(tone)[0])
    x1, x2 = loop.step([0.0, 0.3], [0.0, -0.2], [1.0, -1.0], [0.5, 0.5], Parameters.ideal())
    assert x1 == pytest.approx([-0.125, 0.675])
    assert x2 == pytest.approx([-0.25, 0.2])


def test_ideal_loop_gives_the_quantization_figure():
    # the architecture gives 97 to 101 dB for the ideal loop
    result = budget.sndr_three_tones(Parameters.ideal(), seeds=None)
    assert result.bins == {100.0: 27, 250.0: 65, 440.0: 113}
    assert 96.0 <= result.worst_db <= 102.0
    assert result.worst_db == min(result.sndr_db.values())
    assert result.sndr_db[result.worst_hz] == result.worst_db


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_flicker_of_known_density_gives_its_analytic_band_noise():
    # 1/f density of 4e-10 V^2 at 1 Hz: 4e-10 ln(500) over 1 to 500 Hz, 49.9 uV.
    # A 65536-point record would lose the 44% below its lowest bins.
    freq = np.logspace(-1, 6, 71)
    flicker = math.sqrt(noise.band_power(freq, np.sqrt(4e-10 / freq))) * 1e6
    params = Parameters(flicker_uvrms=flicker)
    expected = math.sqrt(4e-10 * math.log(500)) * 1e6
    measured = budget.in_band_noise_uv(params, level=0.0, seed=1)
    assert 20 * math.log10(measured / expected) == pytest.approx(0.0, abs=0.5)
    assert budget.in_band_noise_uv(params, level=0.0, seed=None) < 0.1


def test_white_noise_in_the_time_series_reads_its_band_power():
    # a per-sample variance of P OSR puts P in band; OSR alone would read 24 dB low
    measured = budget.in_band_noise_uv(Parameters(ktc_uvrms=24.0, white_uvrms=18.0), seed=3)
    assert 20 * math.log10(measured / 30.0) == pytest.approx(0.0, abs=0.5)


# ------------------------------------------------------------------------------
# Finite gain
# ------------------------------------------------------------------------------

def test_forty_db_ota1_gain_acts_as_its_leak_predicts():
    # At A = 40 dB, p = g (1 + 1/(A beta_hold)) and g = 1/(1 + 1/(A beta)) give a
    # leak 1 - p = 0.00247. It moves the noise zero off DC, which adds
    # (5/3) (leak / (pi/OSR))^2 to the in-band noise, 0.28 dB. The 1-bit loop's
    # noise moves by 1.4 dB rms from run to run, so the mean over 48 runs is
    # held to 0.28 +/- 0.6 dB. The same leak lowers the signal gain to
    # 1 / (1 + r leak / (g a1)) exactly, held to 5% of its 0.50% loss.
    planted = Parameters(gain1_db=40.0, swing_gain1_db=40.0)
    first = loop.Model(planted).first
    g = 1 / (1 + 0.01 / first.beta)
    leak = 1 - g * (1 + 0.01 / first.beta_hold)
    assert leak == pytest.approx(0.00247, abs=1e-5)

    inputs, tones, bins = budget.tone_inputs(65536, np.arange(16) * 0.13)
    ideal_bits = loop.simulate(inputs, Parameters.ideal())[0]
    leaky_bits = loop.simulate(inputs, planted)[0]

    gain = 1 / (1 + 0.5 * leak / (g * 0.25))
    for k in range(3):
        ideal = spectrum.sndr_db(ideal_bits[:, k], bins[k])[1]
        leaky = spectrum.sndr_db(leaky_bits[:, k], bins[k])[1]
        assert (1 - leaky / ideal) == pytest.approx(1 - gain, rel=0.05)

    def total_noise(bits):
        return sum(spectrum.noise_power(bits[:, k], bins[k]) for k in range(len(tones)))

    drop = 10 * math.log10(total_noise(leaky_bits) / total_noise(ideal_bits))
    predicted = 10 * math.log10(1 + 5 / 3 * (leak / (np.pi / 256)) ** 2)
    assert predicted == pytest.approx(0.28, abs=0.01)
    assert drop == pytest.approx(predicted, abs=0.6)


def test_gain_over_swing_follows_the_square_law():
    assert 1 / loop.inverse_gain(80.0, 70.0, 0.0) == pytest.approx(1e4)
    assert 1 / loop.inverse_gain(80.0, 70.0, 0.8 / 0.9) == pytest.approx(10 ** 3.5)
    halfway = loop.inverse_gain(80.0, 70.0, 0.4 / 0.9)
    assert halfway == pytest.approx(1e-4 + (10 ** -3.5 - 1e-4) / 4)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def ss_cold_figures():
    return json.loads((CASES / "model_figures_ss_cold.json").read_text())


def test_settling_law_gives_the_step_bench_ninety_percent_time():
    figures = ss_cold_figures()
    first = loop.Model(parameters.from_figures(figures)).first
    ninety, _ = first.step_response(figures["step.step_fs"], figures["step.step_fs"])
    assert figures["step.slew_us"] / 2 <= ninety <= figures["step.slew_us"] * 2


# The law is held to the step of cycle 8. The first step after reset reads
# 2.5 times the law at ss_cold, because ota1's outputs then sit 0.48 V below
# vcm and the low output's cascode leaves saturation.
def test_settling_law_gives_the_step_bench_residual():
    figures = ss_cold_figures()
    first = loop.Model(parameters.from_figures(figures)).first
    _, residual = first.step_response(figures["step.steady_step_fs"], figures["step.steady_x1_fs"])
    bench = figures["step.steady_residual_mv"]
    assert bench / 2 <= residual <= bench * 2


def test_settling_error_slews_then_decays():
    # 1 FS at 1 FS/us with tau 0.1 us: slews 0.9 us, then 1.1 us of decay
    assert loop.settling_error(1.0, 1.0, 0.1, 2.0) == pytest.approx(0.1 * math.exp(-11))
    # small steps settle linearly from the start
    assert loop.settling_error(0.05, 1.0, 0.1, 0.5) == pytest.approx(0.05 * math.exp(-5))
    # a step too large to finish slewing keeps what it could not cover
    assert loop.settling_error(3.0, 1.0, 0.1, 2.0) == pytest.approx(1.0)


def test_slow_slewing_leaves_the_state_short_of_its_step():
    # The step of 0.42675 FS first kicks 2.645 times as far the wrong way
    # (Ci1 8, Cs1 2, Cp 0.5, load 0.4 pF), so the output must travel 1.5553 FS.
    # At 0.5 V/us it covers 1.0722 FS in 1.93 us and never reaches the linear
    # tail. Cs1 / (Ci1 + Cs1 + Cp) of the rest stays in x1.
    slow = Parameters(slew1_v_us=0.5, loop1_mhz=2.0)
    x1, _ = loop.step(0.0, 0.0, 1.0, -0.707, slow)
    short = 0.42675 * (1 + 64 / (8.4 * 2.5 + 8 * 0.4)) - 0.5 / 0.9 * 1.93
    assert x1 == pytest.approx(-0.42675 + 2 / 10.5 * short, rel=1e-4)


# ------------------------------------------------------------------------------
# Comparator, offset and swing
# ------------------------------------------------------------------------------

def test_comparator_offset_and_hysteresis_move_the_threshold():
    # 9 mV is 0.01 FS; hysteresis of 9 mV holds the last decision within 0.005 FS
    model = loop.Model(Parameters(comparator_offset_mv=9.0))
    assert model.decide(0.009, 1.0) == -1.0 and model.decide(0.011, 1.0) == 1.0
    model = loop.Model(Parameters(comparator_hysteresis_mv=9.0))
    assert model.decide(-0.004, 1.0) == 1.0 and model.decide(-0.006, 1.0) == -1.0
    assert model.decide(0.004, -1.0) == -1.0 and model.decide(0.006, -1.0) == 1.0


def test_ota1_offset_adds_to_the_input():
    x1, _ = loop.step(0.0, 0.0, 1.0, 0.5, Parameters(ota1_offset_mv=9.0))
    assert x1 == pytest.approx(0.25 * (0.51 - 1.0))


def test_states_clip_at_their_limits():
    x1, x2 = loop.step(0.9, 0.9, -1.0, 0.7, Parameters(x1_limit_fs=1.0, x2_limit_fs=0.95))
    assert x1 == pytest.approx(1.0) and x2 == pytest.approx(0.95)


# ------------------------------------------------------------------------------
# Worst tone
# ------------------------------------------------------------------------------

def test_worst_tone_is_the_lowest_in_either_order():
    assert spectrum.worst_tone({100.0: 88.0, 250.0: 91.5, 440.0: 90.0}) == (100.0, 88.0)
    assert spectrum.worst_tone({100.0: 91.5, 250.0: 90.0, 440.0: 88.0}) == (440.0, 88.0)
    assert spectrum.worst_tone({440.0: 89.0, 100.0: 92.0}) == (440.0, 89.0)
    assert spectrum.worst_tone({440.0: 92.0, 100.0: 89.0}) == (100.0, 89.0)
    with pytest.raises(ValueError):
        spectrum.worst_tone({})
    with pytest.raises(ValueError):
        spectrum.worst_tone({100.0: float("nan"), 250.0: 90.0})


def test_added_noise_lowers_the_sndr_by_its_share():
    # a tone alone with 1e-6 FS^2 added against its 0.125 FS^2 reads 50.97 dB
    tone = 0.5 * np.sin(2 * np.pi * 27 * np.arange(65536) / 65536)
    ratio, amplitude = spectrum.sndr_with_noise_db(tone + 1e-9 * np.cos(np.arange(65536)), 27, 1e-6)
    assert amplitude == pytest.approx(0.5, rel=1e-6)
    assert ratio == pytest.approx(10 * math.log10(0.125 / 1e-6), abs=0.01)
    with pytest.raises(ValueError):
        spectrum.sndr_with_noise_db(tone, 27, -1e-6)


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def test_figures_build_the_parameters():
    params = parameters.from_figures(typical_figures())
    assert params.corner == "tt"
    assert (params.a1, params.a2, params.r) == (0.25, 0.5, 0.5)
    assert params.gain1_db == 76.337 and params.swing_gain1_db == 74.52
    assert params.slew1_v_us == 2.0008 and params.loop2_mhz == 1.0462
    assert params.tail1_ua == 4.8188 and params.tail2_ua == 0.95711
    assert params.flicker_uvrms == 10.0 and params.ktc_uvrms == 5.7 and params.white_uvrms == 7.9


@pytest.mark.parametrize("key, value", [
    ("ota1.gain_db", None),
    ("ota1.gain_db", "76 dB"),
    ("noise.ktc_uvrms", float("nan")),
    ("caps.ci1_pf", -8.0),
    ("caps.ci1_across_pf", None),
    ("caps.cs1_across_pf", -0.1),
    ("loads.cp1_pf", None),
    ("loads.cp1_pf", 20.0),
    ("loads.cp1_pf", 10.2),
    ("loads.sum1_pf", None),
    ("step.slew_v_us", 0.0),
    ("step.slew2_v_us", 96.35),
    ("step.steady_residual_mv", None),
    ("tail.ota2_ua", None),
    ("comparator.offset_mv", True),
    ("corner", ""),
    ("clkgen.phase_us", None),
    ("clkgen.phase_us", 1.9464e-6),
    ("clkgen.phase_us", 2.5),
    ("loads.load1_pf", None),
    ("loads.load1_pf", "0.47 pF"),
    ("loads.load1_pf", -0.05),
    ("loads.load1_pf", 8.5),
    ("loads.load2_pf", None),
    ("loads.load2_pf", 1.2),
    ("loads.cp2_pf", None),
    ("loads.cp2_pf", 1.6),
    ("ota2.out_swing_gain_db", None),
    ("ota2.out_swing_gain_db", float("inf")),
    ("ota1.out_limit_fs", None),
    ("ota1.out_limit_fs", 2.5),
    ("ota2.out_limit_fs", float("nan")),
    ("noise.feedback", None),
    ("noise.feedback", 0.75),
    ("vdd", 3.3),
])
def test_missing_or_garbled_figure_fails(key, value):
    figures = typical_figures()
    if value is None:
        del figures[key]
    else:
        figures[key] = value
    with pytest.raises(ValueError, match=key.replace(".", r"\.")):
        parameters.from_figures(figures)


def test_every_parameter_comes_from_a_block_figure():
    # the ideal model's design values stand in for nothing that a run gives
    params = parameters.from_figures(typical_figures())
    assert params.phase_us == 1.9464 and params.load1_pf == 0.47 and params.load2_pf == 0.27
    assert params.cp2_pf == 0.07 and params.swing_gain2_db == 65.065
    assert (params.x1_limit_fs, params.x2_limit_fs) == (1.306, 1.386)
    floats = [field.name for field in dataclasses.fields(Parameters) if field.type is float]
    assert sorted(parameters.sources()) == sorted(floats)


def test_ota2_gain_falls_over_its_swing():
    # ota2's 1/A at x2 = SWING_FS is its swing gain, as ota1's is
    second = loop.Model(parameters.from_figures(typical_figures())).second
    assert 1 / loop.inverse_gain(second.gain_db, second.swing_gain_db, 0.8 / 0.9) == pytest.approx(10 ** (65.065 / 20))


def test_slew_rate_is_held_to_what_the_tail_current_gives():
    # Into Ci1 = 8 pF in series with Cs1 + Cp = 2.5 pF, beside 0.47 pF, each
    # output of ota1 sees 2.375 pF; ota2 sees 0.633 pF. The typical tails of
    # 4.82 and 0.957 uA give 2.03 and 1.51 V/us.
    params = parameters.from_figures(typical_figures())
    assert params.load1_total_pf == pytest.approx(0.47 + 8 * 2.5 / 10.5)
    assert params.slew1_bound_v_us == pytest.approx(4.8188 / 2.37476, rel=1e-4)
    assert params.slew2_bound_v_us == pytest.approx(0.95711 / (0.27 + 0.57 / 1.57), rel=1e-4)

    # ota2's tail ten times short, with the slew rate that it then gives, is taken
    figures = typical_figures() | {"tail.ota2_ua": 0.0957, "step.slew2_v_us": 0.0888}
    assert parameters.from_figures(figures).slew2_v_us == 0.0888

    for tail, slew in (("tail.ota1_ua", "step.slew_v_us"), ("tail.ota2_ua", "step.slew2_v_us")):
        figures = typical_figures()
        bound = figures[tail] / (params.load1_total_pf if tail == "tail.ota1_ua" else params.load2_total_pf)
        figures[slew] = 1.99 * bound
        parameters.from_figures(figures)
        figures[slew] = 2.01 * bound
        with pytest.raises(ValueError, match=slew.replace(".", r"\.")):
            parameters.from_figures(figures)


# ------------------------------------------------------------------------------
# Typical figures and budget
# ------------------------------------------------------------------------------

def test_typical_figures_give_about_90_db_on_any_seed_set():
    # noise of 5.7, 7.9 and 10 uV over 6 uV of quantization: 15 uV, 89.4 dB.
    # One seed's figure spreads by about 0.4 dB, so two disjoint sets of 34 or
    # more differ by 0.1 dB rms, and 0.3 dB is three times that.
    params = parameters.from_figures(typical_figures())
    first = budget.sndr_three_tones(params)
    second = budget.sndr_three_tones(params, seeds=range(1001, 1001 + len(budget.SEEDS)))
    assert len(budget.SEEDS) >= 34
    assert 87.5 <= first.worst_db <= 91.5
    assert abs(first.worst_db - second.worst_db) <= 0.3
    for hz in budget.TONES_HZ:
        assert first.sndr_db[hz] == pytest.approx(spectrum.power_mean_db(first.seeds_db[hz]))
        assert first.seeds_db[hz].size == len(budget.SEEDS)
        assert 0.1 < first.spread_db[hz] < 1.0


def printed(lines, name):
    values = [float(line.split(" = ")[1]) for line in lines if line.split(" = ")[0] == name]
    assert len(values) == 1, name
    return values[0]


@pytest.mark.parametrize("order", [1, -1])
def test_printed_sndr_is_the_power_mean_of_the_seeds(order):
    # 100 Hz has the higher arithmetic mean (88 dB) and the lower power mean
    # (82.60 dB, from noise of 1e-8 and 1.585e-10), so it is the worst tone
    seeds_db = {100.0: [80.0, 96.0][::order], 250.0: [85.0, 85.5][::order], 440.0: [90.0, 91.0][::order]}
    result = budget.three_tones(seeds_db, budget.tone_bins())
    lines = budget.sndr_lines(result)
    expected = -10 * math.log10((1e-8 + 10 ** -9.6) / 2)
    assert printed(lines, "sndr_db") == pytest.approx(expected, abs=0.005)
    assert printed(lines, "worst_tone_hz") == 100.0
    assert printed(lines, "sndr_spread_db") == pytest.approx(16 / math.sqrt(2), abs=0.005)
    assert printed(lines, "sndr_seeds") == 2
    assert printed(lines, "sndr_250hz_db") == pytest.approx(-10 * math.log10((10 ** -8.5 + 10 ** -8.55) / 2), abs=0.005)
    assert printed(lines, "sndr_440hz_spread_db") == pytest.approx(math.sqrt(0.5), abs=0.005)


def test_seed_set_must_be_distinct_and_not_empty():
    for seeds in ([], [3, 3]):
        with pytest.raises(ValueError):
            budget.sndr_three_tones(Parameters.ideal(), points=32768, seeds=seeds)


def test_budget_puts_each_term_in_its_own_line():
    params = Parameters(flicker_uvrms=12.0, ktc_uvrms=20.0)
    table = budget.error_budget(params, points=32768, phases=1)
    assert list(table) == ["quantization", "ktc", "sampled_white", "flicker", "distortion",
                           "settling", "comparator", "offset", "total"]
    assert table["flicker"] == pytest.approx(12.0, rel=1e-6)
    assert table["ktc"] == pytest.approx(20.0, rel=0.15)
    for term in ("sampled_white", "distortion", "settling", "comparator", "offset"):
        assert table[term] == 0.0
    assert table["total"] == pytest.approx(math.hypot(12.0, 20.0, table["quantization"]), rel=0.15)
    assert budget.budget_lines({"flicker": 12.0})[0] == "budget_flicker_uv = 12.00"
