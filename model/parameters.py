# ==============================================================================
# parameters.py : loop model parameters from block-run figures
# ==============================================================================

import dataclasses
import math

FULL_SCALE = 0.9        # V differential
SWING_FS = 0.8 / 0.9    # vcm +/- 0.4 V on each output, where the swing gain is taken
PHASE_US = 1.93         # integrating phase, half a period less the gaps

# No block run gives these. cp2 is the wiring and ota2 input at each summing
# node of integrator2. load1 and load2 are the loads on each output beyond
# the integrating capacitor, set so that the first move of each output the
# wrong way matches the step bench at ss_cold (2.75 and 1.0 times the step).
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

    # ota2 in its integrator, gain flat over its swing
    gain2_db:                   float = math.inf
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

# key: (field, lowest, highest), each bound inclusive
FIGURES = {
    "temp_c":                     ("temp_c",                  -60.0,  175.0),
    "vdd":                        ("vdd",                       1.0,    2.2),
    "ota1.gain_db":               ("gain1_db",                 20.0,  160.0),
    "ota1.out_swing_gain_db":     ("swing_gain1_db",           20.0,  160.0),
    "ota1.gbw_mhz":               (None,                        0.01, 1000.0),
    "ota1.loop_mhz":              ("loop1_mhz",                 0.01, 1000.0),
    "ota2.gain_db":               ("gain2_db",                 20.0,  160.0),
    "ota2.gbw_mhz":               (None,                        0.01, 1000.0),
    "ota2.loop_mhz":              ("loop2_mhz",                 0.01, 1000.0),
    # about three times the fastest that a tail gives, ota1's 3.2 V/us at ff_hot
    "step.slew_v_us":             ("slew1_v_us",                0.001,   10.0),
    "step.slew2_v_us":            ("slew2_v_us",                0.001,   10.0),
    "tail.ota1_ua":               ("tail1_ua",                  0.001,  100.0),
    "tail.ota2_ua":               ("tail2_ua",                  0.001,  100.0),
    "step.slew_us":               (None,                        0.0,   10.0),
    "step.step_fs":               (None,                       -2.0,    2.0),
    "step.residual_mv":           (None,                     -900.0,  900.0),
    # the step of cycle 8, from x1 = -0.43 FS with the common mode settled
    "step.steady_step_fs":        (None,                       -2.0,    2.0),
    "step.steady_x1_fs":          (None,                       -2.0,    2.0),
    "step.steady_residual_mv":    (None,                     -900.0,  900.0),
    "noise.ota_band_uvrms":       ("flicker_uvrms",             0.0, 1000.0),
    "noise.ota_sampled_white_uvrms": ("white_uvrms",            0.0, 1000.0),
    "noise.ktc_uvrms":            ("ktc_uvrms",                 0.0, 1000.0),
    "noise.white_nv":             (None,                        0.0, 1.0e4),
    "noise.tau_ns":               (None,                        0.0, 1.0e4),
    "comparator.offset_mv":       ("comparator_offset_mv",   -100.0,  100.0),
    "comparator.hysteresis_mv":   ("comparator_hysteresis_mv", -100.0, 100.0),
    "ota1_offset.offset_mv":      ("ota1_offset_mv",         -100.0,  100.0),
    "caps.cs1_pf":                ("cs1_pf",                    0.01, 100.0),
    "caps.ci1_pf":                ("ci1_pf",                    0.01, 100.0),
    "caps.cs2a_pf":               ("cs2a_pf",                   0.01, 100.0),
    "caps.cs2b_pf":               ("cs2b_pf",                   0.01, 100.0),
    "caps.ci2_pf":                ("ci2_pf",                    0.01, 100.0),
    "caps.cp1_pf":                ("cp1_pf",                    0.0,  100.0),
    "swing.x1_limit_fs":          ("x1_limit_fs",               0.1,    2.0),
    "swing.x2_limit_fs":          ("x2_limit_fs",               0.1,    2.0),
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

    if values["cp1_pf"] >= values["ci1_pf"] + values["cs1_pf"]:
        raise ValueError(f"block figure caps.cp1_pf = {values['cp1_pf']} exceeds Cs1 and Ci1 together")
    params = Parameters(corner=corner.strip(), **values)

    for key, slew, bound, tail, load in (
            ("step.slew_v_us", params.slew1_v_us, params.slew1_bound_v_us, "tail.ota1_ua", params.load1_total_pf),
            ("step.slew2_v_us", params.slew2_v_us, params.slew2_bound_v_us, "tail.ota2_ua", params.load2_total_pf)):
        if slew > SLEW_MARGIN * bound:
            raise ValueError(f"block figure {key} = {slew:.4g} exceeds {SLEW_MARGIN:g} times the {bound:.4g} V/us "
                             f"that {tail} = {figures[tail]:.4g} gives into {load:.4g} pF")
    return params
