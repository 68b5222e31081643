import numpy as np
import pytest

import modulator
import sinc3


# LOOP

@pytest.mark.parametrize("u", [0.04, 0.3, 0.78])
def test_noiseless_mean_lands_on_the_ideal_mean(u):
    cycles = 20000
    bits = modulator.run(u, cycles)
    assert modulator.reading(bits) == pytest.approx(modulator.ideal_mean(u), abs=2.0 / cycles)


def test_a_larger_input_reads_higher():
    low = modulator.reading(modulator.run(0.2, 4000))
    high = modulator.reading(modulator.run(0.6, 4000))
    assert high - low == pytest.approx(0.2, abs=2e-3)


def test_a_negative_input_reads_below_one_half():
    assert modulator.reading(modulator.run(-0.3, 8000)) == pytest.approx(0.35, abs=1e-3)


def test_the_loop_matches_the_reference_loop():
    import loop
    expected, _, _ = loop.run_loop(0.37, 3000, a2=modulator.A2)
    assert np.array_equal(modulator.run(0.37, 3000), expected)


def test_noise_needs_a_seeded_generator():
    with pytest.raises(ValueError):
        modulator.run(0.3, 100, decision_rms=0.01)


def test_a_named_seed_repeats_and_another_name_differs():
    first = modulator.run(0.3, 2000, 0.05, modulator.generator("tt/0"))
    again = modulator.run(0.3, 2000, 0.05, modulator.generator("tt/0"))
    other = modulator.run(0.3, 2000, 0.05, modulator.generator("tt/1"))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_reading_refuses_an_empty_stream():
    with pytest.raises(ValueError):
        modulator.reading(np.array([1, 0]), drop=2)


# NOISE TERMS

def test_kt_c_of_the_low_corner_sampling_capacitor():
    assert modulator.kt_c_rms(125.0, 4.5e-12) == pytest.approx(34.9e-6, rel=0.01)


def test_sensor_noise_at_4k5_and_125_c_through_10_mhz():
    assert modulator.thermal_rms(125.0, 4500.0, 10e6) == pytest.approx(31.4e-6, rel=0.01)


def test_terms_add_in_power():
    assert modulator.combined(3.0, 4.0) == pytest.approx(5.0)


# RESOLUTION

def test_twelve_bits_at_the_architecture_figures():
    sigma = 69.6e-3 / (2 ** 12 * np.sqrt(12.0))
    assert modulator.resolution_bits(69.6e-3, sigma) == pytest.approx(12.0)
    assert sigma == pytest.approx(4.9e-6, rel=0.01)


def test_sixty_microvolts_a_decision_is_about_four_at_the_output():
    assert modulator.output_rms(60e-6) == pytest.approx(3.93e-6, rel=0.01)


def test_twice_the_noise_costs_one_bit():
    once = modulator.estimated_resolution(69.6e-3, 60e-6, 1e-6)
    twice = modulator.estimated_resolution(69.6e-3, 120e-6, 2e-6)
    assert once - twice == pytest.approx(1.0, abs=1e-9)


def test_twice_the_noise_costs_one_bit_in_the_simulated_loop():
    inputs = [0.1, 0.45, 0.8]
    once = modulator.simulated_resolution(inputs, 0.01, seed_name="double", outputs=2048)
    twice = modulator.simulated_resolution(inputs, 0.02, seed_name="double", outputs=2048)
    assert once["resolution_bits"] - twice["resolution_bits"] == pytest.approx(1.0, abs=0.1)


# The loop's own quantization noise is left out of the estimate, so the noise here is kept well above it. Near
# the top of the range it is not negligible (about 12.6 bits at 0.71 Vr without noise).
@pytest.mark.parametrize("decision, slow", [(1e-3, 0.0), (6e-4, 3e-5), (8e-4, 0.0)])
def test_estimate_agrees_with_the_simulated_loop(decision, slow):
    inputs = np.array([0.078, 0.24, 0.39, 0.55, 0.71])
    simulated = modulator.simulated_resolution(inputs, decision, slow, seed_name="agree", outputs=4096)
    span_at_z = 2.0 * simulated["span"]
    estimate = modulator.estimated_resolution(span_at_z, decision, slow)
    assert simulated["resolution_bits"] == pytest.approx(estimate, abs=0.3)


