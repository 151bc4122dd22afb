# ==============================================================================
# test_loop.py : loop equations
# ==============================================================================

import numpy as np
import pytest

from model import loop
from model.parameters import Parameters


def test_first_cycles_by_hand():
    bits, x1, x2 = loop.run(0.5, cycles=2)
    assert list(bits) == [1.0, -1.0]
    assert x1[1:] == pytest.approx([-0.125, 0.25])
    assert x2[1:] == pytest.approx([-0.25, -0.0625])


def test_negative_input_mirrors():
    bits_pos, x1_pos, _ = loop.run(0.3, cycles=50, x2=0.01)
    bits_neg, x1_neg, _ = loop.run(-0.3, cycles=50, x2=-0.01)
    assert np.array_equal(bits_pos, -bits_neg)
    assert np.allclose(x1_pos, -x1_neg)


def test_state_swing_for_a_minus_3_dbfs_sine():
    cycles = 16384
    tone = 0.707 * np.sin(2 * np.pi * 67 / cycles * np.arange(cycles))
    _, x1, x2 = loop.run(tone)
    assert 0.6 < np.abs(x1).max() <= 0.80
    assert 0.5 < np.abs(x2).max() <= 0.80


def test_each_column_takes_the_noise_of_its_own_seed():
    noisy = Parameters(ktc_uvrms=20.0, white_uvrms=10.0, slew1_v_us=2.0, loop1_mhz=2.0)
    tone = 0.7 * np.sin(2 * np.pi * 27 * np.arange(8192) / 65536)
    side_by_side, _, _ = loop.simulate(np.column_stack([tone] * 3), noisy, column_seeds=[5, 6, 7])
    alone, _, _ = loop.simulate(tone, noisy, noise_seed=6)
    assert np.array_equal(side_by_side[:, 1], alone)
    assert not np.array_equal(side_by_side[:, 0], alone)
    with pytest.raises(ValueError):
        loop.simulate(tone, noisy, column_seeds=[5])
    with pytest.raises(ValueError):
        loop.simulate(np.column_stack([tone] * 3), noisy, column_seeds=[5, 6])
