# ==============================================================================
# test_sinc3.py : sinc3 decimator known answers, response and SNDR
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

from model import decoder, loop, sinc3

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sinc3_figures  # noqa: E402

CODES = sorted(sinc3.RATIOS)
RATIOS = sorted(set(sinc3.RATIOS.values()))


def code_with_other_ratio(code):
    return next(other for other in CODES if sinc3.RATIOS[other] != sinc3.RATIOS[code])


# ------------------------------------------------------------------------------
# Full scale and DC gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", RATIOS)
def test_full_scale_words_are_plus_and_minus_r_cubed(ratio):
    ones = sinc3.decimate(np.ones(5 * ratio, dtype=int), ratio)
    zeros = sinc3.decimate(np.zeros(5 * ratio, dtype=int), ratio)
    assert list(ones[2:]) == [ratio ** 3] * 3
    assert list(zeros[2:]) == [-ratio ** 3] * 3


# At R = 256 all ones give +2^24, which a 25-bit word would wrap to -2^24,
# the all-zeros word.
@pytest.mark.parametrize("code", CODES)
def test_full_scale_through_the_registers(code):
    ratio = sinc3.RATIOS[code]
    cycles = 4 * ratio
    for level, expected in ((1, ratio ** 3), (0, -ratio ** 3)):
        words, flags = sinc3.run(np.full(cycles, level), np.ones(cycles, dtype=int), np.full(cycles, code))
        assert flags.sum() == 2
        assert set(words[flags].tolist()) == {expected}
    assert sinc3.wrap(256 ** 3) == 2 ** 24


# A period that divides R gives exactly m R^3. Any other period leaves a
# ripple far below 1e-4 of full scale, which still tells R from R - 1.
@pytest.mark.parametrize("ratio", RATIOS)
def test_dc_gain_is_r_cubed(ratio):
    for pattern in ([1, 1, 1, 0], [1, 0, 0, 0], [1, 1, 0], [1, 0, 0, 0, 0], [1, 1, 1, 0, 1, 0, 1]):
        mean = 2 * np.mean(pattern) - 1
        words = sinc3.decimate(np.resize(pattern, 8 * ratio), ratio)[2:]
        if ratio % len(pattern) == 0:
            assert np.all(words == mean * ratio ** 3), pattern
        else:
            assert np.allclose(words, mean * ratio ** 3, rtol=0, atol=1e-4 * ratio ** 3), pattern


@pytest.mark.parametrize("ratio", RATIOS)
def test_ideal_loop_at_dc_gives_its_level(ratio):
    for level in (-0.7, 0.3, 0.5):
        y, _, _ = loop.run(level, cycles=decoder.SETTLE_CYCLES + 10 * ratio)
        words = sinc3.decimate(y[decoder.SETTLE_CYCLES:] > 0, ratio)[2:]
        assert np.allclose(words / ratio ** 3, level, rtol=0, atol=1e-4), level


# ------------------------------------------------------------------------------
# Registers against the CIC equations
# ------------------------------------------------------------------------------

def expected_outputs(dout, valid, rst_n, ratio_codes):
    """Word and word_valid of every cycle, from decimate over each stretch between clears."""
    cycles = len(dout)
    changed = np.concatenate([[False], ratio_codes[1:] != ratio_codes[:-1]])
    clear = ~rst_n.astype(bool) | ~valid.astype(bool) | changed
    words = np.zeros(cycles, dtype=np.int64)
    flags = np.zeros(cycles, dtype=bool)
    starts = np.flatnonzero(~clear & np.concatenate([[True], clear[:-1]]))
    for start in starts:
        end = start + np.argmax(np.concatenate([clear[start:], [True]]))
        ratio = sinc3.RATIOS[int(ratio_codes[start])]
        stretch = sinc3.decimate(dout[start:end], ratio)
        made = start + ratio * np.arange(1, stretch.size + 1) - 1
        index = np.searchsorted(made, np.arange(start, end), side="right") - 1
        words[start:end] = np.where(index >= 0, stretch[np.maximum(index, 0)], 0)
        flags[made[2:]] = True
    return words, flags


