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
