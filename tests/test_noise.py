# ==============================================================================
# test_noise.py : noise arithmetic of the noise bench
# ==============================================================================

import numpy as np
import pytest

from model import noise

FREQ = np.logspace(-1, 7, 57)
WHITE = 20e-9
FLICKER = 1e-12          # V^2 at 1 Hz


def density(freq):
    return np.sqrt(FLICKER / freq + WHITE ** 2)


def test_band_power_white_and_flicker():
    expected = FLICKER * np.log(500) + WHITE ** 2 * 499
    assert noise.band_power(FREQ, density(FREQ)) == pytest.approx(expected, rel=2e-3)


def test_band_power_pure_laws_exact():
    assert noise.band_power(FREQ, np.full(FREQ.size, WHITE)) == pytest.approx(WHITE ** 2 * 499)
    assert noise.band_power(FREQ, np.sqrt(FLICKER / FREQ)) == pytest.approx(FLICKER * np.log(500))


def test_sampled_white_and_ktc():
    assert np.sqrt(noise.sampled_white(10e-9, 50e-9)) == pytest.approx(1.3975e-6, rel=1e-3)
    assert np.sqrt(noise.ktc(2e-12, 27)) == pytest.approx(5.69e-6, rel=2e-3)
    assert np.sqrt(noise.ktc(2e-12 * 0.89, 125)) == pytest.approx(6.95e-6, rel=5e-3)


def test_total_adds_every_term():
    # flicker 1e-12 V^2 at 1 Hz gives 2.49 uV in band, kT/C 5.69 uV, sampled white 1.40 uV
    total, parts = noise.input_noise(FREQ, density(FREQ), 10e-9, 50e-9, 2e-12, 27)
    expected = np.sqrt(FLICKER * np.log(500) + WHITE ** 2 * 499
                       + (10e-9) ** 2 / (4 * 50e-9 * 256) + 4 * 1.380649e-23 * 300.15 / (2e-12 * 256))
    assert total == pytest.approx(expected, rel=2e-3)
    assert set(parts) == {"ota_band", "ota_sampled_white", "ktc"}


def test_referring_through_cs1_would_read_high():
    # a density 5.5 times too high must not pass for the right one
    right, _ = noise.input_noise(FREQ, density(FREQ), 10e-9, 50e-9, 2e-12, 27)
    wrong, _ = noise.input_noise(FREQ, 5.5 * density(FREQ), 10e-9, 50e-9, 2e-12, 27)
    assert wrong > 1.3 * right


@pytest.mark.parametrize("bad", [
    (FREQ, -density(FREQ)),
    (FREQ, np.where(FREQ > 100, np.nan, density(FREQ))),
    (FREQ[::-1], density(FREQ)),
    (FREQ[:10], density(FREQ[:10])),
    (FREQ, density(FREQ)[:-1]),
])
def test_garbled_density_fails(bad):
    with pytest.raises(ValueError):
        noise.band_power(*bad)


def test_bad_scalars_fail():
    with pytest.raises(ValueError):
        noise.sampled_white(10e-9, 0)
    with pytest.raises(ValueError):
        noise.ktc(-1e-12, 27)


def test_white_and_tau_of_a_one_pole_density():
    freq = np.logspace(0, 8, 161)
    pole = 2e6
    shaped = np.sqrt(FLICKER / freq + WHITE ** 2) / np.sqrt(1 + (freq / pole) ** 2)
    white, tau = noise.white_and_tau(freq, shaped)
    assert white == pytest.approx(WHITE, rel=0.01)
    assert tau == pytest.approx(1 / (2 * np.pi * pole), rel=0.02)


def test_white_and_tau_need_a_pole():
    freq = np.logspace(0, 8, 161)
    with pytest.raises(ValueError):
        noise.white_and_tau(freq, np.full(freq.size, WHITE))
    with pytest.raises(ValueError):
        noise.white_and_tau(freq[:50], np.full(50, WHITE))
