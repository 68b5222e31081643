import math

import numpy as np
import pytest

import modbench
import modulator
import noise

ZETA_3 = 1.2020569031595942
BOLTZMANN = 1.380649e-23


# SPECTRA

def test_band_rms_of_a_white_density():
    frequency = np.logspace(0, 8, 801)
    density = np.full_like(frequency, 3e-12)
    assert noise.band_rms(frequency, density, 4e3, 10e6) == pytest.approx(3e-12 * math.sqrt(10e6 - 4e3), rel=1e-3)


def test_band_rms_of_a_flicker_density():
    frequency = np.logspace(0, 6, 6001)
    density = 1e-9 / np.sqrt(frequency)
    expected = 1e-9 * math.sqrt(math.log(4e3))
    assert noise.band_rms(frequency, density, 1.0, 4e3) == pytest.approx(expected, rel=1e-3)


def test_a_band_outside_the_spectrum_or_a_nan_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(modbench.BenchError):
        noise.band_rms(frequency, np.ones_like(frequency), 1e4, 1e5)
    density = np.ones_like(frequency)
    density[10] = np.nan
    with pytest.raises(modbench.BenchError):
        noise.band_rms(frequency, density, 1.0, 1e3)


def test_filtered_rms_scales_with_the_transfer_magnitude():
    frequency = np.logspace(3, 8, 501)
    density = np.full_like(frequency, 10e-9)
    assert noise.filtered_rms(frequency, density, np.full_like(frequency, -2.0), 4e3, 70e6) == pytest.approx(
        2 * 10e-9 * math.sqrt(70e6 - 4e3), rel=1e-6)
    with pytest.raises(modbench.BenchError):
        noise.filtered_rms(frequency, density, np.ones(10), 4e3, 70e6)


def test_white_and_flicker_are_recovered_from_their_sum():
    frequency = np.logspace(3, 8, 101)
    density = np.sqrt((17e-9) ** 2 + (150e-9) ** 2 * 1e3 / frequency)
    white, flicker = noise.white_and_flicker(frequency, density, 80e6)
    assert white == pytest.approx(17e-9, rel=1e-3)
    assert math.sqrt(flicker / 1e3) == pytest.approx(150e-9, rel=1e-3)


def test_white_and_flicker_scale_with_the_density():
    frequency = np.logspace(3, 8, 101)
    density = np.sqrt((17e-9) ** 2 + (150e-9) ** 2 * 1e3 / frequency)
    white, flicker = noise.white_and_flicker(frequency, 2 * density, 80e6)
    assert white == pytest.approx(34e-9, rel=1e-3)
    assert flicker == pytest.approx(4 * (150e-9) ** 2 * 1e3, rel=1e-3)


@pytest.mark.parametrize("garble", ["nan", "rising", "short"])
def test_a_spectrum_that_is_no_floor_with_a_flicker_rise_fails(garble):
    frequency = np.logspace(3, 8, 101)
    density = np.sqrt((17e-9) ** 2 + (150e-9) ** 2 * 1e3 / frequency)
    if garble == "nan":
        density[40] = np.nan
    elif garble == "rising":
        density = 1e-9 * np.sqrt(frequency / 1e3)
    else:
        frequency, density = frequency[:5], density[:5]
    with pytest.raises(modbench.BenchError):
        noise.white_and_flicker(frequency, density, 80e6)


# DETECTOR 1/F

SQRT2 = math.sqrt(2)
FIRST_LINE, THIRD_LINE = (2 + SQRT2) / 8, (2 - SQRT2) / 8  # 1/(16 sin^2(pi/8)) and 1/(16 sin^2(3 pi/8))
CHOP_HZ = 128e3


def flicker_density(frequency, flicker):
    return np.sqrt(flicker / np.asarray(frequency))


def test_chop_line_weights_known_answers():
    weights = noise.chop_line_weights(np.arange(0, 10))
    assert weights == pytest.approx([0, FIRST_LINE, 0, THIRD_LINE, 0, THIRD_LINE, 0, FIRST_LINE, 0, FIRST_LINE])


def test_chop_line_weights_match_the_lines_of_the_chop_sequence():
    sequence = np.array([1, 1, 1, 1, -1, -1, -1, -1], dtype=float)
    lines = np.abs(np.fft.fft(sequence) / sequence.size) ** 2
    assert noise.chop_line_weights(np.arange(8)) == pytest.approx(lines, abs=1e-15)
    assert lines.sum() == pytest.approx(1.0)


def test_chop_line_weights_of_a_long_period_tend_to_the_continuous_square_wave():
    lines = np.array([1, 3, 5])
    assert noise.chop_line_weights(lines, period=4000) == pytest.approx(4 / (math.pi * lines) ** 2, rel=1e-5)


