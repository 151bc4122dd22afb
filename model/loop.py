# ==============================================================================
# loop.py : second-order Boser-Wooley loop equations in FS units
# ==============================================================================

import numpy as np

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