def test_noise_at_a_single_input_has_no_span():
    with pytest.raises(ValueError):
        modulator.simulated_resolution([0.3], 0.01, seed_name="one", outputs=256)


# LINEARITY AND GAIN

RS = np.array([500.0, 1500.0, 2500.0, 3500.0, 4500.0])


def test_a_straight_line_has_no_deviation():
    assert modulator.straight_line_deviation_pct(RS, 0.5 + 8e-5 * RS) == pytest.approx(0.0, abs=1e-9)


def test_a_known_bow_gives_its_deviation():
    # A bow of 1 % of span through the ends: on five points the best line sits half of it from the ends.
    readings = 0.5 + 8e-5 * RS + 0.01 * 0.32 * (1 - ((RS - 2500.0) / 2000.0) ** 2)
    assert modulator.straight_line_deviation_pct(RS, readings) == pytest.approx(0.5, rel=1e-6)


def test_deviation_does_not_depend_on_the_order_of_the_points():
    readings = 0.5 + 8e-5 * RS + np.array([0.0, 1e-3, 0.0, -2e-3, 0.0])
    order = np.array([3, 0, 4, 1, 2])
    assert modulator.straight_line_deviation_pct(RS[order], readings[order]) == pytest.approx(
        modulator.straight_line_deviation_pct(RS, readings))


def test_deviation_refuses_flat_or_short_data():
    with pytest.raises(ValueError):
        modulator.straight_line_deviation_pct(RS, np.full(5, 0.6))
    with pytest.raises(ValueError):
        modulator.straight_line_deviation_pct(RS[:2], np.array([0.5, 0.6]))


def test_ideal_slope_has_no_gain_error_and_a_short_gain_reads_negative():
    assert modulator.gain_error_pct(RS, 0.5 + RS / (2 * 0.25 * 25e3), 0.25, 25e3) == pytest.approx(0.0, abs=1e-9)
    assert modulator.gain_error_pct(RS, 0.5 + 0.98 * RS / (2 * 0.25 * 25e3), 0.25, 25e3) == pytest.approx(-2.0)


# DECIMATOR

def test_a_constant_stream_reads_its_level():
    assert np.all(sinc3.readings(np.ones(128 * 12, dtype=int)) == 1.0)
    assert np.all(sinc3.readings(np.zeros(128 * 12, dtype=int)) == 0.0)


def test_full_scale_wraps_in_22_bits_as_the_logic_does():
    words = sinc3.decimate(np.ones(128 * 8, dtype=int))
    assert words[2:].tolist() == [2 ** 21] * 6
    assert words.max() < 2 ** sinc3.STATE_BITS


def test_a_periodic_pattern_reads_its_mean():
    pattern = np.tile([1, 1, 0, 1], 128 * 4)
    assert sinc3.readings(pattern) == pytest.approx(np.full(sinc3.readings(pattern).size, 0.75))


def test_a_step_settles_after_three_words():
    bits = np.concatenate((np.zeros(128 * 4, dtype=int), np.ones(128 * 6, dtype=int)))
    words = sinc3.readings(bits)
    assert words[1] == 0.0
    assert 0 < words[2] < words[3] < 1.0
    assert np.all(words[5:] == 1.0)


def test_noise_gain_is_near_0_55_over_osr():
    assert sinc3.noise_gain() == pytest.approx(0.55 / 128, rel=0.1)


def test_white_noise_through_the_filter_matches_the_noise_gain():
    rng = modulator.generator("white")
    noise = rng.standard_normal(128 * 6000)
    taps = sinc3.impulse_response()
    filtered = np.convolve(noise, taps, mode="valid")[::128]
    assert filtered.var() == pytest.approx(0.55 / 128, rel=0.1)


def test_garbled_streams_are_refused():
    with pytest.raises(ValueError):
        sinc3.decimate(np.full(256, 2))
    with pytest.raises(ValueError):
        sinc3.decimate(np.ones(100, dtype=int))
