# ==============================================================================
# test_spectrum.py : band-limited residual against a tone
# ==============================================================================

import numpy as np
import pytest

from model import loop, spectrum


def test_pure_tone_has_no_residual():
    record = 0.3 + 0.7 * np.sin(2 * np.pi * np.arange(2048) / 1024 + 0.4)
    residual, amplitude = spectrum.tone_residual(record, 1024)
    assert residual == pytest.approx(0.0, abs=1e-12)
    assert amplitude == pytest.approx(0.7)


def test_known_error_is_measured():
    # a second harmonic of 0.01 has an rms of 0.01 / sqrt(2)
    phase = 2 * np.pi * np.arange(4096) / 1024
    record = 0.7 * np.sin(phase) + 0.01 * np.sin(2 * phase)
    residual, _ = spectrum.tone_residual(record, 1024)
    assert residual == pytest.approx(0.01 / np.sqrt(2), rel=1e-6)


def test_ideal_loop_residual_is_small_and_a_stuck_bit_is_not():
    cycles = 1344
    tone = 0.707 * np.sin(2 * np.pi * (np.arange(cycles) + 0.5) / 1024)
    bits, _, _ = loop.run(tone)
    ideal, amplitude = spectrum.tone_residual(spectrum.lowpass(bits[64:]), 1024)
    assert ideal < 0.002
    assert amplitude == pytest.approx(0.707, rel=0.02)
    bits[700] = -bits[700]
    broken, _ = spectrum.tone_residual(spectrum.lowpass(bits[64:]), 1024)
    assert broken > ideal


def test_bad_records_fail():
    with pytest.raises(ValueError):
        spectrum.tone_residual([0.1, np.nan] * 8, 4)
    with pytest.raises(ValueError):
        spectrum.tone_residual(np.zeros(4), 1024)
    with pytest.raises(ValueError):
        spectrum.lowpass(np.zeros(200))
    with pytest.raises(ValueError):
        spectrum.lowpass(np.ones(64))


# ------------------------------------------------------------------------------
# SNDR on exact bins
# ------------------------------------------------------------------------------

def tone_with_noise(points, tone_bin, amplitude, noise_rms, seed=1):
    samples = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(points) / points)
    return samples + np.random.default_rng(seed).normal(0.0, noise_rms, points)


@pytest.mark.parametrize("window", ["blackmanharris", "hann"])
def test_sndr_of_a_tone_in_white_noise(window):
    # white noise of rms s spreads s^2 evenly up to 128 kHz, so the band's
    # 128 bins hold s^2 times 500/128000
    points, amplitude, rms = 65536, 0.5, 1e-3
    bits = spectrum.coherent_bin(250, points)
    measured, level = spectrum.sndr_db(tone_with_noise(points, bits, amplitude, rms), bits, window=window)
    band_bins = int(500 * points / 256e3)
    expected = 10 * np.log10((amplitude ** 2 / 2) / (rms ** 2 * band_bins / (points / 2)))
    assert measured == pytest.approx(expected, abs=0.5)
    assert level == pytest.approx(amplitude, rel=1e-3)


# One record's band power spreads by about 15%, so 600 records hold the mean
# to 0.025 dB. Leaving the bins at DC and under the tone out of the sum reads
# 0.11 dB low without a tone and 0.36 dB low with one.
def test_white_noise_reads_its_power_in_band():
    points, rms, tone_bins = 65536, 1e-3, (None, 27, 113)
    generator = np.random.default_rng(11)
    reads = {tone_bin: [] for tone_bin in tone_bins}
    for _ in range(600):
        record = generator.normal(0.0, rms, points)
        for tone_bin in tone_bins:
            reads[tone_bin].append(spectrum.noise_power(record, tone_bin))
    expected = rms ** 2 * 500 / 128e3
    for tone_bin in tone_bins:
        assert 10 * np.log10(np.mean(reads[tone_bin]) / expected) == pytest.approx(0.0, abs=0.07), tone_bin


def test_sndr_follows_the_tone_amplitude():
    points, rms = 16384, 1e-3
    bits = spectrum.coherent_bin(250, points)
    full, _ = spectrum.sndr_db(tone_with_noise(points, bits, 0.5, rms), bits)
    half, _ = spectrum.sndr_db(tone_with_noise(points, bits, 0.25, rms), bits)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_sndr_counts_a_harmonic_in_band():
    points = 65536
    bits = spectrum.coherent_bin(100, points)
    phase = 2 * np.pi * bits * np.arange(points) / points
    clean, _ = spectrum.sndr_db(0.5 * np.sin(phase) + 1e-7 * np.sin(7 * phase), bits)
    distorted, _ = spectrum.sndr_db(0.5 * np.sin(phase) + 1e-4 * np.sin(3 * phase), bits)
    # 1e-4 against 0.5 is 74 dB
    assert distorted == pytest.approx(20 * np.log10(0.5 / 1e-4), abs=0.5)
    assert clean > distorted + 20


def test_coherent_bin_is_odd_and_near():
    assert spectrum.coherent_bin(100, 65536) == 27
    assert spectrum.coherent_bin(250, 65536) == 65
    assert spectrum.coherent_bin(440, 65536) == 113


@pytest.mark.parametrize("tone_bin, window", [(3, "blackmanharris"), (200, "blackmanharris"), (1, "hann")])
def test_sndr_refuses_a_tone_outside_the_band(tone_bin, window):
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(65536), tone_bin, window=window)


@pytest.mark.parametrize("samples", [np.ones(32), np.full(4096, np.nan), np.ones((2, 4096))])
def test_sndr_refuses_garbled_records(samples):
    with pytest.raises(ValueError):
        spectrum.sndr_db(samples, 2, window="hann")


def test_sndr_refuses_an_unknown_window():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.ones(4096), 2, window="flattop")


# ------------------------------------------------------------------------------
# Power mean over runs
# ------------------------------------------------------------------------------

def test_power_mean_is_the_ratio_of_the_mean_noise():
    # 80 and 90 dB: noise of 1e-8 and 1e-9 against the tone, mean 5.5e-9
    expected = -10 * np.log10(5.5e-9)
    assert spectrum.power_mean_db([80.0, 90.0]) == pytest.approx(expected)
    assert spectrum.power_mean_db([90.0, 80.0]) == pytest.approx(expected)
    assert spectrum.power_mean_db([86.0]) == pytest.approx(86.0)


@pytest.mark.parametrize("ratios", [[], [80.0, np.nan], [[80.0, 90.0]]])
def test_power_mean_refuses_garbled_ratios(ratios):
    with pytest.raises(ValueError):
        spectrum.power_mean_db(ratios)
