import math

import numpy as np
import pytest

import budget
import budget_table
import modbench
import modulator
import sim


# NOISE

def test_bits_alone_known_answer():
    span = 69.6e-3
    assert budget.bits_alone(span, span / (2 ** 12 * math.sqrt(12))) == pytest.approx(12.0)
    assert budget.bits_alone(span, -span / (2 ** 12 * math.sqrt(12))) == pytest.approx(12.0)
    assert budget.bits_alone(span, 0.0) == math.inf


def test_pwl_noise_is_sized_for_its_density():
    assert budget.held_noise_sigma(20e-9, 0.5e-9) == pytest.approx(20e-9 / math.sqrt(1e-9))


# NONLINEARITY

def test_line_deviation_of_a_parabola():
    assert budget.line_deviation([0.0, 1.0, 2.0], [0.0, 1.0, 4.0]) == pytest.approx(2.0 / 3.0)
    assert budget.line_deviation([0.0, 1.0, 2.0], [1.0, 3.0, 5.0]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError):
        budget.line_deviation([0.0, 1.0], [0.0, 1.0])


def test_a_constant_ramp_current_gives_a_straight_transfer():
    levels = np.linspace(-0.4, 0.6, 201)
    u = budget.ramp_transfer([500.0, 2500.0, 4500.0], 0.87, 0.11, 0.0175, levels, np.full_like(levels, 20e-6))
    assert u == pytest.approx(0.87 * 20e-6 * np.array([500.0, 2500.0, 4500.0]), rel=1e-12)


def test_a_ramp_current_that_rises_with_o1_reads_high_where_o1_sits_high():
    levels = np.linspace(-0.4, 0.6, 201)
    current = 20e-6 * (1 + 0.01 * levels)
    u = budget.ramp_transfer([2500.0], 0.87, 0.11, 0.0175, levels, current)
    states = budget.loop_states(0.87 * 20e-6 * (1 + 0.01 * 0.0175) * 2500.0 / 0.11)
    expected = 0.87 * 2500.0 * 20e-6 * (1 + 0.01 * (0.0175 + 0.11 * states.mean()))
    assert u[0] == pytest.approx(expected, rel=1e-9)


def test_a_state_outside_the_ramp_sweep_fails():
    levels = np.linspace(0.0, 0.1, 11)
    with pytest.raises(modbench.BenchError):
        budget.ramp_transfer([4500.0], 0.87, 0.11, 0.0175, levels, np.full_like(levels, 20e-6))


def test_window_charges_known_answer():
    time = np.linspace(0.0, 4e-6, 4001)
    current = np.where(time < 2e-6, 1e-6, -2e-6)
    charges = budget.window_charges(time, current, [0.0, 2e-6], 1e-6)
    assert charges == pytest.approx([1e-12, -2e-12])


