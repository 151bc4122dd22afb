# ==============================================================================
# budget.py : model SNDR of three tones and error budget
# ==============================================================================

import dataclasses
import math

import numpy as np

from model import loop, spectrum
from model.parameters import FULL_SCALE, Parameters

TONES_HZ = (100.0, 250.0, 440.0)
AMPLITUDE = 0.7079          # -3 dBFS
POINTS = 65536
CLOCK = 256e3
SEED = 1
# starting phases of each tone in the budget, averaged to smooth the
# quantization noise, which moves by about 1.5 dB rms from run to run
BUDGET_PHASES = 8


def tone_bins(points=POINTS):
    """The exact FFT bin of each tone, by its nominal frequency."""
    return {hz: spectrum.coherent_bin(hz, points, CLOCK) for hz in TONES_HZ}


def tone_inputs(points=POINTS, phases=(0.0,)):
    """-3 dBFS tones, one a column, each tone at each phase, with their tones and bins."""
    cycles = np.arange(points)
    columns, tones, bins = [], [], []
    for phase in phases:
        for hz, tone_bin in tone_bins(points).items():
            columns.append(AMPLITUDE * np.sin(2 * np.pi * tone_bin * cycles / points + phase))
            tones.append(hz)
            bins.append(tone_bin)
    return np.column_stack(columns), tones, bins


def flicker_power(params):
    """Flicker noise over exactly 1 to 500 Hz, in FS^2."""
    return (params.flicker_uvrms * 1e-6 / FULL_SCALE) ** 2


def to_uv(power):
    """An in-band power in FS^2 as uV rms, a negative power as a negative rms."""
    return math.copysign(math.sqrt(abs(power)), power) * FULL_SCALE * 1e6


# ------------------------------------------------------------------------------
# SNDR of three tones
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class ThreeTones:
    sndr_db:  dict      # by tone (Hz)
    bins:     dict      # by tone (Hz)
    worst_hz: float
    worst_db: float


def sndr_three_tones(params, points=POINTS, seed=SEED):
    """SNDR of -3 dBFS tones near 100, 250 and 440 Hz and the worst of them.

    seed None leaves every noise source out, flicker noise included.
    """
    added = 0.0 if seed is None else flicker_power(params)
    cycles = np.arange(points)
    sndr, bins = {}, tone_bins(points)
    # one run a tone: a single record runs faster on floats than three on arrays
    for index, (hz, tone_bin) in enumerate(bins.items()):
        tone = AMPLITUDE * np.sin(2 * np.pi * tone_bin * cycles / points)
        bits, _, _ = loop.simulate(tone, params, noise_seed=None if seed is None else seed + index)
        sndr[hz] = spectrum.sndr_with_noise_db(bits, tone_bin, added, clock=CLOCK)[0]
    worst_hz, worst_db = spectrum.worst_tone(sndr)
    return ThreeTones(sndr, bins, worst_hz, worst_db)


def in_band_noise_uv(params, level=0.0, points=POINTS, seed=SEED):
    """In-band noise (uV rms) with a DC input and no tone, flicker included."""
    bits, _, _ = loop.simulate(np.full(points, float(level)), params, noise_seed=seed)
    power = spectrum.noise_power(bits, clock=CLOCK)
    if seed is not None:
        power += flicker_power(params)
    return to_uv(power)


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------
# Each term is one run with only its fields taken from the parameters; every
# run keeps the capacitors of the corner.
TERMS = {
    "ktc":           ("ktc_uvrms",),
    "sampled_white": ("white_uvrms",),
    "flicker":       ("flicker_uvrms",),
    "distortion":    ("gain1_db", "swing_gain1_db", "gain2_db", "x1_limit_fs", "x2_limit_fs"),
    "settling":      ("loop1_mhz", "slew1_v_us", "loop2_mhz", "slew2_v_us"),
    "comparator":    ("comparator_offset_mv", "comparator_hysteresis_mv"),
    "offset":        ("ota1_offset_mv",),
}
CIRCUIT = ("cs1_pf", "ci1_pf", "cs2a_pf", "cs2b_pf", "ci2_pf", "cp1_pf", "cp2_pf",
           "load1_pf", "load2_pf", "phase_us", "corner", "temp_c", "vdd")


def only(params, fields=()):
    """The ideal loop with the corner's capacitors and only `fields` of params."""
    kept = {name: getattr(params, name) for name in CIRCUIT + tuple(fields)}
    return Parameters(**kept)


def error_budget(params, points=POINTS, phases=BUDGET_PHASES, seed=SEED):
    """Equivalent in-band rms (uV) of each error term with only that term on.

    A term is the rise of the in-band noise and distortion over quantization
    alone, at the tone where it rises most, each tone averaged over `phases`
    starting phases. A term that lowers the noise reads negative. The total
    has every term on and is read at its worst tone.
    """
    inputs, tones, bins = tone_inputs(points, np.arange(phases) * 2 * np.pi / (3 * phases))

    def power_by_tone(setting):
        bits, _, _ = loop.simulate(inputs, setting, noise_seed=seed)
        powers = {hz: 0.0 for hz in TONES_HZ}
        for k, hz in enumerate(tones):
            powers[hz] += spectrum.noise_power(bits[:, k], bins[k], clock=CLOCK) / phases
        return {hz: power + flicker_power(setting) for hz, power in powers.items()}

    quantization = power_by_tone(only(params))
    budget = {"quantization": to_uv(max(quantization.values()))}
    for term, fields in TERMS.items():
        alone = power_by_tone(only(params, fields))
        budget[term] = to_uv(max(alone[hz] - quantization[hz] for hz in TONES_HZ))
    budget["total"] = to_uv(max(power_by_tone(params).values()))
    return budget


def budget_lines(budget):
    """The budget as the command prints it, one 'budget_<term>_uv = x' a line."""
    return [f"budget_{term}_uv = {value:.2f}" for term, value in budget.items()]
