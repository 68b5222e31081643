"""Behavioural loop of the second-order ZCB modulator."""

import numpy as np


def run_loop(u_over_vr, cycles, a2=0.5, x1_start=0.0, x2_start=0.0, y_start=(0, 0)):
    """Bit stream and integrator states of the loop, states in units of Vr.

    X1[n] = X1[n-1] + u - v[n-2]
    X2[n] = X2[n-1] + a2 * (X1[n] - 2 v[n-1])
    q[n]  = X2[n] > 0,  v = 2q - 1
    """
    bits = np.zeros(cycles, dtype=int)
    x1 = np.zeros(cycles)
    x2 = np.zeros(cycles)
    v_two_back, v_one_back = 2 * y_start[0] - 1, 2 * y_start[1] - 1
    state1, state2 = x1_start, x2_start
    for n in range(cycles):
        state1 = state1 + u_over_vr - v_two_back
        state2 = state2 + a2 * (state1 - 2 * v_one_back)
        bits[n] = 1 if state2 > 0 else 0
        x1[n], x2[n] = state1, state2
        v_two_back, v_one_back = v_one_back, 2 * bits[n] - 1
    return bits, x1, x2
