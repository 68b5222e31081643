import numpy as np
import pytest

import loop
import measure


# WINDOW MEAN

def test_triangular_weights_known_answer():
    assert measure.triangular_weights(4) == pytest.approx([1 / 6, 2 / 6, 2 / 6, 1 / 6])


def test_windowed_mean_constant_stream():
    assert measure.windowed_mean([1] * 80, 16, 64) == pytest.approx(1.0)
    assert measure.windowed_mean([0] * 80, 16, 64) == pytest.approx(0.0)


def test_windowed_mean_alternating_stream_is_half():
    bits = [0, 1] * 40
    assert measure.windowed_mean(bits, 16, 64) == pytest.approx(0.5, abs=1e-12)


def test_windowed_mean_drops_the_start():
    bits = [1] * 16 + [0] * 64
    assert measure.windowed_mean(bits, 16, 64) == pytest.approx(0.0)
    assert measure.windowed_mean(bits, 0, 64) > 0.05


def test_windowed_mean_weights_the_middle():
    centre = [0] * 16 + [0] * 31 + [1, 1] + [0] * 31
    edge = [0] * 16 + [1, 1] + [0] * 62
    assert measure.windowed_mean(centre, 16, 64) > 10 * measure.windowed_mean(edge, 16, 64)


@pytest.mark.parametrize("bits", [[1] * 70, [0, 1, 2] * 30, [[0, 1]] * 40])
def test_windowed_mean_rejects_short_or_garbled_streams(bits):
    with pytest.raises(measure.MeasureError):
        measure.windowed_mean(bits, 16, 64)


# BITS FROM THE WAVEFORM

def test_bits_from_wave_reads_each_cycle():
    cycles = 5
    pattern = [1, 0, 0, 1, 1]
    time = np.linspace(0, measure.SLOT_S + cycles * measure.CYCLE_S, 20001)
    index = np.clip(((time - measure.SLOT_S) // measure.CYCLE_S).astype(int), 0, cycles - 1)
    wave = 1.8 * np.array(pattern)[index]
    assert list(measure.bits_from_wave(time, wave, measure.SLOT_S, cycles, 1.8)) == pattern


def test_bits_from_wave_rejects_a_level_between_rails():
    time = np.linspace(0, 3 * measure.CYCLE_S, 1000)
    with pytest.raises(measure.MeasureError):
        measure.bits_from_wave(time, np.full_like(time, 0.9), measure.SLOT_S, 2, 1.8)


# POWER

def test_supply_power_sign_and_bench_current():
    time = np.linspace(0, 1e-6, 101)
    current = np.full_like(time, -100e-6)
    assert measure.supply_power_uw(time, current, 1.8, 0, 1e-6) == pytest.approx(180.0)
    assert measure.supply_power_uw(time, current, 1.8, 0, 1e-6, 5e-6) == pytest.approx(189.0)


def test_supply_power_averages_only_the_window():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, -200e-6, -100e-6)
    assert measure.supply_power_uw(time, current, 1.0, 1e-6, 2e-6) == pytest.approx(100.0, rel=1e-3)
    assert measure.supply_power_uw(time, current, 1.0, 0, 1e-6) == pytest.approx(200.0, rel=1e-3)


def test_mean_over_rejects_a_window_outside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 0, 2e-6)


# REFERENCE

def test_solve_vr_plan_value():
    g = 1.024e6 * 5e-12
    assert measure.solve_vr(5e-6, g, 25e3) == pytest.approx(0.1108, abs=2e-4)


def test_solve_vr_without_switched_load_is_ki_rref():
    assert measure.solve_vr(5e-6, 0.0, 25e3) == pytest.approx(0.125)


def test_switched_conductance_round_trip():
    g = 5.12e-6
    vr = measure.solve_vr(5e-6, g, 25e3)
    pin = 5e-6 - g * vr
    assert measure.switched_conductance(pin, 5e-6, vr) == pytest.approx(g)
    assert (5e-6 - pin) * 25e3 < vr < 5e-6 * 25e3


@pytest.mark.parametrize("args", [(-5e-6, 0.0, 25e3), (5e-6, -1e-6, 25e3), (5e-6, 0.0, 0.0)])
def test_solve_vr_rejects_bad_inputs(args):
    with pytest.raises(measure.MeasureError):
        measure.solve_vr(*args)


# WAVEFORM FILES

def test_read_wrdata_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    data = np.column_stack([time, time * 2, time, time * 3])
    path = tmp_path / "wave.txt"
    np.savetxt(path, data)
    w = measure.read_wrdata(path, ["a", "b"])
    assert w["b"] == pytest.approx(time * 3)


def test_read_wrdata_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text("0 1 0 2\n1e-9 2 1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])


# CHARGE BALANCE

@pytest.mark.parametrize("u", [-0.8, -0.1, 0.37, 0.9])
def test_charge_balanced_mean_is_exact_on_the_loop(u):
    bits, x1, _ = loop.run_loop(u, 200, a2=0.25)
    start, count = 40, 64
    # the transfer into x1[n] used the bit of two cycles before
    used = bits[start - 1:start + count - 1]
    vr = 0.11
    reading = measure.charge_balanced_mean(used, x1[start] * vr, x1[start + count] * vr, vr)
    assert reading == pytest.approx((1 + u) / 2, abs=1e-12)
    assert abs(used.mean() - (1 + u) / 2) > 1e-4


def test_charge_balanced_mean_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.charge_balanced_mean([0, 1, 2], 0.0, 0.0, 0.1)
    with pytest.raises(measure.MeasureError):
        measure.charge_balanced_mean([0, 1, 1], 0.0, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.charge_balanced_mean([1], 0.0, 0.0, 0.1)