@pytest.mark.parametrize("code", CODES)
def test_registers_agree_with_decimate_on_a_long_random_record(code):
    ratio = sinc3.RATIOS[code]
    idle = 37
    cycles = idle + 40 * ratio + ratio // 2
    dout = np.random.default_rng(code + 1).integers(0, 2, cycles)
    valid = (np.arange(cycles) >= idle).astype(int)
    words, flags = sinc3.run(dout, valid, np.full(cycles, code))

    reference = sinc3.decimate(dout[idle:], ratio)
    made = idle + ratio * np.arange(1, reference.size + 1) - 1
    assert reference.size == 40
    assert np.array_equal(words[made], reference)
    assert np.array_equal(np.flatnonzero(flags), made[2:])
    assert np.array_equal(words, expected_outputs(dout, valid, np.ones(cycles, dtype=int), np.full(cycles, code))[0])


# Random bits throughout, so a word that kept a bit from before a clear
# would differ from decimate over its own stretch.
def test_every_word_comes_from_its_own_stretch_after_a_clear():
    pieces = [
        # cycles  valid  rst_n  code
        (50,      0,     1,     0),
        (330,     1,     1,     0),
        (800,     1,     1,     2),     # ratio changed with valid high
        (3,       0,     1,     2),
        (1100,    1,     1,     2),
        (2,       1,     0,     2),     # reset pulse with valid still high
        (800,     1,     1,     2),
        (410,     1,     1,     1),
        (300,     1,     1,     3),
        (250,     1,     1,     0),     # codes 3 and 0 are both R = 64
    ]
    valid = np.concatenate([np.full(n, v) for n, v, _, _ in pieces])
    rst_n = np.concatenate([np.full(n, r) for n, _, r, _ in pieces])
    codes = np.concatenate([np.full(n, c) for n, _, _, c in pieces])
    dout = np.random.default_rng(7).integers(0, 2, valid.size)

    words, flags = sinc3.run(dout, valid, codes, rst_n)
    expected_words, expected_flags = expected_outputs(dout, valid, rst_n, codes)
    assert expected_flags.sum() == 11
    assert np.array_equal(words, expected_words)
    assert np.array_equal(flags, expected_flags)


# ------------------------------------------------------------------------------
# word_valid timing
# ------------------------------------------------------------------------------

# The edge that sees a new ratio clears, so the count at the new ratio
# starts on the cycle after it.
@pytest.mark.parametrize("code", CODES)
def test_word_valid_after_valid_a_ratio_change_and_a_fall_of_valid(code):
    ratio = sinc3.RATIOS[code]
    other = code_with_other_ratio(code)
    new_ratio = sinc3.RATIOS[other]
    idle = 10
    change = idle + 4 * ratio + 7
    drop = change + 4 * new_ratio
    reset = drop + 3 * new_ratio + new_ratio
    cycles = reset + 4 * new_ratio

    valid = np.ones(cycles, dtype=int)
    valid[:idle] = 0
    valid[drop] = 0
    rst_n = np.ones(cycles, dtype=int)
    rst_n[reset] = 0
    codes = np.where(np.arange(cycles) < change, code, other)
    dout = np.random.default_rng(3).integers(0, 2, cycles)
    words, flags = sinc3.run(dout, valid, codes, rst_n)

    expected = [idle + 3 * ratio - 1, idle + 4 * ratio - 1, change + 3 * new_ratio,
                drop + 3 * new_ratio, reset + 3 * new_ratio]
    assert np.array_equal(np.flatnonzero(flags), expected)
    # without the fall of valid and the reset pulse, flags were due there
    assert not flags[drop] and words[drop] == 0
    assert not flags[reset] and words[reset] == 0


def test_word_valid_first_rises_at_valid_cycle_3r_minus_1():
    for code in CODES:
        ratio = sinc3.RATIOS[code]
        cycles = 5 * ratio
        valid = (np.arange(cycles) >= 5).astype(int)
        _, flags = sinc3.run(np.ones(cycles, dtype=int), valid, np.full(cycles, code))
        assert np.flatnonzero(flags)[0] - 5 == 3 * ratio - 1


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

