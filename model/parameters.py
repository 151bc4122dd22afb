# ==============================================================================
# parameters.py : loop model parameters from block-run figures
# ==============================================================================

import dataclasses
import math

FULL_SCALE = 0.9            # V differential
SWING_FS = 0.8 / 0.9        # vcm +/- 0.4 V on each output, where the swing gain is taken
HALF_PERIOD_US = 0.5 / 0.256

# Design values of the ideal model and the tests. from_figures takes each
# from a block run at its corner.
PHASE_US = 1.93
CP2_PF = 0.1
LOAD1_PF = 0.4
LOAD2_PF = 0.25


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Figures of one corner for the loop model.

    An infinite gain, slew rate or loop bandwidth turns its error off, as does
    a zero offset or noise.
    """

    # capacitors per side (pF)
    cs1_pf:                     float = 2.0
    ci1_pf:                     float = 8.0
    cs2a_pf:                    float = 0.25
    cs2b_pf:                    float = 0.25
    ci2_pf:                     float = 1.0
    cp1_pf:                     float = 0.5
    cp2_pf:                     float = CP2_PF
    load1_pf:                   float = LOAD1_PF
    load2_pf:                   float = LOAD2_PF

    # ota1 in its integrator (dB, MHz, V/us differential)
    gain1_db:                   float = math.inf
    swing_gain1_db:             float = math.inf
    loop1_mhz:                  float = math.inf
    slew1_v_us:                 float = math.inf

    # ota2 in its integrator (dB, MHz, V/us differential)
    gain2_db:                   float = math.inf
    swing_gain2_db:             float = math.inf
    loop2_mhz:                  float = math.inf
    slew2_v_us:                 float = math.inf

    # tail current of each OTA (uA)
    tail1_ua:                   float = math.inf
    tail2_ua:                   float = math.inf

    # integrating phase (us)
    phase_us:                   float = PHASE_US

    # state limits (FS)
    x1_limit_fs:                float = math.inf
    x2_limit_fs:                float = math.inf

    # comparator, referred to x2 (mV differential)
    comparator_offset_mv:       float = 0.0
    comparator_hysteresis_mv:   float = 0.0

    # ota1 offset with charge injection, input-referred (mV differential)
    ota1_offset_mv:             float = 0.0

    # in-band input noise, 1 to 500 Hz (uV rms differential)
    ktc_uvrms:                  float = 0.0
    white_uvrms:                float = 0.0
    flicker_uvrms:              float = 0.0

    corner:                     str = "ideal"
    temp_c:                     float = 27.0
    vdd:                        float = 1.8

    @classmethod
    def ideal(cls):
        return cls()

    @property
    def a1(self):
        return self.cs1_pf / self.ci1_pf

    @property
    def a2(self):
        return (self.cs2a_pf + self.cs2b_pf) / self.ci2_pf

    @property
    def r(self):
        return self.cs2a_pf / (self.cs2a_pf + self.cs2b_pf)

    @property
    def load1_total_pf(self):
        return output_load(self.cs1_pf, self.ci1_pf, self.cp1_pf, self.load1_pf)

    @property
    def load2_total_pf(self):
        return output_load(self.cs2a_pf + self.cs2b_pf, self.ci2_pf, self.cp2_pf, self.load2_pf)

    @property
    def slew1_bound_v_us(self):
        return self.tail1_ua / self.load1_total_pf

    @property
    def slew2_bound_v_us(self):
        return self.tail2_ua / self.load2_total_pf


def output_load(cs, ci, cp, load):
    """Capacitance on each output while it integrates (pF): Ci in series with
    the summing node's Cs and Cp, beside the load beyond Ci."""
    return load + ci * (cs + cp) / (ci + cs + cp)


# ------------------------------------------------------------------------------
# Block-run figures
# ------------------------------------------------------------------------------
# An OTA slews its differential output at no more than its tail current over
# the load on each side, so a slew rate above twice that is a misread step.
SLEW_MARGIN = 2.0

# The noise bench reads Cs1 and Ci1 from the same netlist at the same corner,
# so its feedback factor must equal the one of the capacitor reading.
FEEDBACK_TOLERANCE = 1e-3

