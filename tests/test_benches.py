import os
import re

import numpy as np
import pytest

import measure
import modbench
import preset
import trim


# CROSSING AND SLACK

def ramp_wave(start, level, slope, end):
    time = np.linspace(start, end, 4001)
    return time, level - slope * (time - start)


def test_crossing_time_of_a_known_ramp():
    time, z = ramp_wave(0.0, 0.3, 3e6, 400e-9)
    w = {"time": time, "z": z, "ref": np.zeros_like(time)}
    assert preset.crossing_time(w, "z", "ref", 0.0, 400e-9) == pytest.approx(100e-9, abs=0.2e-9)


def test_crossing_time_uses_the_threshold_node():
    time, z = ramp_wave(0.0, 1.2, 3e6, 400e-9)
    w = {"time": time, "z": z, "ref": np.full_like(time, 0.9)}
    assert preset.crossing_time(w, "z", "ref", 0.0, 400e-9) == pytest.approx(100e-9, abs=0.2e-9)


def test_a_ramp_that_misses_its_window_gives_negative_slack():
    time, z = ramp_wave(0.0, 0.3, 0.5e6, 400e-9)
    w = {"time": time, "z": z, "ref": np.zeros_like(time)}
    crossing = preset.crossing_time(w, "z", "ref", 0.0, 400e-9)
    assert crossing == pytest.approx(600e-9, rel=1e-3)
    assert 400e-9 - crossing < 0


