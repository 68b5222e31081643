import numpy as np
import pytest

import loop


@pytest.mark.parametrize("u", [0.08, 0.4, 0.72])
def test_bit_mean_follows_the_input(u):
    bits, _, _ = loop.run_loop(u, 4000)
    assert bits[100:].mean() == pytest.approx(0.5 + u / 2, abs=2e-3)


def test_first_state_centres_on_twice_the_input():
    _, x1, _ = loop.run_loop(0.4, 4000)
    assert x1[100:].mean() == pytest.approx(0.8, abs=0.02)


def test_states_stay_bounded_inside_the_stable_range():
    for u in (0.08, 0.72):
        _, x1, x2 = loop.run_loop(u, 4000)
        assert np.abs(x1).max() < 4 and np.abs(x2).max() < 5


def test_sign_of_the_input_moves_the_mean_the_right_way():
    low, _, _ = loop.run_loop(0.1, 2000)
    high, _, _ = loop.run_loop(0.6, 2000)
    assert high.mean() > low.mean() + 0.2
