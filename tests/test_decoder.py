# ==============================================================================
# test_decoder.py : triangular decoder and state-corrected level
# ==============================================================================

import numpy as np
import pytest

from model import decoder, loop


def test_window_shape():
    weights = decoder.triangular_window(128)
    assert weights.size == 128
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(1 / 4160)
    assert weights[63] == weights[64] == pytest.approx(64 / 4160)
    assert np.allclose(weights, weights[::-1])


def test_constant_streams():
    assert decoder.decode(np.ones(192)) == pytest.approx(1.0)
    assert decoder.decode(-np.ones(192)) == pytest.approx(-1.0)


def test_window_is_triangular_not_flat():
    # ones in the first quarter of the window weigh 528/4160, a flat window would give 1/4
    bits = -np.ones(192)
    bits[64:96] = 1
    assert decoder.decode(bits) == pytest.approx(2 * 528 / 4160 - 1)


def test_settling_cycles_are_skipped():
    bits = np.concatenate([np.ones(64), -np.ones(128)])
    assert decoder.decode(bits) == pytest.approx(-1.0)
    assert decoder.decode(bits, start=0) == pytest.approx(2 * 0.5 - 1)


def test_ideal_loop_decodes_dc():
    for level in (-0.7, 0.0, 0.5, 0.7):
        bits, _, _ = loop.run(level, cycles=192)
        assert decoder.decode(bits) == pytest.approx(level, abs=0.01)


def test_sweep_near_half_scale_every_start():
    """Decoder error for 0.494 to 0.506 FS, every window start, stays within 0.2% FS."""
    worst = 0.0
    for level in np.linspace(0.494, 0.506, 61):
        bits, _, _ = loop.run(level, cycles=448)
        for start in range(64, 448 - 128 + 1):
            worst = max(worst, abs(decoder.decode(bits, start=start) - level))
    assert worst <= 0.002
    assert worst > 0.0005


@pytest.mark.parametrize("level", [0.5, -0.3])
def test_state_corrected_is_exact_from_any_start(level):
    first = loop.run(level, cycles=192)
    second = loop.run(level, cycles=192, x1=0.3, x2=-0.4)
    values = [decoder.state_corrected(bits, x1) for bits, x1, _ in (first, second)]
    assert values[0] == pytest.approx(level, abs=1e-12)
    assert abs(values[0] - values[1]) < 1e-4


def test_state_corrected_ignores_the_bitstream():
    # y stuck at +1 with u = 0.5: x1 falls 0.125 per cycle and the level still reads 0.5
    bits = np.ones(192)
    x1 = -0.125 * np.arange(193)
    assert decoder.decode(bits) == pytest.approx(1.0)
    assert decoder.state_corrected(bits, x1) == pytest.approx(0.5)


def test_state_corrected_sign_and_scale():
    bits = np.ones(192)
    x1 = np.zeros(193)
    x1[64 + 128:] = 3.2
    # mean 1 plus 3.2 / (0.25 x 128) = 1.1
    assert decoder.state_corrected(bits, x1) == pytest.approx(1.1)


@pytest.mark.parametrize("bits", [np.zeros(192), np.full(192, 2.0), np.ones((2, 192))])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        decoder.decode(bits)


def test_short_record_fails():
    with pytest.raises(ValueError):
        decoder.decode(np.ones(191))
    with pytest.raises(ValueError):
        decoder.state_corrected(np.ones(192), np.zeros(192))


def test_non_finite_state_fails():
    x1 = np.zeros(193)
    x1[100] = np.nan
    with pytest.raises(ValueError):
        decoder.state_corrected(np.ones(192), x1)


def test_worst_error_in_both_orders():
    levels = [-0.7, 0.0, 0.7]
    assert decoder.worst_error(levels, [-0.69, 0.002, 0.71]) == pytest.approx(0.01)
    assert decoder.worst_error(levels, [-0.71, 0.002, 0.69]) == pytest.approx(0.01)
    assert decoder.worst_error(levels, [-0.7, -0.02, 0.705]) == pytest.approx(0.02)
    assert decoder.worst_error(levels[::-1], [0.705, -0.02, -0.7]) == pytest.approx(0.02)