@pytest.mark.parametrize("lines, period", [(np.arange(4), 7), (np.arange(4), 0), (np.array([-1, 1]), 8),
                                           (np.array([1.0, 3.0]), 8)])
def test_chop_line_weights_with_garbled_inputs_fail(lines, period):
    with pytest.raises(ValueError):
        noise.chop_line_weights(lines, period)


SWEEP = np.logspace(0, 8.3, 167)


def test_a_chopped_flicker_residual_from_the_first_line_alone():
    # a band below the third line keeps m = 1 alone: 2 |C_1|^2 K/f_ch
    density = noise.chopped_residual_density(SWEEP, flicker_density(SWEEP, 2e-11), CHOP_HZ, 2 * CHOP_HZ)
    assert density == pytest.approx(2 * FIRST_LINE * 2e-11 / CHOP_HZ, rel=1e-9)


def test_a_chopped_flicker_residual_sums_every_odd_line_to_the_band():
    expected = 2 * 2e-11 / CHOP_HZ * (FIRST_LINE * (1 + 1 / 7) + THIRD_LINE * (1 / 3 + 1 / 5))
    assert noise.chopped_residual_density(SWEEP, flicker_density(SWEEP, 2e-11), CHOP_HZ, 7.5 * CHOP_HZ) == \
        pytest.approx(expected, rel=1e-9)
    assert noise.chopped_residual_density(SWEEP, flicker_density(SWEEP, 2e-11), CHOP_HZ, 7 * CHOP_HZ) == \
        pytest.approx(expected, rel=1e-9)


