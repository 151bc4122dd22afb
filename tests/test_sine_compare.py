# ==============================================================================
# test_sine_compare.py : model side of the transistor sine comparison
# ==============================================================================

import importlib
import pathlib
import sys

import numpy as np

from model import decoder, loop
from model.parameters import Parameters

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
sine_compare = importlib.import_module("sine_compare")


def test_ideal_model_is_the_ideal_loop_on_the_same_samples():
    instants = (np.arange(sine_compare.CYCLES) + 0.5) / sine_compare.POINTS
    ideal, _, _ = loop.run(sine_compare.AMPLITUDE * np.sin(2 * np.pi * sine_compare.TONE_BIN * instants))
    assert np.array_equal(sine_compare.model_bits(Parameters.ideal()), ideal[decoder.VALID_CYCLE:])


def test_model_record_covers_the_whole_fft():
    assert sine_compare.model_bits(Parameters.ideal()).size == sine_compare.POINTS