# key: (field, lowest, highest), each bound inclusive
FIGURES = {
    # the specification's operating range
    "temp_c":                     ("temp_c",                  -40.0,  125.0),
    "vdd":                        ("vdd",                       1.71,   1.89),

    # One folded-cascode stage gives no more than about 120 dB, and below
    # 20 dB the integrators' leak would exceed a tenth of each step.
    "ota1.gain_db":               ("gain1_db",                 20.0,  120.0),
    "ota1.out_swing_gain_db":     ("swing_gain1_db",           20.0,  120.0),
    "ota2.gain_db":               ("gain2_db",                 20.0,  120.0),
    "ota2.out_swing_gain_db":     ("swing_gain2_db",           20.0,  120.0),

    # A few uA into pF loads crosses unity well below 100 MHz.
    "ota1.gbw_mhz":               (None,                        0.01,  100.0),
    "ota1.loop_mhz":              ("loop1_mhz",                 0.01,  100.0),
    "ota2.gbw_mhz":               (None,                        0.01,  100.0),
    "ota2.loop_mhz":              ("loop2_mhz",                 0.01,  100.0),

    # about three times the fastest that a tail gives, ota1's 3.2 V/us at ff_hot
    "step.slew_v_us":             ("slew1_v_us",                0.001,   10.0),
    "step.slew2_v_us":            ("slew2_v_us",                0.001,   10.0),
    # tails of 1 to 7 uA, with room for a mis-sized device
    "tail.ota1_ua":               ("tail1_ua",                  0.001,  100.0),
    "tail.ota2_ua":               ("tail2_ua",                  0.001,  100.0),
    # a step lies within the half period, the full scale and the 1.8 V supply
    "step.slew_us":               (None,                        0.0,    HALF_PERIOD_US),
    "step.step_fs":               (None,                       -2.0,    2.0),
    "step.residual_mv":           (None,                     -900.0,  900.0),
    # the step of cycle 8, from x1 = -0.43 FS with the common mode settled
    "step.steady_step_fs":        (None,                       -2.0,    2.0),
    "step.steady_x1_fs":          (None,                       -2.0,    2.0),
    "step.steady_residual_mv":    (None,                     -900.0,  900.0),

    # terms of a few uV against the 20 uV row, densities of tens of nV/rtHz
    "noise.ota_band_uvrms":       ("flicker_uvrms",             0.0, 1000.0),
    "noise.ota_sampled_white_uvrms": ("white_uvrms",            0.0, 1000.0),
    "noise.ktc_uvrms":            ("ktc_uvrms",                 0.0, 1000.0),
    "noise.white_nv":             (None,                        0.0, 1.0e4),
    "noise.tau_ns":               (None,                        0.0, 1.0e4),
    "noise.feedback":             (None,                        0.0,    1.0),

    # a tenth of full scale, beyond any offset that these pairs can have
    "comparator.offset_mv":       ("comparator_offset_mv",   -100.0,  100.0),
    "comparator.hysteresis_mv":   ("comparator_hysteresis_mv", -100.0, 100.0),
    "ota1_offset.offset_mv":      ("ota1_offset_mv",         -100.0,  100.0),

    # The integrators' capacitors lie between 0.25 and 8 pF a side, so a
    # reading a decade outside them is a misread. A node reading holds its
    # integrating capacitor, and what is left of it is never negative.
    "caps.cs1_pf":                ("cs1_pf",                    0.025,  80.0),
    "caps.ci1_pf":                ("ci1_pf",                    0.025,  80.0),
    "caps.cs2a_pf":               ("cs2a_pf",                   0.025,  80.0),
    "caps.cs2b_pf":               ("cs2b_pf",                   0.025,  80.0),
    "caps.ci2_pf":                ("ci2_pf",                    0.025,  80.0),
    "caps.cs1_across_pf":         (None,                        0.0,    80.0),
    "caps.ci1_across_pf":         (None,                        0.0,    80.0),
    "caps.cs2a_across_pf":        (None,                        0.0,    80.0),
    "caps.cs2b_across_pf":        (None,                        0.0,    80.0),
    "caps.ci2_across_pf":         (None,                        0.0,    80.0),
    "loads.x1_pf":                (None,                        0.025,  80.0),
    "loads.x2_pf":                (None,                        0.025,  80.0),
    "loads.sum1_pf":              (None,                        0.025,  80.0),
    "loads.sum2_pf":              (None,                        0.025,  80.0),
    "loads.load1_pf":             ("load1_pf",                  0.0,    80.0),
    "loads.load2_pf":             ("load2_pf",                  0.0,    80.0),
    "loads.cp1_pf":               ("cp1_pf",                    0.0,    80.0),
    "loads.cp2_pf":               ("cp2_pf",                    0.0,    80.0),

    # p2 lies within clk's low half, less the gaps and the delayed edges
    "clkgen.phase_us":            ("phase_us",                  0.5 * HALF_PERIOD_US, HALF_PERIOD_US),

    # The outputs can't pass the rails, vcm +/- 0.9 V or 2 FS.
    "ota1.out_limit_fs":          ("x1_limit_fs",               0.1,    2.0),
    "ota2.out_limit_fs":          ("x2_limit_fs",               0.1,    2.0),
}