# droop at 500 Hz, |sin(pi f R / fs) / (R sin(pi f / fs))|^3 at fs = 256 kHz
FORMULA_DROOP_DB = {64: 0.6730, 128: 2.7361, 256: 11.7670}


@pytest.mark.parametrize("ratio", RATIOS)
def test_impulse_response_is_three_moving_sums(ratio):
    taps = sinc3.impulse_response(ratio)
    box = np.ones(ratio, dtype=np.int64)
    assert taps.size == 3 * ratio - 2
    assert taps.sum() == ratio ** 3
    assert list(taps[:4]) == [1, 3, 6, 10]
    assert np.array_equal(taps, np.convolve(np.convolve(box, box), box))


@pytest.mark.parametrize("ratio", RATIOS)
def test_taps_follow_the_sinc3_formula(ratio):
    frequency = np.concatenate([np.linspace(0.0, sinc3.CLOCK / 2, 2049), [sinc3.CLOCK, 1.5 * sinc3.CLOCK]])
    measured = sinc3.taps_gain(sinc3.impulse_response(ratio), frequency)
    assert np.allclose(measured, sinc3.response(frequency, ratio), rtol=0, atol=1e-12)
    # nulls at every multiple of the word rate
    nulls = np.arange(1, 4) * sinc3.CLOCK / ratio
    assert np.all(sinc3.response(nulls, ratio) < 1e-12)


@pytest.mark.parametrize("ratio", RATIOS)
def test_droop_and_corner(ratio):
    rate = sinc3.CLOCK / ratio
    droop = sinc3_figures.droop_db(ratio)
    corner = sinc3_figures.corner_hz(ratio)
    assert droop == pytest.approx(-20 * np.log10(sinc3.response(500.0, ratio)), abs=1e-9)
    assert droop == pytest.approx(FORMULA_DROOP_DB[ratio], abs=1e-4)
    assert 20 * np.log10(sinc3.response(corner, ratio)) == pytest.approx(-3.0, abs=1e-6)
    assert corner / rate == pytest.approx(0.2615, abs=2e-4)


@pytest.mark.parametrize("ratio", [0, 32, 64.5, 100, 512])
def test_a_ratio_the_decimator_lacks_fails(ratio):
    with pytest.raises(ValueError):
        sinc3.impulse_response(ratio)
    with pytest.raises(ValueError):
        sinc3.response(500.0, ratio)


@pytest.mark.parametrize("taps, frequency", [([], 100.0), ([1, -1], 100.0), ([[1, 2, 1]], 100.0),
                                             ([1, 2, 1], np.nan)])
def test_garbled_taps_or_frequencies_fail(taps, frequency):
    with pytest.raises(ValueError):
        sinc3.taps_gain(taps, frequency)


def test_a_frequency_that_is_not_finite_fails():
    with pytest.raises(ValueError):
        sinc3.response([100.0, np.inf], 64)


# ------------------------------------------------------------------------------
# SNDR of the words
# ------------------------------------------------------------------------------

# The droop lowers the shaped noise, which rises toward 500 Hz, by a few
# tenths of a dB, and the tone by its own droop. At 440 Hz that is 0.52 dB,
# so the SNDR is held at 250 Hz (0.17 dB) and the tone's loss at both.
def test_decimated_sndr_is_the_bitstream_sndr_at_r_64():
    for tone_hz in (250.0, 440.0):
        pair = sinc3_figures.sndr_pair(64, tone_hz)
        loss = 20 * np.log10(pair.bits_amplitude / pair.words_amplitude)
        assert pair.tone_bin % 2 == 1
        assert loss == pytest.approx(-20 * np.log10(sinc3.response(pair.tone_hz, 64)), abs=0.005)
        if tone_hz == 250.0:
            assert pair.bits_db > 95
            assert pair.words_db == pytest.approx(pair.bits_db, abs=0.5)


def test_a_tone_outside_the_band_fails():
    with pytest.raises(ValueError):
        sinc3_figures.sndr_pair(64, 600.0, words=512)
