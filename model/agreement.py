# ==============================================================================
# agreement.py : model against a transistor record, level and step
# ==============================================================================

import dataclasses

import numpy as np

from model import decoder, loop


@dataclasses.dataclass
class Levels:
    gap_pct:                float   # model's window level less the transistors', %FS
    parting:                object  # first record cycle whose bits differ, or None
    model:                  float   # triangular-window levels (FS)
    transistors:            float
    corrected_model:        float   # state-corrected levels, diagnostic only (FS)
    corrected_transistors:  float


@dataclasses.dataclass
class Agreement:
    levels:                 Levels
    step_error_pct:         float   # the worse of the two states
    step_error_x1_pct:      float
    step_error_x2_pct:      float


def _record(bits, x1, x2, start, u, length):
    """The record's arrays, checked, and the input for each of its cycles."""
    bits = decoder._as_bits(bits)
    x1, x2 = np.asarray(x1, dtype=float), np.asarray(x2, dtype=float)
    if start < 1:
        raise ValueError("the window must start after the first cycle, whose y is needed")
    if start + length > bits.size or start + length >= min(x1.size, x2.size):
        raise ValueError(f"the record must hold y to cycle {start + length - 1} "
                         f"and x1, x2 to cycle {start + length}")
    window = slice(start, start + length + 1)
    if not (np.all(np.isfinite(x1[window])) and np.all(np.isfinite(x2[window]))):
        raise ValueError("x1 or x2 holds a non-finite value in the window")
    u = np.asarray(u, dtype=float)
    if u.ndim == 0:
        u = np.full(bits.size, float(u))
    if u.ndim != 1 or u.size < start + length or not np.all(np.isfinite(u[start:start + length])):
        raise ValueError("the input must be a finite level or one level a cycle through the window")
    return bits, x1, x2, u


def level_gap(bits, x1, start, model_bits, model_x1, length=decoder.WINDOW_CYCLES):
    """Gap of the two triangular-window levels and where the bits part.

    model_bits and model_x1 start at the record's cycle `start`.
    """
    bits, model_bits = decoder._as_bits(bits), decoder._as_bits(model_bits)
    model_level = decoder.decode(model_bits, start=0, length=length)
    record_level = decoder.decode(bits, start=start, length=length)
    differ = np.flatnonzero(model_bits[:length] != bits[start:start + length])
    return Levels(gap_pct=100 * (model_level - record_level),
                  parting=int(start + differ[0]) if differ.size else None,
                  model=model_level,
                  transistors=record_level,
                  corrected_model=decoder.state_corrected(model_bits, model_x1, start=0, length=length),
                  corrected_transistors=decoder.state_corrected(bits, x1, start=start, length=length))


def compare_levels(bits, x1, x2, start, u, params, length=decoder.WINDOW_CYCLES):
    """Model against a record of y[n], x1[n] and x2[n] (FS) under the input u.

    The model starts from the record's x1[start], x2[start] and y[start - 1]
    with the same input and its noise off, and runs `length` cycles.
    """
    bits, x1, x2, u = _record(bits, x1, x2, start, u, length)
    model_bits, model_x1, _ = loop.simulate(u[start:start + length], params, x1=x1[start],
                                            x2=x2[start], y_prev=bits[start - 1])
    return level_gap(bits, x1, start, model_bits, model_x1, length)


def step_errors(bits, x1, x2, start, u, params, length=decoder.WINDOW_CYCLES):
    """One-step prediction error of x1 and of x2 (%) over the window.

    The model steps once from the record's x1[n], x2[n] and y[n] in every
    cycle. Each state's rms error of x[n+1] is taken as a share of the rms of
    its own recorded step x[n+1] - x[n]; the two are kept apart, because a
    pooled ratio lets the state with the larger steps hide an error of the
    other (a1 doubled would read 75% at +0.5 FS instead of 100%).
    """
    bits, x1, x2, u = _record(bits, x1, x2, start, u, length)
    cycles = slice(start, start + length)
    following = slice(start + 1, start + length + 1)
    x1_next, x2_next = loop.step(x1[cycles], x2[cycles], bits[cycles], u[cycles], params)
    errors = []
    for predicted, state in ((x1_next, x1), (x2_next, x2)):
        moved = np.sqrt(np.mean((state[following] - state[cycles]) ** 2))
        if moved == 0:
            raise ValueError("a state does not move in the window")
        errors.append(100 * np.sqrt(np.mean((predicted - state[following]) ** 2)) / moved)
    return float(errors[0]), float(errors[1])


def step_error(bits, x1, x2, start, u, params, length=decoder.WINDOW_CYCLES):
    """step_error_pct: the worse of the two states' one-step errors (%)."""
    return max(step_errors(bits, x1, x2, start, u, params, length))


def agreement(bits, x1, x2, start, u, params, length=decoder.WINDOW_CYCLES):
    """Both readings of the agreement bench for one record."""
    error_x1, error_x2 = step_errors(bits, x1, x2, start, u, params, length)
    return Agreement(compare_levels(bits, x1, x2, start, u, params, length),
                     max(error_x1, error_x2), error_x1, error_x2)