def _number(figures, key, lowest, highest):
    if key not in figures:
        raise ValueError(f"block figure {key} is missing")
    value = figures[key]
    if isinstance(value, bool):
        raise ValueError(f"block figure {key} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"block figure {key} is not a number: {value!r}") from None
    if not math.isfinite(value) or not lowest <= value <= highest:
        raise ValueError(f"block figure {key} = {value} lies outside {lowest} to {highest}")
    return value


def from_figures(figures):
    """Parameters of one corner from the block runs' figures (dict by key)."""
    corner = figures.get("corner")
    if not isinstance(corner, str) or not corner.strip():
        raise ValueError("block figure corner is missing or not a name")

    values = {}
    for key, (field, lowest, highest) in FIGURES.items():
        value = _number(figures, key, lowest, highest)
        if field:
            values[field] = value
    unset = [field.name for field in dataclasses.fields(Parameters)
             if field.type in (float, "float") and field.name not in values]
    if unset:
        raise ValueError(f"no block figure sets {', '.join(unset)}")

    # A parasitic or load as large as its integrating capacitors means the
    # node reading took in another capacitor.
    for key, field, limit, names in (
            ("loads.cp1_pf", "cp1_pf", values["ci1_pf"] + values["cs1_pf"], "Cs1 and Ci1 together"),
            ("loads.cp2_pf", "cp2_pf", values["ci2_pf"] + values["cs2a_pf"] + values["cs2b_pf"],
             "Cs2a, Cs2b and Ci2 together"),
            ("loads.load1_pf", "load1_pf", values["ci1_pf"], "Ci1"),
            ("loads.load2_pf", "load2_pf", values["ci2_pf"], "Ci2")):
        if values[field] >= limit:
            raise ValueError(f"block figure {key} = {values[field]:.4g} exceeds {names} ({limit:.4g} pF)")

    feedback = values["ci1_pf"] / (values["ci1_pf"] + values["cs1_pf"])
    if abs(figures["noise.feedback"] - feedback) > FEEDBACK_TOLERANCE:
        raise ValueError(f"block figure noise.feedback = {figures['noise.feedback']:.4g} differs from "
                         f"Ci1 / (Ci1 + Cs1) = {feedback:.4g} of the capacitor reading")
    params = Parameters(corner=corner.strip(), **values)

    for key, slew, bound, tail, load in (
            ("step.slew_v_us", params.slew1_v_us, params.slew1_bound_v_us, "tail.ota1_ua", params.load1_total_pf),
            ("step.slew2_v_us", params.slew2_v_us, params.slew2_bound_v_us, "tail.ota2_ua", params.load2_total_pf)):
        if slew > SLEW_MARGIN * bound:
            raise ValueError(f"block figure {key} = {slew:.4g} exceeds {SLEW_MARGIN:g} times the {bound:.4g} V/us "
                             f"that {tail} = {figures[tail]:.4g} gives into {load:.4g} pF")
    return params


def sources():
    """The block figure behind each field of Parameters, by field name."""
    return {field: key for key, (field, _, _) in FIGURES.items() if field}
