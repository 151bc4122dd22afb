# ==============================================================================
# test_waveform.py : wrdata reading and bit sampling
# ==============================================================================

import numpy as np
import pytest

from model import waveform

PERIOD = waveform.CLOCK_PERIOD


def write_record(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def bit_waveform(bits, supply=1.8):
    # a level that changes at each falling clock edge, with 2 ns edges
    time = [0.0]
    volts = [supply if bits[0] > 0 else 0.0]
    for n, bit in enumerate(bits):
        edge = (n + 0.5) * PERIOD
        time += [edge, edge + 2e-9]
        volts += [volts[-1], supply if bit > 0 else 0.0]
    time.append(len(bits) * PERIOD)
    volts.append(volts[-1])
    return np.array(time), np.array(volts)


def test_bits_read_back(tmp_path):
    bits = np.array([1, -1, -1, 1, 1, 1, -1, 1], dtype=float)
    time, volts = bit_waveform(bits)
    write_record(tmp_path / "bits.txt", time, volts, 0.5 * volts)
    read_time, (first, second) = waveform.read_wrdata(tmp_path / "bits.txt", 2)
    assert np.array_equal(waveform.sample_bits(read_time, first, 1.8, 8), bits)
    assert np.array_equal(waveform.sample_bits(read_time, second, 0.9, 8), bits)


def test_sampling_before_the_edge_reads_the_previous_bit():
    bits = np.array([1, -1, 1, -1], dtype=float)
    time, volts = bit_waveform(bits)
    assert np.array_equal(waveform.sample_bits(time, volts, 1.8, 4, phase=0.25), [1, 1, -1, 1])


def test_mid_rail_fails():
    time = np.array([0, 10 * PERIOD])
    with pytest.raises(ValueError):
        waveform.sample_bits(time, np.array([0.9, 0.9]), 1.8, 4)


def test_short_record_fails():
    time, volts = bit_waveform(np.ones(4))
    with pytest.raises(ValueError):
        waveform.sample_bits(time, volts, 1.8, 5)


def test_states_sampled_each_cycle():
    time = np.linspace(0, 4 * PERIOD, 401)
    states = waveform.sample_states(time, time / PERIOD, 4)
    assert states == pytest.approx([0, 1, 2, 3, 4])


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "0 1\nx y\n", "0 1\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises((ValueError, OSError)):
        waveform.read_wrdata(path, 1)


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        waveform.read_wrdata(tmp_path / "absent.txt", 1)
