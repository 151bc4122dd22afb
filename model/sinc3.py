# ==============================================================================
# sinc3.py : bit-exact model of the sinc3 decimator
# ==============================================================================

import numpy as np

WIDTH = 26
MODULUS = 1 << WIDTH
RATIOS = {0: 64, 1: 128, 2: 256, 3: 64}
SETTLING_WORDS = 3
CLOCK = 256e3


def wrap(value):
    """Two's complement of WIDTH bits."""
    value = np.asarray(value, dtype=np.int64) % MODULUS
    return np.where(value >= MODULUS // 2, value - MODULUS, value)


def decimate(bits, ratio):
    """Words of a sinc3 over a record that is valid from its first bit.

    Integrators:  i1[n] = i1[n-1] + x[n],  i2[n] = i2[n-1] + i1[n],  i3[n] = i3[n-1] + i2[n]
    Combs, at n = mR - 1:  c1 = i3[n] - i3[n-R],  c2 = c1 - c1',  c3 = c2 - c2'
    with x = +1 for a one and -1 for a zero, every sum modulo 2^26.
    Word m (m = 1, 2, ...) is c3 at n = mR - 1; the first two are not settled.
    """
    x = np.where(np.asarray(bits) != 0, 1, -1).astype(np.int64)
    i3 = wrap(np.cumsum(np.cumsum(np.cumsum(x))))
    samples = i3[ratio - 1::ratio]
    c1 = wrap(np.diff(samples, prepend=0))
    c2 = wrap(np.diff(c1, prepend=0))
    return wrap(np.diff(c2, prepend=0))


def run(dout, valid, ratio, rst_n=None):
    """Cycle by cycle, the word and word_valid after each rising clock edge.

    dout, valid and ratio (0 to 3) are the inputs sampled at that edge, and a
    low rst_n clears every register as valid low does. While valid is low, or
    in the cycle where ratio changes, the integrators, combs, counters and
    word are cleared. word_valid is the registered flag of a new settled word
    gated by the present valid, so it falls with valid.
    """
    cycles = len(dout)
    rst_n = np.ones(cycles, dtype=int) if rst_n is None else np.asarray(rst_n)
    words = np.zeros(cycles, dtype=np.int64)
    flags = np.zeros(cycles, dtype=bool)

    i1 = i2 = i3 = z1 = z2 = z3 = word = 0
    count = made = 0
    fresh = False
    held_ratio = None
    for n in range(cycles):
        clear = not rst_n[n] or not valid[n] or (held_ratio is not None and ratio[n] != held_ratio)
        held_ratio = None if not rst_n[n] else int(ratio[n])
        if clear:
            i1 = i2 = i3 = z1 = z2 = z3 = word = 0
            count = made = 0
            fresh = False
        else:
            x = 1 if dout[n] else -1
            i1 = int(wrap(i1 + x))
            i2 = int(wrap(i2 + i1))
            i3 = int(wrap(i3 + i2))
            fresh = False
            if count == RATIOS[held_ratio] - 1:
                c1 = int(wrap(i3 - z1))
                c2 = int(wrap(c1 - z2))
                c3 = int(wrap(c2 - z3))
                z1, z2, z3, word = i3, c1, c2, c3
                made = min(made + 1, SETTLING_WORDS)
                fresh = made >= SETTLING_WORDS
                count = 0
            else:
                count += 1
        words[n] = word
        # the flag is a register, the gate is the valid of the next half cycle;
        # the model reads it at the edge where valid was sampled
        flags[n] = fresh and bool(valid[n]) and bool(rst_n[n])
    return words, flags


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def _checked_ratio(ratio):
    if int(ratio) != ratio or int(ratio) not in RATIOS.values():
        raise ValueError(f"the decimator has no ratio {ratio!r}")
    return int(ratio)


def impulse_response(ratio):
    """Taps h[k] of the decimator at the clock rate, read from decimate.

    A single one among zeros raises each word that spans it by 2 h[k], where
    k counts the cycles from the one to the word, so a one in each of the R
    places of a period gives every tap. Trailing zero taps are dropped.
    """
    ratio = _checked_ratio(ratio)
    cycles = 4 * ratio
    base = decimate(np.zeros(cycles, dtype=int), ratio)
    taps = np.zeros(cycles, dtype=np.int64)
    for place in range(ratio):
        bits = np.zeros(cycles, dtype=int)
        bits[place] = 1
        taps[np.arange(1, 5) * ratio - 1 - place] = (decimate(bits, ratio) - base) // 2
    return np.trim_zeros(taps, "b")


def response(frequency, ratio, clock=CLOCK):
    """Gain of the sinc3 at `frequency` (Hz) over its DC gain R^3.

    |H(f)| = |sin(pi f R / fs) / (R sin(pi f / fs))|^3,  1 at multiples of fs
    """
    ratio = _checked_ratio(ratio)
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise ValueError("the frequencies must be finite")
    phase = np.pi * frequency / clock
    numerator = np.sin(ratio * phase)
    denominator = ratio * np.sin(phase)
    at_clock = np.isclose(np.sin(phase), 0.0, rtol=0.0, atol=1e-12)
    ratio_of_sines = np.divide(numerator, denominator, out=np.ones_like(phase), where=~at_clock)
    return np.abs(ratio_of_sines) ** 3


def taps_gain(taps, frequency, clock=CLOCK):
    """|sum h[k] exp(-j 2 pi f k / fs)| / sum h[k], the gain of taps h at the clock rate."""
    taps = np.asarray(taps, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if taps.ndim != 1 or taps.size == 0 or taps.sum() == 0 or not np.all(np.isfinite(frequency)):
        raise ValueError("need taps with a non-zero sum and finite frequencies")
    turns = np.exp(-2j * np.pi * np.multiply.outer(frequency, np.arange(taps.size)) / clock)
    return np.abs(turns @ taps) / taps.sum()
