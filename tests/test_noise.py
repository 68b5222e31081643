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

def test_flicker_rms_known_answer():
    assert noise.flicker_rms(1e-12, 1.0, math.e ** 4) == pytest.approx(2e-6)
    with pytest.raises(ValueError):
        noise.flicker_rms(1e-12, 4e3, 1.0)


def test_chopped_density_from_the_first_harmonic_alone():
    # a band top below the third harmonic keeps only n = 1
    assert noise.chopped_flicker_density(2e-11, 128e3, 300e3) == pytest.approx(8 / math.pi ** 2 * 2e-11 / 128e3)


def test_chopped_density_sums_the_odd_harmonics():
    expected = 8 / math.pi ** 2 * 2e-11 / 128e3 * (1 + 1 / 27 + 1 / 125)
    assert noise.chopped_flicker_density(2e-11, 128e3, 5 * 128e3) == pytest.approx(expected)
    assert noise.chopped_flicker_density(2e-11, 128e3, 6.9 * 128e3) == pytest.approx(expected)


def test_chopped_density_over_a_wide_band_tends_to_its_closed_form():
    assert noise.chopped_flicker_density(2e-11, 128e3, 1e12) == pytest.approx(
        7 * ZETA_3 / math.pi ** 2 * 2e-11 / 128e3, rel=1e-9)


@pytest.mark.parametrize("flicker, chop_hz, top", [(-1e-12, 128e3, 70e6), (1e-12, 0.0, 70e6), (1e-12, 128e3, 64e3)])
def test_a_chopped_density_with_garbled_inputs_fails(flicker, chop_hz, top):
    with pytest.raises(ValueError):
        noise.chopped_flicker_density(flicker, chop_hz, top)


def test_unchopped_flicker_is_slow_below_the_output_band():
    flicker = (150e-9) ** 2 * 1e3
    decision, slow = noise.detector_flicker(flicker, 70e6)
    assert decision == pytest.approx(math.sqrt(flicker * math.log(70e6 / 4e3)))
    assert slow == pytest.approx(math.sqrt(flicker * math.log(4e3)))
    assert slow == pytest.approx(13.7e-6, rel=0.01)


def test_chopped_flicker_leaves_the_folded_residual_slow():
    flicker = (150e-9) ** 2 * 1e3
    decision, slow = noise.detector_flicker(flicker, 70e6, chop_hz=128e3)
    density = 7 * ZETA_3 / math.pi ** 2 * flicker / 128e3
    assert slow == pytest.approx(math.sqrt(density * (4e3 - 1.0)), rel=1e-3)
    assert slow == pytest.approx(0.78e-6, rel=0.01)
    assert decision == pytest.approx(math.sqrt(flicker * math.log(70e6)))


def test_a_faster_chop_leaves_less_residual():
    flicker = 2e-11
    _, slow = noise.detector_flicker(flicker, 1e9, chop_hz=128e3)
    _, faster = noise.detector_flicker(flicker, 1e9, chop_hz=512e3)
    assert faster == pytest.approx(slow / 2, rel=1e-3)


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
DETECTOR = {"band": BAND, "white": 20e-9, "flicker": 2e-11, "chop_hz": None}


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
    assert terms["detector 1/f"] == pytest.approx(noise.detector_flicker(2e-11, BAND))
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
    assert chopped[1] < plain[1] / 10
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