def test_a_rising_node_is_no_ramp():
    time, z = ramp_wave(0.0, 0.3, -1e6, 400e-9)
    w = {"time": time, "z": z, "ref": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        preset.crossing_time(w, "z", "ref", 0.0, 400e-9)


def synthetic_cycles(cycles, margins, crossings, vdd=1.8, vcm=0.9):
    """Waveforms of both integrators with given start margins (V) and crossing delays (s) per (ramp, bit)."""
    time = np.linspace(0, modbench.cycle_start(cycles), 200001)
    z1 = np.full_like(time, vcm + 0.5)
    z2 = np.full_like(time, vcm + 0.5)
    y1 = np.zeros_like(time)
    bit = np.zeros_like(time)
    for n in range(cycles):
        b = n % 2
        for node, wave, first, bits in (("int1", z1, 1, y1), ("int2", z2, 5, bit)):
            start = modbench.cycle_start(n) + first * measure.SLOT_S
            level = margins[(node, b)]
            slope = level / crossings[(node, b)]
            inside = (time >= start - 1e-9) & (time < start + 2 * measure.SLOT_S)
            wave[inside] = vcm + level - slope * np.clip(time[inside] - start, 0, None)
        cycle = (time >= modbench.cycle_start(n)) & (time < modbench.cycle_start(n + 1))
        y1[cycle] = vdd * b
        bit[cycle] = vdd * b
    return {"time": time, "z1": z1, "z2": z2, "vth": np.full_like(time, vcm), "vcm": np.full_like(time, vcm),
            "y1": y1, "bit": bit}


@pytest.mark.parametrize("order", [0, 1])
def test_ramp_figures_pick_the_least_case_in_either_order(order):
    margins = {("int1", 0): 0.20, ("int1", 1): 0.30, ("int2", 0): 0.25, ("int2", 1): 0.40}
    crossings = {("int1", 0): 100e-9, ("int1", 1): 150e-9, ("int2", 0): 60e-9, ("int2", 1): 90e-9}
    if order:
        margins[("int1", 0)], margins[("int1", 1)] = margins[("int1", 1)], margins[("int1", 0)]
        crossings[("int2", 0)], crossings[("int2", 1)] = crossings[("int2", 1)], crossings[("int2", 0)]
    w = synthetic_cycles(8, margins, crossings)
    margin, slack, _, _ = preset.ramp_figures(w, 1.8, 8, 2)
    assert margin[0] == pytest.approx(0.20 - 0.20 / 100e-9 * preset.STEP_SETTLE_S if not order
                                      else 0.20 - 0.20 / 150e-9 * preset.STEP_SETTLE_S, abs=2e-3)
    assert margin[1:3] == ("int1", order)
    assert slack[1] == "int2"
    assert slack[0] == pytest.approx(2 * measure.SLOT_S - 90e-9, abs=0.5e-9)
    assert slack[2] == 1 - order


def test_ramp_figures_need_both_bits():
    margins = {key: 0.3 for key in [("int1", 0), ("int1", 1), ("int2", 0), ("int2", 1)]}
    crossings = {key: 100e-9 for key in margins}
    w = synthetic_cycles(8, margins, crossings)
    w["y1"] = np.zeros_like(w["y1"])
    with pytest.raises(measure.MeasureError):
        preset.ramp_figures(w, 1.8, 8, 2)


@pytest.mark.parametrize("order", [0, 1])
def test_ramp_output_low_reads_inside_the_windows_only(order):
    time = np.linspace(0, modbench.cycle_start(4), 40001)
    o1 = np.full_like(time, 1.2)
    lows = [0.70, 0.60] if not order else [0.60, 0.70]
    for n, low in zip((2, 3), lows):
        inside = (time > modbench.cycle_start(n) + 2 * measure.SLOT_S) & (time < modbench.cycle_start(n) + 3 * measure.SLOT_S)
        o1[inside] = low
    outside = (time > modbench.cycle_start(3) + 6 * measure.SLOT_S) & (time < modbench.cycle_start(3) + 7 * measure.SLOT_S)
    o1[outside] = 0.30
    w = {"time": time, "o1": o1}
    assert preset.ramp_output_low(w, "int1", 4, 0) == pytest.approx(0.60)
    assert preset.ramp_output_low(w, "int1", 3, 0) == pytest.approx(lows[0])


def test_ramp_output_low_needs_samples_in_each_window():
    time = np.linspace(0, modbench.cycle_start(4), 8)
    with pytest.raises(measure.MeasureError):
        preset.ramp_output_low({"time": time, "o1": np.ones_like(time)}, "int1", 4, 0)
    with pytest.raises(KeyError):
        preset.ramp_output_low({"time": np.linspace(0, modbench.cycle_start(4), 40001)}, "int2", 4, 0)


# TRIM

def test_trimmed_drift_known_answer():
    assert trim.trimmed_drift_pct(0.54, 0.70, 0.86, 0.7032) == pytest.approx(1.0)
    assert trim.trimmed_drift_pct(0.54, 0.70, 0.86, 0.6968) == pytest.approx(-1.0)


def test_trimmed_drift_scales_with_the_span_not_the_offset():
    assert trim.trimmed_drift_pct(0.10, 0.26, 0.42, 0.2632) == pytest.approx(1.0)
    assert trim.trimmed_drift_pct(0.54, 0.70, 1.18, 0.7032) == pytest.approx(0.5)


def test_trimmed_drift_without_span_fails():
    with pytest.raises(measure.MeasureError):
        trim.trimmed_drift_pct(0.7, 0.7, 0.7, 0.7)


# DECK HELPERS

def test_unique_subcircuits_keeps_the_first_copy():
    text = ".subckt a x\nR1 x 0 1\n.ends a\n.subckt a x\nR1 x 0 2\n.ends a\n.subckt b y\n.ends b\n"
    kept = modbench.unique_subcircuits(text)
    assert kept.count(".subckt a") == 1
    assert "R1 x 0 1" in kept and "R1 x 0 2" not in kept
    assert ".subckt b" in kept


@pytest.mark.parametrize("rs", [499.0, 4501.0, -1.0])
def test_sensor_outside_the_range_is_refused(rs):
    with pytest.raises(modbench.BenchError):
        modbench.check_rs(rs)


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(modbench.BenchError):
        modbench.corner()


def test_start_states_follow_the_sensor():
    low = modbench.start_states(500.0, 1.8, 0.88, 0.11)
    high = modbench.start_states(4500.0, 1.8, 0.88, 0.11)
    assert low["vref"] == pytest.approx(0.77)
    assert high["rs_b"] - low["rs_b"] == pytest.approx(modbench.G_ESTIMATE * 20e-6 * 4000)


# RECOVERY

def test_recovery_counts_to_the_last_bad_cycle():
    import recover
    found = [(0.2, 50e-9, "int1", 0, n) for n in range(10)]
    assert recover.recovery_cycles(found, 10) == 0
    found[3] = (-0.01, 50e-9, "int1", 0, 3)
    found[6] = (0.2, -5e-9, "int2", 1, 6)
    assert recover.recovery_cycles(found, 10) == 7
    found[9] = (-0.2, 50e-9, "int1", 1, 9)
    assert recover.recovery_cycles(found, 10) == 10


def test_recovery_needs_ramps():
    import recover
    with pytest.raises(measure.MeasureError):
        recover.recovery_cycles([], 10)


def test_a_ramp_that_never_falls_is_a_bad_cycle_when_not_strict():
    margins = {key: 0.3 for key in [("int1", 0), ("int1", 1), ("int2", 0), ("int2", 1)]}
    crossings = {key: 100e-9 for key in margins}
    w = synthetic_cycles(6, margins, crossings)
    w["z2"] = np.full_like(w["z2"], 1.5)
    with pytest.raises(measure.MeasureError):
        preset.cycle_figures(w, 1.8, 6, 0)
    found = preset.cycle_figures(w, 1.8, 6, 0, strict=False)
    assert all(slack < 0 for _, slack, name, _, _ in found if name == "int2")


# START STATES

@pytest.mark.parametrize("u", [0.08, 0.4, 0.79])
def test_reset_consistent_state_lands_on_the_free_loop(u):
    import loop
    x1_start, x2_start = modbench.reset_consistent_state(u)
    a2, dac = modbench.A2, 2.0
    x1 = x1_start + u + 1
    x2 = x2_start + a2 * (x1 + dac)
    first_bit = 1 if x2 > 0 else -1
    x1 = x1 + u + 1
    x2 = x2 + a2 * (x1 - dac * first_bit)
    bits, free_x1, free_x2 = loop.run_loop(u, 400, a2=a2)
    matches = np.nonzero(np.isclose(free_x1, x1) & np.isclose(free_x2, x2))[0]
    assert matches.size and (2 * bits[matches[0] - 1] - 1) == first_bit


def test_trim_keeps_the_die_and_changes_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_1v62_m40\n.include models.spice\n.option seed=1\n.temp -40\n.param vdd=1.62\n")
    env = {"header": header, "dir": tmp_path, "vdd": 1.62, "temp": -40.0, "rs": 2500.0}
    moved = trim.at_conditions(env, 1.8, 27.0, "trim_low")
    text = moved["header"].read_text()
    assert ".temp 27\n" in text and ".param vdd=1.8\n" in text
    assert ".temp -40" not in text and "vdd=1.62" not in text
    assert ".option seed=1" in text and ".include models.spice" in text
    assert moved["vdd"] == 1.8 and moved["dir"] == tmp_path / "trim_low"


def test_a_failed_bench_exits_non_zero_with_its_reason(capsys):
    def broken():
        raise measure.MeasureError("no crossing")
    with pytest.raises(SystemExit) as stop:
        modbench.run_bench("preset", broken)
    assert stop.value.code == 1
    assert "preset: no crossing" in capsys.readouterr().err


@pytest.mark.parametrize("accuracy, reltol, step", [(None, "1e-3", "2n"), ("charge", "1e-4", "1n"),
                                                    ("linearity", "3e-5", "2n")])
def test_deck_tolerance_follows_its_accuracy(tmp_path, accuracy, reltol, step):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt obelus_mod a b\n.ends\n")
    env = {"header": header, "netlist": netlist, "dir": tmp_path, "vdd": 1.8, "temp": 27.0, "rs": 2500.0}
    text = modbench.deck(env, 4, accuracy=accuracy)
    assert f".option klu reltol={reltol}\n" in text
    assert re.search(rf"^tran 1n \S+ 0 {step}$", text, re.M)
