# ==============================================================================
# loop.py : second-order Boser-Wooley loop equations in FS units
# ==============================================================================

import math
import types

import numpy as np

from model.noise import OSR
from model.parameters import FULL_SCALE, SWING_FS

A1 = 0.25
A2 = 0.5
R = 0.5


def run(u, cycles=None, x1=0.0, x2=0.0, a1=A1, a2=A2, r=R):
    """Iterate the loop for an input u (FS, scalar or per cycle).

    Returns the bits y[n] and the states x1[n], x2[n] before each cycle, with one
    extra state at the end, so x1 has len(y) + 1 entries.
    """
    u = np.broadcast_to(np.asarray(u, dtype=float), (cycles,)) if cycles else np.asarray(u, float)
    y = np.empty(u.size)
    state1 = np.empty(u.size + 1)
    state2 = np.empty(u.size + 1)
    state1[0], state2[0] = x1, x2
    for n in range(u.size):
        # y[n] = sign(x2[n]), zero taken as +1
        y[n] = 1.0 if state2[n] >= 0 else -1.0
        # x1[n+1] = x1[n] + a1 (u[n] - y[n])
        state1[n + 1] = state1[n] + a1 * (u[n] - y[n])
        # x2[n+1] = x2[n] + a2 (x1[n] - r y[n])
        state2[n + 1] = state2[n] + a2 * (state1[n] - r * y[n])
    return y, state1, state2


# ------------------------------------------------------------------------------
# Loop with its errors
# ------------------------------------------------------------------------------
# The same equations, with each error of the circuit beside the term that it
# touches. States, input and thresholds are in FS, times in us.

# Both backends of the equations below: plain floats for the cycle-by-cycle
# run, numpy for the one-step prediction over a whole record.
_FLOATS = types.SimpleNamespace(maximum=max, minimum=min, exp=math.exp,
                                sign=lambda value: float(value > 0) - float(value < 0))
_ARRAYS = types.SimpleNamespace(maximum=np.maximum, minimum=np.minimum, exp=np.exp, sign=np.sign)


def inverse_gain(gain_db, swing_gain_db, x):
    """1/A of an OTA at the differential output x (FS).

    1/A rises with the square of the output, from gain_db at mid swing to
    swing_gain_db at SWING_FS, which gives odd-order distortion only.
    """
    middle = 10 ** (-gain_db / 20)
    edge = 10 ** (-swing_gain_db / 20)
    return middle + (edge - middle) * (x / SWING_FS) ** 2


def kick_ratio(cs, ci, cp, load):
    """First move of the output, the wrong way, as a share of the whole step.

    When phase 2 starts the sampling capacitor's charge reaches the summing
    node before the OTA responds, and Ci carries the summing node's step to
    the output, loaded by `load`.
    """
    return ci ** 2 / ((load + ci) * (cs + cp) + ci * load)


def settling_error(distance, slew, tau, time, ops=_ARRAYS):
    """What remains of `distance` after `time`: slewing at `slew` until the
    remaining error is slew times tau, then decaying with tau."""
    knee = slew * tau
    slewing = ops.maximum(distance - knee, 0.0) / slew
    return (ops.minimum(distance, knee) * ops.exp(-ops.maximum(time - slewing, 0.0) / tau)
            + slew * ops.maximum(slewing - time, 0.0))


class Integrator:
    """Coefficients of one integrator with its OTA's errors."""

    def __init__(self, cs, ci, cp, load, gain_db, swing_gain_db, loop_mhz, slew_v_us, phase_us, limit):
        self.a = cs / ci
        # feedback factor in phase 2 (integrating) and phase 1 (holding)
        self.beta = ci / (ci + cs + cp)
        self.beta_hold = ci / (ci + cp)
        self.gain_db, self.swing_gain_db = gain_db, swing_gain_db
        self.finite_gain = math.isfinite(gain_db) or math.isfinite(swing_gain_db)
        self.settles = math.isfinite(slew_v_us) and math.isfinite(loop_mhz)
        self.slew = slew_v_us / FULL_SCALE
        self.tau = 1 / (2 * math.pi * loop_mhz)
        self.phase_us = phase_us
        self.kick = kick_ratio(cs, ci, cp, load)
        # Phase 1 recovers the settling error's charge on Cp and Ci, and
        # only what stays on Cs when phase 2 ends is lost.
        self.kept = cs / (ci + cs + cp)
        self.limit = limit

    def advance(self, x, drive, ops=_ARRAYS):
        """The state after one cycle from x with the integrator input `drive`."""
        step = self.a * drive

        # x[n+1] = p x[n] + g a drive
        #   g = 1 / (1 + 1/(A beta)) at the new output
        #   p = g (1 + 1/(A beta_hold)) at the held output
        if self.finite_gain:
            held = inverse_gain(self.gain_db, self.swing_gain_db, x)
            reached = inverse_gain(self.gain_db, self.swing_gain_db, x + step)
            g = 1 / (1 + reached / self.beta)
            p = g * (1 + held / self.beta_hold)
            target = p * x + g * step
        else:
            target = x + step

        # less the part of the step not settled when phase 2 ends
        if self.settles:
            distance = abs(step) * (1 + self.kick)
            short = settling_error(distance, self.slew, self.tau, self.phase_us, ops)
            target = target - self.kept * ops.sign(step) * short

        # clipped at the output swing
        return ops.maximum(ops.minimum(target, self.limit), -self.limit)

    def step_response(self, step, x_end):
        """90% time (us) of a step `step` (FS) and the summing-node voltage
        (mV) when phase 2 ends, as the step bench measures them."""
        if not self.settles:
            raise ValueError("the step response needs a finite slew rate and loop bandwidth")
        distance = abs(step) * (1 + self.kick)
        knee = self.slew * self.tau
        slewing = max(distance - knee, 0.0) / self.slew
        tenth = 0.1 * abs(step)
        if tenth >= knee:
            ninety = (distance - tenth) / self.slew
        else:
            ninety = slewing + self.tau * math.log(min(distance, knee) / tenth)
        short = settling_error(distance, self.slew, self.tau, self.phase_us, _FLOATS)
        static = abs(x_end) * inverse_gain(self.gain_db, self.swing_gain_db, x_end)
        return ninety, (self.beta * short + static) * FULL_SCALE * 1e3


