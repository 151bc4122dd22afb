#!/usr/bin/env python3
# ==============================================================================
# sinc3_figures.py : decimator droop, -3 dB frequency and SNDR
# ==============================================================================

import dataclasses
import pathlib
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import budget, decoder, loop, sinc3, spectrum  # noqa: E402

BAND = 500.0
WORDS = 4096
TONES_HZ = budget.TONES_HZ
# Blackman-Harris, the window of the model's SNDR row, so that the bitstream
# is read as that row reads it. A 4096-word record has 512 bins below 500 Hz
# at R = 64, and the seven that the tone takes cost little. Hann moves the
# difference between the two records by less than 0.1 dB.
WINDOW = "blackmanharris"
# exactly -3 dB, which lies 0.01 dB above half power
CORNER_GAIN = 10 ** (-3 / 20)


def droop_db(ratio, frequency=BAND):
    """Loss (dB) of the decimator's own taps at `frequency` against DC."""
    return float(-20 * np.log10(sinc3.taps_gain(sinc3.impulse_response(ratio), frequency)))


def corner_hz(ratio):
    """-3 dB frequency (Hz) of the decimator's own taps."""
    taps = sinc3.impulse_response(ratio)
    half_rate = sinc3.CLOCK / (2 * ratio)
    return float(optimize.brentq(lambda f: sinc3.taps_gain(taps, f) - CORNER_GAIN, 1.0, half_rate, xtol=1e-9))


@dataclasses.dataclass
class Comparison:
    tone_hz:            float   # exact, on its bin
    tone_bin:           int     # of both records
    bits_db:            float
    words_db:           float
    bits_amplitude:     float   # FS
    words_amplitude:    float   # FS


def sndr_pair(ratio, tone_hz, band=BAND, words=WORDS):
    """SNDR over 1 Hz to `band` of a -3 dBFS sine in the ideal loop's bits and in their words.

    The loop's first SETTLE_CYCLES cycles are dropped, as valid drops them.
    The two unsettled words are dropped too, with the first 2R bits, so both
    records end on the same cycle and share their bins.
    """
    rate = sinc3.CLOCK / ratio
    points = words * ratio
    tone_bin = spectrum.coherent_bin(tone_hz, words, rate)
    unsettled = (sinc3.SETTLING_WORDS - 1) * ratio
    cycles = np.arange(decoder.SETTLE_CYCLES + unsettled + points)
    y, _, _ = loop.run(budget.AMPLITUDE * np.sin(2 * np.pi * tone_bin * cycles / points))

    # dout is 1 for y = +1, and decimate reads any non-zero bit as a one
    valid_bits = y[decoder.SETTLE_CYCLES:]
    word_record = sinc3.decimate(valid_bits > 0, ratio)[sinc3.SETTLING_WORDS - 1:] / ratio ** 3
    bits_db, bits_amplitude = spectrum.sndr_db(valid_bits[unsettled:], tone_bin, band, sinc3.CLOCK, WINDOW)
    words_db, words_amplitude = spectrum.sndr_db(word_record, tone_bin, band, rate, WINDOW)
    return Comparison(tone_bin * rate / words, tone_bin, bits_db, words_db, bits_amplitude, words_amplitude)


def main():
    print("Response from the decimator's taps, beside |sin(pi f R / fs) / (R sin(pi f / fs))|^3")
    print(f"{'R':>5} {'word rate':>10} {'droop at 500 Hz (dB)':>22} {'-3 dB frequency (Hz)':>22} {'of word rate':>13}")
    print(f"{'':>5} {'(Hz)':>10} {'taps':>10} {'formula':>11} {'taps':>10} {'formula':>11}")
    for ratio in sorted(set(sinc3.RATIOS.values())):
        rate = sinc3.CLOCK / ratio
        corner = corner_hz(ratio)
        formula = optimize.brentq(lambda f: sinc3.response(f, ratio) - CORNER_GAIN, 1.0, rate / 2, xtol=1e-9)
        formula_droop = -20 * np.log10(sinc3.response(BAND, ratio))
        print(f"{ratio:>5} {rate:>10.0f} {droop_db(ratio):>10.3f} {formula_droop:>11.3f} "
              f"{corner:>10.2f} {formula:>11.2f} {corner / rate:>13.4f}")

    print()
    print(f"SNDR of a -3 dBFS sine, ideal loop, {WORDS} words, {WINDOW} window")
    print(f"{'R':>5} {'band (Hz)':>10} {'tone (Hz)':>10} {'bits (dB)':>10} {'words (dB)':>11} "
          f"{'words - bits':>13} {'tone loss (dB)':>15} {'formula':>8}")
    bands = [(64, BAND), (128, BAND), (256, BAND), (256, corner_hz(256))]
    for ratio, band in bands:
        for hz in TONES_HZ:
            if hz >= 0.9 * band:
                continue
            pair = sndr_pair(ratio, hz, band)
            loss = 20 * np.log10(pair.bits_amplitude / pair.words_amplitude)
            formula = -20 * np.log10(sinc3.response(pair.tone_hz, ratio))
            print(f"{ratio:>5} {band:>10.1f} {pair.tone_hz:>10.2f} {pair.bits_db:>10.2f} {pair.words_db:>11.2f} "
                  f"{pair.words_db - pair.bits_db:>13.2f} {loss:>15.3f} {formula:>8.3f}")


if __name__ == "__main__":
    main()