def continuous_rule(flicker, top):
    harmonics = np.arange(1, int(top // CHOP_HZ) + 1, 2, dtype=float)
    return 8 / math.pi ** 2 * np.sum(flicker / (harmonics * CHOP_HZ) / harmonics ** 2)


@pytest.mark.parametrize("top, ratio", [(65e6, 2.458), (10e6, 1.903)])
def test_lines_above_fs_raise_the_residual_over_the_continuous_rule(top, ratio):
    density = noise.chopped_residual_density(SWEEP, flicker_density(SWEEP, 2e-11), CHOP_HZ, top)
    assert density / continuous_rule(2e-11, top) == pytest.approx(ratio, rel=1e-3)


def test_chopped_white_noise_keeps_the_density_of_sampled_white_noise():
    # white noise W^2 up to B read once a cycle has 2 W^2 B/fs near DC, with or without the chopper
    white = np.full_like(SWEEP, 10e-9)
    fs = 8 * CHOP_HZ
    assert noise.chopped_residual_density(SWEEP, white, CHOP_HZ, 8 * fs) == pytest.approx(2 * 1e-16 * 8, rel=1e-9)


@pytest.mark.parametrize("garble", ["short", "nan", "shape", "negative"])
def test_a_chopped_residual_of_a_garbled_spectrum_fails(garble):
    frequency, density = SWEEP, flicker_density(SWEEP, 2e-11)
    if garble == "short":
        frequency, density = frequency[:100], density[:100]
    elif garble == "nan":
        density = density.copy()
        density[120] = np.nan
    elif garble == "shape":
        density = density[:-1]
    else:
        density = -density
    with pytest.raises(modbench.BenchError):
        noise.chopped_residual_density(frequency, density, CHOP_HZ, 65e6)


@pytest.mark.parametrize("chop_hz, top", [(0.0, 65e6), (CHOP_HZ, 64e3)])
def test_a_chopped_residual_with_a_chop_outside_the_band_fails(chop_hz, top):
    with pytest.raises(ValueError):
        noise.chopped_residual_density(SWEEP, flicker_density(SWEEP, 2e-11), chop_hz, top)


CHOPPED_K, UNCHOPPED_K = 2e-11, 1e-13


def test_unchopped_flicker_is_slow_below_the_output_band():
    parts = noise.detector_flicker_parts(SWEEP, flicker_density(SWEEP, CHOPPED_K),
                                         flicker_density(SWEEP, UNCHOPPED_K), 70e6)
    decision, slow = parts["unchopped"]
    assert decision == pytest.approx(math.sqrt((CHOPPED_K + UNCHOPPED_K) * math.log(70e6 / 4e3)), rel=3e-3)
    assert slow == pytest.approx(math.sqrt((CHOPPED_K + UNCHOPPED_K) * math.log(4e3)), rel=3e-3)
    assert parts["chopped"] == (0.0, 0.0)


def test_only_the_chopped_sources_are_moved_to_the_chop_lines():
    parts = noise.detector_flicker_parts(SWEEP, flicker_density(SWEEP, CHOPPED_K),
                                         flicker_density(SWEEP, UNCHOPPED_K), 65e6, chop_hz=CHOP_HZ)
    residual = noise.chopped_residual_density(SWEEP, flicker_density(SWEEP, CHOPPED_K), CHOP_HZ, 65e6)
    assert parts["chopped"][0] == pytest.approx(math.sqrt(CHOPPED_K * math.log(65e6)), rel=3e-3)
    assert parts["chopped"][1] == pytest.approx(math.sqrt(residual * (4e3 - 1.0)))
    assert parts["chopped"][1] == pytest.approx(1.144e-6, rel=0.005)
    assert parts["unchopped"][1] == pytest.approx(math.sqrt(UNCHOPPED_K * math.log(4e3)), rel=3e-3)
    assert parts["unchopped"][0] == pytest.approx(math.sqrt(UNCHOPPED_K * math.log(65e6 / 4e3)), rel=3e-3)


def test_swapped_chopped_and_unchopped_sources_give_another_slow_term():
    chopped, unchopped = flicker_density(SWEEP, CHOPPED_K), flicker_density(SWEEP, UNCHOPPED_K)
    detector = {"frequency": SWEEP, "band": 65e6, "chop_hz": CHOP_HZ}
    right = noise.detector_flicker({**detector, "chopped": chopped, "unchopped": unchopped})
    swapped = noise.detector_flicker({**detector, "chopped": unchopped, "unchopped": chopped})
    assert swapped[1] > 5 * right[1]


def test_the_detector_term_joins_its_parts():
    chopped, unchopped = flicker_density(SWEEP, CHOPPED_K), flicker_density(SWEEP, UNCHOPPED_K)
    detector = {"frequency": SWEEP, "band": 65e6, "chop_hz": CHOP_HZ, "chopped": chopped, "unchopped": unchopped}
    parts = noise.detector_flicker_parts(SWEEP, chopped, unchopped, 65e6, CHOP_HZ)
    decision, slow = noise.detector_flicker(detector)
    assert slow == pytest.approx(math.hypot(parts["chopped"][1], parts["unchopped"][1]))
    assert decision == pytest.approx(math.hypot(parts["chopped"][0], parts["unchopped"][0]))


def test_a_faster_chop_leaves_less_residual():
    density = flicker_density(SWEEP, CHOPPED_K)
    slow = noise.detector_flicker_parts(SWEEP, density, 0 * density, 1e8, chop_hz=128e3)["chopped"][1]
    faster = noise.detector_flicker_parts(SWEEP, density, 0 * density, 1e8, chop_hz=512e3)["chopped"][1]
    assert faster < slow / 1.9


# TERMS

def test_sampled_difference_known_answers():
    values = noise.sampled_difference([0.0, 1e6 / 6, 1e6 / 2, 1e6], 1e-6)
    assert values == pytest.approx([0.0, 1.0, 2.0, 0.0], abs=1e-12)


def test_reference_corner_known_answer():
    assert noise.reference_corner_hz(0.11, 5e-6) == pytest.approx(1 / (2 * math.pi * 22e3 * modbench.CREF_F))


FREQUENCY = np.logspace(0, 8.3, 167)
BAND, OUT = 70e6, 4e3
WHITE = {"sensor": 9e-9, "ramp": 2e-11, "ratio": 1e-12, "threshold": 3e-9, "vcm": 20e-9, "vref": 1e-9}
REF = {"vr": 0.11, "ki": 5e-6, "cs": 5e-12}
POINT = {"rs": 4500.0, "gain": 0.87, "temp": 125.0, "u": 0.078}
DETECTOR = {"band": BAND, "white": 20e-9, "frequency": FREQUENCY, "chopped": np.sqrt(2e-11 / FREQUENCY),
            "unchopped": np.sqrt(1e-13 / FREQUENCY), "chop_hz": None}


def inputs(vcm_interval=0.5e-6, transfer_ohm=4000.0, vcm_transfer=0.1):
    flat = {name: np.full_like(FREQUENCY, value) for name, value in WHITE.items()}
    ramp = {"frequency": FREQUENCY, "ramp": flat["ramp"], "ratio": flat["ratio"]}
    island = {"frequency": FREQUENCY, "sensor": flat["sensor"], "ramp_transfer": np.full_like(FREQUENCY, transfer_ohm),
              "threshold": flat["threshold"], "vcm": flat["vcm"], "vcm_transfer": np.full_like(FREQUENCY, vcm_transfer),
              "vref": flat["vref"], "vcm_interval": vcm_interval}
    return ramp, island


def test_noise_terms_known_answers():
    ramp, island = inputs()
    terms = noise.noise_terms(POINT, REF, DETECTOR, ramp, island)
    assert list(terms) == noise.TERMS
    white = lambda name, low, high: WHITE[name] * math.sqrt(high - low)  # noqa: E731
    corner = noise.reference_corner_hz(REF["vr"], REF["ki"])
    assert terms["kT/Cs"] == pytest.approx((math.sqrt(BOLTZMANN * 398.15 / 5e-12), 0.0))
    assert terms["detector white"] == pytest.approx((20e-9 * math.sqrt(BAND), 0.0))
    assert terms["detector 1/f"] == pytest.approx((math.sqrt(2.01e-11 * math.log(BAND / OUT)),
                                                   math.sqrt(2.01e-11 * math.log(OUT))), rel=3e-3)
    assert terms["sensor"] == pytest.approx((white("sensor", OUT, BAND), 0.0), rel=1e-3)
    assert terms["ramp source"][0] == pytest.approx(4000.0 * white("ramp", OUT, BAND), rel=1e-3)
    assert terms["ramp source"][1] == pytest.approx(0.87 * 4500.0 * math.hypot(
        white("ratio", 1.0, corner), white("ramp", corner, OUT)), rel=2e-2)
    assert terms["threshold"] == pytest.approx((white("threshold", OUT, BAND), white("threshold", 1.0, OUT)), rel=1e-3)
    assert terms["VREF"][0] == pytest.approx(white("vref", OUT, BAND), rel=1e-3)
    assert terms["VREF"][1] == pytest.approx(0.078 / 0.11 * white("vref", corner, OUT), rel=2e-2)


def test_the_vcm_term_is_its_change_over_the_interval():
    ramp, island = inputs(vcm_interval=0.0)
    assert noise.noise_terms(POINT, REF, DETECTOR, ramp, island)["VCM"] == (0.0, 0.0)

    # a white density through 2|sin(pi f T)| integrates to 2(b - a) - (sin(2 pi b T) - sin(2 pi a T))/(pi T)
    interval = 0.5e-6
    ramp, island = inputs(vcm_interval=interval)
    frequency = np.logspace(0, 8.3, 20001)
    island = {**island, "frequency": frequency, "vcm": np.full_like(frequency, 20e-9),
              "vcm_transfer": np.full_like(frequency, 0.1)}
    decision = noise.filtered_rms(frequency, island["vcm"],
                                  island["vcm_transfer"] * noise.sampled_difference(frequency, interval), OUT, 1e6)
    power = 2 * (1e6 - OUT) - (math.sin(2 * math.pi * 1e6 * interval) - math.sin(2 * math.pi * OUT * interval)) / (
        math.pi * interval)
    assert decision == pytest.approx(0.1 * 20e-9 * math.sqrt(power), rel=1e-3)


def test_a_chopped_detector_moves_its_flicker_out_of_the_slow_term():
    ramp, island = inputs()
    plain = noise.noise_terms(POINT, REF, DETECTOR, ramp, island)["detector 1/f"]
    chopped = noise.noise_terms(POINT, REF, {**DETECTOR, "chop_hz": 128e3}, ramp, island)["detector 1/f"]
    assert chopped[1] < plain[1] / 5
    assert chopped[0] > plain[0]


def test_terms_on_other_frequencies_or_with_a_missing_spectrum_fail():
    ramp, island = inputs()
    with pytest.raises(modbench.BenchError):
        noise.noise_terms(POINT, REF, DETECTOR, {**ramp, "frequency": FREQUENCY * 1.01}, island)
    del island["vcm_transfer"]
    with pytest.raises(KeyError):
        noise.noise_terms(POINT, REF, DETECTOR, ramp, island)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_terms_take_each_part_at_its_own_largest_in_either_order(order):
    points = [{"sensor": (30e-6, 0.0), "ramp source": (90e-6, 1e-6)},
              {"sensor": (60e-6, 0.0), "ramp source": (40e-6, 2e-6)}][::order]
    worst = noise.worst_terms(points)
    assert worst == {"sensor": (60e-6, 0.0), "ramp source": (90e-6, 2e-6)}


def test_worst_terms_need_the_same_terms_at_every_point():
    with pytest.raises(ValueError):
        noise.worst_terms([{"sensor": (1.0, 0.0)}, {"ramp source": (1.0, 0.0)}])
    with pytest.raises(ValueError):
        noise.worst_terms([])


def test_noise_rows_shape_the_decision_term_and_pass_the_slow_one():
    rows = noise.noise_rows({"white": (100e-6, 0.0), "slow": (0.0, 3e-6)})
    gain = modulator.output_rms(1.0)
    assert rows["white"]["output"] == pytest.approx(100e-6 * gain)
    assert rows["slow"]["output"] == pytest.approx(3e-6)
    assert rows["total"]["output"] == pytest.approx(math.hypot(100e-6 * gain, 3e-6))