class Model:
    """The loop's coefficients at one set of parameters."""

    def __init__(self, params):
        self.params = params
        self.first = Integrator(params.cs1_pf, params.ci1_pf, params.cp1_pf, params.load1_pf,
                                params.gain1_db, params.swing_gain1_db, params.loop1_mhz,
                                params.slew1_v_us, params.phase_us, params.x1_limit_fs)
        self.second = Integrator(params.cs2a_pf + params.cs2b_pf, params.ci2_pf, params.cp2_pf,
                                 params.load2_pf, params.gain2_db, params.swing_gain2_db, params.loop2_mhz,
                                 params.slew2_v_us, params.phase_us, params.x2_limit_fs)
        self.r = params.r
        self.input_offset = params.ota1_offset_mv * 1e-3 / FULL_SCALE
        self.threshold = params.comparator_offset_mv * 1e-3 / FULL_SCALE
        self.hysteresis = params.comparator_hysteresis_mv * 1e-3 / FULL_SCALE
        # white in-band power P needs a per-sample variance of P times OSR
        self.noise_sigma = math.sqrt((params.ktc_uvrms ** 2 + params.white_uvrms ** 2) * OSR) \
            * 1e-6 / FULL_SCALE

    def decide(self, x2, y_prev):
        """y[n] = sign(x2[n] - threshold), the threshold moved toward the last decision."""
        if np.ndim(x2):
            return np.where(x2 >= self.threshold - 0.5 * self.hysteresis * y_prev, 1.0, -1.0)
        return 1.0 if x2 >= self.threshold - 0.5 * self.hysteresis * y_prev else -1.0

    def advance(self, x1, x2, y, u, ops=_ARRAYS):
        # x1[n+1] = p1 x1[n] + g1 a1 (u[n] + offset - y[n])
        x1_next = self.first.advance(x1, u + self.input_offset - y, ops)
        # x2[n+1] = p2 x2[n] + g2 a2 (x1[n] - r y[n])
        x2_next = self.second.advance(x2, x1 - self.r * y, ops)
        return x1_next, x2_next


def simulate(u, params, x1=0.0, x2=0.0, y_prev=1.0, noise_seed=None, column_seeds=None):
    """Iterate the loop with its errors for an input u (FS per cycle).

    Returns y, x1 and x2 as run() does. u may also hold one record a column
    (cycles by runs), which runs them side by side with one start state.
    kT/C and ota1's sampled white noise are added to u as seeded Gaussian
    samples: from one generator seeded with noise_seed, or from one generator
    a column seeded with each entry of column_seeds, so that a column's noise
    does not depend on the others. With neither seed the noise is left out.
    """
    model = Model(params)
    u = np.asarray(u, dtype=float)
    if u.ndim not in (1, 2) or u.shape[0] == 0 or not np.all(np.isfinite(u)):
        raise ValueError("the input must be a finite record, one column a run")
    if noise_seed is not None and column_seeds is not None:
        raise ValueError("give noise_seed or column_seeds, not both")
    if column_seeds is not None and (u.ndim != 2 or len(column_seeds) != u.shape[1]):
        raise ValueError("column_seeds needs one seed a column of a two-dimensional input")
    if model.noise_sigma > 0:
        if noise_seed is not None:
            u = u + model.noise_sigma * np.random.default_rng(noise_seed).standard_normal(u.shape)
        elif column_seeds is not None:
            noise = [np.random.default_rng(seed).standard_normal(u.shape[0]) for seed in column_seeds]
            u = u + model.noise_sigma * np.column_stack(noise)

    y = np.empty(u.shape)
    state1 = np.empty((u.shape[0] + 1,) + u.shape[1:])
    state2 = np.empty_like(state1)
    state1[0], state2[0] = x1, x2
    if u.ndim == 1:
        x1, x2, decision = float(x1), float(x2), float(y_prev)
        for n, level in enumerate(u.tolist()):
            decision = model.decide(x2, decision)
            y[n] = decision
            x1, x2 = model.advance(x1, x2, decision, level, _FLOATS)
            state1[n + 1], state2[n + 1] = x1, x2
    else:
        decision = np.full(u.shape[1], float(y_prev))
        for n in range(u.shape[0]):
            decision = model.decide(state2[n], decision)
            y[n] = decision
            state1[n + 1], state2[n + 1] = model.advance(state1[n], state2[n], decision, u[n])
    return y, state1, state2


def step(x1, x2, y, u, params):
    """x1[n+1] and x2[n+1] from x1[n], x2[n] and a forced y[n], noise off.

    Takes scalars or arrays of equal shape.
    """
    arrays = [np.asarray(value, dtype=float) for value in (x1, x2, y, u)]
    x1_next, x2_next = Model(params).advance(*arrays)
    return np.asarray(x1_next, float), np.asarray(x2_next, float)
