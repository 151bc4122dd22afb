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
# Noise seeds of the SNDR. One seed's figure moves by about 0.4 dB, so the
# power mean of 40 is held to about 0.07 dB.
SEEDS = tuple(range(1, 41))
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
    sndr_db:    dict    # by tone (Hz), power mean over the seeds
    spread_db:  dict    # by tone (Hz), standard deviation of the seeds' figures
    seeds_db:   dict    # by tone (Hz), one figure a seed
    bins:       dict    # by tone (Hz)
    worst_hz:   float
    worst_db:   float


def three_tones(seeds_db, bins):
    """Each tone's SNDR as the power mean of its seeds' figures, and the worst tone.

    The power mean is the SNDR of the mean noise-and-distortion power, each
    seed's taken against its own tone.
    """
    sndr, spread, figures = {}, {}, {}
    for hz, values in seeds_db.items():
        figures[hz] = np.asarray(values, dtype=float)
        sndr[hz] = spectrum.power_mean_db(figures[hz])
        spread[hz] = float(np.std(figures[hz], ddof=1)) if figures[hz].size > 1 else 0.0
    worst_hz, worst_db = spectrum.worst_tone(sndr)
    return ThreeTones(sndr, spread, figures, dict(bins), worst_hz, worst_db)


def sndr_three_tones(params, points=POINTS, seeds=SEEDS):
    """SNDR of -3 dBFS tones near 100, 250 and 440 Hz over a set of noise seeds.

    Every tone runs once with each seed, all side by side in one vector, and
    each column's noise comes from its own seed and tone. seeds None leaves
    every noise source out, flicker included, and runs each tone once.
    """
    inputs, tones, bins = tone_inputs(points)
    seeds_db = {hz: [] for hz in tones}
    if seeds is None:
        # one run a tone: a single record runs faster on floats than three on arrays
        for k, hz in enumerate(tones):
            bits, _, _ = loop.simulate(inputs[:, k], params)
            seeds_db[hz].append(spectrum.sndr_db(bits, bins[k], clock=CLOCK)[0])
        return three_tones(seeds_db, dict(zip(tones, bins)))

    seeds = [int(seed) for seed in seeds]
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError(f"the noise seeds must be distinct, and there must be some: {seeds}")
    column_seeds = [(seed, k) for k in range(len(tones)) for seed in seeds]
    bits, _, _ = loop.simulate(np.repeat(inputs, len(seeds), axis=1), params, column_seeds=column_seeds)
    added = flicker_power(params)
    for column, (_, k) in enumerate(column_seeds):
        seeds_db[tones[k]].append(spectrum.sndr_with_noise_db(bits[:, column], bins[k], added, clock=CLOCK)[0])
    return three_tones(seeds_db, dict(zip(tones, bins)))


def sndr_lines(result):
    """The SNDR as the command prints it, each tone first and the worst last."""
    lines = []
    for hz in sorted(result.sndr_db):
        lines.append(f"sndr_{hz:.0f}hz_db = {result.sndr_db[hz]:.2f}")
        lines.append(f"sndr_{hz:.0f}hz_spread_db = {result.spread_db[hz]:.2f}")
    lines.append(f"sndr_seeds = {len(result.seeds_db[result.worst_hz])}")
    lines.append(f"worst_tone_hz = {result.worst_hz:.0f}")
    lines.append(f"sndr_spread_db = {result.spread_db[result.worst_hz]:.2f}")
    lines.append(f"sndr_db = {result.worst_db:.2f}")
    return lines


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
    "distortion":    ("gain1_db", "swing_gain1_db", "gain2_db", "swing_gain2_db", "x1_limit_fs", "x2_limit_fs"),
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