def test_pair_charges_group_by_previous_and_present_bit():
    charges = budget.pair_charges((1, 1, 0, 0, 1, 0), [9.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert charges == {(1, 1): 1.0, (1, 0): 3.5, (0, 0): 3.0, (0, 1): 4.0}


def test_a_missing_pair_or_charge_fails():
    with pytest.raises(ValueError, match="pairs"):
        budget.pair_charges((1, 1, 1, 0), [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        budget.pair_charges((1, 1, 0, 0, 1, 0), [1.0, 2.0])


def test_pair_fractions_of_an_alternating_stream():
    fractions = budget.pair_fractions([0, 1] * 50)
    assert fractions[(0, 1)] == pytest.approx(50 / 99)
    assert fractions[(1, 0)] == pytest.approx(49 / 99)
    assert fractions[(0, 0)] == fractions[(1, 1)] == 0.0


def test_equal_pair_charges_leave_the_readings_ideal():
    charges = {(0, 0): 4.5e-12, (0, 1): 4.5e-12, (1, 0): 4.5e-12, (1, 1): 4.5e-12}
    readings = budget.reference_readings([0.1, 0.5], charges, 0.11, 22e3, 1.024e6)
    assert readings == pytest.approx([modulator.ideal_mean(0.1), modulator.ideal_mean(0.5)])


@pytest.mark.parametrize("heavier", [0, 1])
def test_a_heavier_bit_moves_vr_with_the_bit_density(heavier):
    extra = 0.01 * 0.11 / (22e3 * 1.024e6)  # Vr rises by 1 % of itself for a cycle of only that bit
    charges = {(a, b): 4.5e-12 + (extra if b == heavier else 0.0) for a in (0, 1) for b in (0, 1)}
    reading, = budget.reference_readings([0.5], charges, 0.11, 22e3, 1.024e6)
    share = 0.75 if heavier else 0.25
    assert reading == pytest.approx(modulator.ideal_mean(0.5 / (1 + 0.01 * (share - 0.5))), abs=2e-4)
    assert (reading < 0.75) == bool(heavier)


def test_a_linear_x_charge_gives_the_step_itself():
    levels = np.linspace(0.8, 1.1, 301)
    steps = budget.junction_transfer([500.0, 4500.0], levels, 5e-12 * levels, 0.85, 17e-6)
    assert steps == pytest.approx(17e-6 * np.array([500.0, 4500.0]))


def test_a_curved_x_charge_bends_the_transfer():
    levels = np.linspace(0.8, 1.1, 301)
    charge = 5e-12 * levels + 1e-12 * (levels - 0.85) ** 2
    rs = np.array([500.0, 2500.0, 4500.0])
    steps = budget.junction_transfer(rs, levels, charge, 0.85, 17e-6)
    assert budget.line_deviation(rs, steps) > 1e-7
    with pytest.raises(modbench.BenchError):
        budget.junction_transfer(rs, levels, charge, 0.79, 17e-6)


# DRIFT

def test_b_switch_error_known_answer_and_both_orders():
    assert budget.b_switch_error(0.87, 20e-6, 10.0, 10.0, 0.05, 0.11) == pytest.approx(0.87 * 20e-6 * 10.0)
    assert budget.b_switch_error(1.0, 20e-6, 10.0, 30.0, 0.0, 0.11) == pytest.approx(20e-6 * 20.0)
    high_vcm = budget.b_switch_error(1.0, 20e-6, 30.0, 10.0, 0.055, 0.11)
    high_vref = budget.b_switch_error(1.0, 20e-6, 10.0, 30.0, 0.055, 0.11)
    assert high_vcm == pytest.approx(20e-6 * (0.75 * 30.0 + 0.25 * 10.0))
    assert high_vref == pytest.approx(20e-6 * (0.75 * 10.0 + 0.25 * 30.0))


def windows(bcm, bref):
    return {"xcm": [(0.0, 100.0), (200.0, 300.0), (400.0, 500.0)], "bcm": bcm, "bref": bref}


@pytest.mark.parametrize("order", [0, 1])
def test_x_settle_time_takes_the_least_in_either_order(order):
    early, late = (50.0, 1000.0), (260.0, 1000.0)
    bcm, bref = ([early], [late]) if order else ([late], [early])
    assert budget.x_settle_time(windows(bcm, bref), 350.0) == pytest.approx(40.0)


def test_x_settle_time_leaves_out_the_deck_tail_and_needs_an_edge():
    assert budget.x_settle_time(windows([(50.0, 1000.0)], [(490.0, 1000.0)]), 350.0) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        budget.x_settle_time(windows([(150.0, 190.0)], []), 350.0)


def test_x_residual_known_answer():
    assert budget.x_residual(0.11, 1e3, 5e-12, 5e-9) == pytest.approx(0.11 / math.e)


FIGURES = {
    "range_uv": 69554.0, "g": 0.87, "i_ramp_ua": 20.0, "ki_ua": 5.0, "vr_mv": 110.0, "cs_pf": 5.06,
    "delta_mv": 21.5, "threshold_mv": 17.5, "leak_o1_na": 0.0, "leak_island_na": 0.0, "leak_vref_na": 0.0,
    "r_bcm_ohm": 3.0, "r_bref_ohm": 6.0, "r_x_ohm": 170.0, "x_settle_ns": 240.0,
}


def test_no_drift_against_itself():
    assert all(value == 0.0 for value in budget.drift_terms(FIGURES, FIGURES).values())


def test_drift_terms_known_answers_and_signs():
    u = 0.87 * 20e-6 * 2500.0
    corner = {**FIGURES, "delta_mv": 22.5, "threshold_mv": 19.0, "g": 0.87 * 1.01, "vr_mv": 110.0 * 1.02,
              "leak_o1_na": -1.0, "leak_island_na": 2.0}
    drift = budget.drift_terms(FIGURES, corner)
    assert drift["overshoot delta"] == pytest.approx(-1e-3)
    assert drift["threshold offset"] == pytest.approx(1.5e-3)
    assert drift["G"] == pytest.approx(0.01 * u)
    assert drift["Cs load on Rref"] == pytest.approx((1 / 1.02 - 1) * u)
    assert drift["leakage"] == pytest.approx(3e-9 / (modbench.FS_HZ * 5.06e-12))
    assert budget.drift_terms(corner, FIGURES)["threshold offset"] == pytest.approx(-1.5e-3)


def test_leakage_from_b_at_vref_lowers_the_reading():
    drift = budget.drift_terms(FIGURES, {**FIGURES, "leak_vref_na": 10.0})
    assert drift["leakage"] == pytest.approx(-0.87 * 20e-6 * 2500.0 * 10.0 / 5000.0)


def test_a_missing_drift_figure_fails_with_its_name():
    corner = dict(FIGURES)
    del corner["r_bref_ohm"]
    with pytest.raises(KeyError, match="r_bref_ohm"):
        budget.drift_terms(FIGURES, corner)


# FIGURES AND TABLE

def test_figures_are_read_by_name():
    assert budget.read_figures("budget: start\ng = 0.87\n  range_uv = 6.9e4\n") == {"g": 0.87, "range_uv": 69000.0}


@pytest.mark.parametrize("line", ["g = abc", "g = nan", "g = inf"])
def test_a_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        budget.read_figures(line)


def full_figures():
    figures = dict(FIGURES)
    for name in budget.NOISE_TERMS + ["total"]:
        figures[budget.figure_key("noise", name, "decision_uv")] = 10.0
        figures[budget.figure_key("noise", name, "slow_uv")] = 0.5
        figures[budget.figure_key("noise", name, "output_uv")] = 1.0
    figures["detector_chop_khz"] = 0.0
    for name in budget.NONLINEARITY_TERMS:
        figures[budget.figure_key("nl", name, "uv")] = 2.0
    figures.update({"check_sigma_uv": 160.0, "check_expected_uv": 150.0})
    return figures


def test_the_table_holds_every_term():
    text = budget.table("tt", full_figures(), full_figures())
    for name in budget.NOISE_TERMS + budget.NONLINEARITY_TERMS + ["overshoot delta", "B switch"]:
        assert name in text
    assert "agree within 20 %" in text


@pytest.mark.parametrize("chop_khz, words", [(0.0, "1/f unchopped"), (128.0, "1/f chopped at 128 kHz")])
def test_the_table_says_whether_the_detector_is_chopped(chop_khz, words):
    figures = {**full_figures(), "detector_chop_khz": chop_khz}
    assert words in budget.table("tt", figures, full_figures())


def test_a_check_outside_20_percent_says_which_figure_the_table_keeps():
    figures = {**full_figures(), "check_sigma_uv": 200.0}
    assert "keeps the .noise figure" in budget.table("tt", figures, full_figures())


@pytest.mark.parametrize("name, unit", [("VCM", "output_uv"), ("threshold", "slow_uv"), ("detector 1/f", "decision_uv")])
def test_a_table_with_a_missing_term_fails(name, unit):
    figures = full_figures()
    key = budget.figure_key("noise", name, unit)
    del figures[key]
    with pytest.raises(KeyError, match=key):
        budget.table("tt", figures, full_figures())


# DECK TEXT

def test_spice_numbers():
    assert budget.spice_number("40n") == pytest.approx(40e-9)
    assert budget.spice_number("1meg") == pytest.approx(1e6)
    assert budget.spice_number("0.2u") == pytest.approx(0.2e-6)
    assert budget.spice_number("-0.15") == pytest.approx(-0.15)
    with pytest.raises(modbench.BenchError):
        budget.spice_number("{vdd}")


BENCH = """detector bench
Vramp ramp refsrc pwl(
+ 0 0 40n 0.3 161n 0.3 293.35n -0.15
+ 420n -0.15 450n 0.3 661n 0.3 717.25n -0.15 )
Vensrc ensrc 0 pulse({vdd} 0 100n 0.2n 0.2n 299.8n 500n)
"""


def test_first_ramp_of_the_detector_bench():
    ramp = budget.check_ramp(BENCH)
    assert ramp["period"] == pytest.approx(500e-9)
    assert ramp["slope"] == pytest.approx(0.45 / 132.35e-9)
    assert ramp["crossing"] == pytest.approx(161e-9 + 0.3 / ramp["slope"])
    assert ramp["times"].max() < 500e-9


def test_a_detector_bench_without_its_ramp_or_period_fails():
    with pytest.raises(modbench.BenchError):
        budget.check_ramp(BENCH.replace("Vramp", "Vother"))
    with pytest.raises(modbench.BenchError):
        budget.check_ramp(BENCH.replace(" 500n)", ")"))


def firing_wave(delays, ramp, vdd=1.8):
    time = np.arange(0.0, len(delays) * ramp["period"], 0.05e-9)
    out = np.zeros_like(time)
    for k, delay in enumerate(delays):
        fire = k * ramp["period"] + ramp["crossing"] + delay
        out[(time >= fire) & (time < k * ramp["period"] + 0.9 * ramp["period"])] = vdd
    return time, out


def test_firing_spread_known_answer():
    ramp = {"period": 500e-9, "crossing": 250e-9}
    delays = [6e-9, 7e-9, 8e-9, 7e-9]
    spread, mean = budget.firing_spread(*firing_wave(delays, ramp), 1.8, ramp, 4)
    assert spread == pytest.approx(np.std(delays, ddof=1), abs=0.05e-9)
    assert mean == pytest.approx(7e-9, abs=0.05e-9)


def test_a_ramp_without_a_firing_fails():
    ramp = {"period": 500e-9, "crossing": 250e-9}
    time, out = firing_wave([6e-9, 7e-9], ramp)
    out[time > 500e-9] = 0.0
    with pytest.raises(modbench.BenchError, match="ramp 1"):
        budget.firing_spread(time, out, 1.8, ramp, 2)


# MAKE TARGET

def test_corner_names_by_process_or_in_full():
    known = sim.corners((budget_table.ROOT / "signoff/obelus.limits.toml").read_text())
    assert budget_table.corner_name("ff", known) == "ff_1v98_125"
    assert budget_table.corner_name("ss_1v62_m40", known) == "ss_1v62_m40"
    assert budget_table.corner_name("tt", known) == "tt"
    with pytest.raises(ValueError):
        budget_table.corner_name("fs", known)


def test_a_failed_bench_run_stops_make_budget(monkeypatch, tmp_path):
    class Result:
        returncode = 1
        stdout = ""
        stderr = "ngspice failed"

    monkeypatch.setattr(budget_table.subprocess, "run", lambda *a, **k: Result())
    with pytest.raises(SystemExit) as stop:
        budget_table.main(["--corner", "ff", "--out", str(tmp_path)])
    assert stop.value.code not in (0, None)


def test_an_unknown_corner_stops_before_any_simulation(monkeypatch):
    monkeypatch.setattr(budget_table.subprocess, "run", lambda *a, **k: pytest.fail("signoff must not run"))
    with pytest.raises(SystemExit) as stop:
        budget_table.main(["--corner", "nokit"])
    assert stop.value.code not in (0, None)