@pytest.mark.parametrize("decoded", [[0.1, 0.2], [], [0.0, float("nan"), 0.7]])
def test_worst_error_needs_every_level(decoded):
    with pytest.raises(ValueError):
        decoder.worst_error([-0.7, 0.0, 0.7], decoded)


def write_bench_record(path, bits, x1, x2=None, reset_pulse=None, flipped_cycle=None, valid_cycle=70,
                       supply=1.8):
    # dout steps at each falling clock edge; x1 and x2 step in each phase 2
    period = 1 / 256e3
    x2 = np.zeros(len(bits) + 1) if x2 is None else x2
    time, dout, x1_volts, reset, decision, valid, x2_volts = [], [], [], [], [], [], []
    for n, bit in enumerate(bits):
        for phase in (0.0, 0.49, 0.51, 0.99):
            instant = (n + phase) * period
            level = bits[n - 1] if phase < 0.5 and n else bit
            time.append(instant)
            dout.append(supply if level > 0 else 0.0)
            x1_volts.append(0.9 * (x1[n] if phase < 0.5 else x1[n + 1]))
            pulsed = reset_pulse is not None and reset_pulse[0] <= instant <= reset_pulse[1]
            reset.append(supply if n < 6 or pulsed else 0.0)
            decided = -bit if n == flipped_cycle else bit
            decision.append(supply if decided > 0 else 0.0)
            valid.append(supply if n >= valid_cycle else 0.0)
            x2_volts.append(0.9 * (x2[n] if phase < 0.5 else x2[n + 1]))
    time.append(len(bits) * period + 1e-6)
    dout.append(dout[-1])
    x1_volts.append(x1_volts[-1])
    reset.append(0.0)
    decision.append(decision[-1])
    valid.append(valid[-1])
    x2_volts.append(x2_volts[-1])
    np.savetxt(path, np.column_stack([time, dout, time, x1_volts, time, reset, time, decision,
                                      time, valid, time, x2_volts]))


def test_bench_record_decodes(tmp_path):
    bits, x1, x2 = loop.run(0.5, cycles=199)
    write_bench_record(tmp_path / "bits.txt", bits, x1, x2)
    level, read_bits, read_x1 = decoder.decode_record(tmp_path / "bits.txt", 1.8)
    assert np.array_equal(read_bits, bits[:198])
    assert read_x1 == pytest.approx(x1[:199])
    assert level == pytest.approx(decoder.decode(bits[:198], start=70))
    record = decoder.read_record(tmp_path / "bits.txt", 1.8)
    assert record.x2 == pytest.approx(x2[:199])
    assert record.valid_cycle == 70


@pytest.mark.parametrize("valid_cycle", [69, 71, 500])
def test_bench_record_with_valid_off_its_cycle_fails(tmp_path, valid_cycle):
    bits, x1, _ = loop.run(0.5, cycles=199)
    write_bench_record(tmp_path / "bits.txt", bits, x1, valid_cycle=valid_cycle)
    with pytest.raises(ValueError, match="valid"):
        decoder.read_record(tmp_path / "bits.txt", 1.8)


def test_bench_record_with_a_late_reset_fails(tmp_path):
    bits, x1, _ = loop.run(0.5, cycles=199)
    write_bench_record(tmp_path / "bits.txt", bits, x1, reset_pulse=(76e-6, 82e-6))
    with pytest.raises(ValueError):
        decoder.decode_record(tmp_path / "bits.txt", 1.8)


def test_bench_record_with_dout_not_y_fails(tmp_path):
    bits, x1, _ = loop.run(0.5, cycles=199)
    write_bench_record(tmp_path / "bits.txt", bits, x1, flipped_cycle=100)
    with pytest.raises(ValueError):
        decoder.decode_record(tmp_path / "bits.txt", 1.8)
