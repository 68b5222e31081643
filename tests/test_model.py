import math

import numpy as np
import pytest

import measure
import modbench
import model

SLOT = measure.SLOT_S


# SLOT CONTROLS

def levels(text):
    values = text[len("pwl("):-1].split()
    times = [float(value) for value in values[0::2]]
    return times, values[1::2]


def test_pwl_times_never_go_back_and_levels_follow_the_windows():
    times, values = levels(model.pwl([(0.0, 10e-9), (20e-9, 30e-9)], 50e-9))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert values[0] == "{vdd}" and values[-1] == "0"
    assert np.interp(25e-9, times, [1.0 if value == "{vdd}" else 0.0 for value in values]) == 1.0
    assert np.interp(15e-9, times, [1.0 if value == "{vdd}" else 0.0 for value in values]) == 0.0


def test_an_inverted_control_is_low_inside_its_window():
    times, values = levels(model.pwl([(10e-9, 20e-9)], 40e-9, inverted=True))
    numeric = [1.0 if value == "{vdd}" else 0.0 for value in values]
    assert np.interp(15e-9, times, numeric) == 0.0
    assert np.interp(30e-9, times, numeric) == 1.0


def at(windows, time):
    return any(start < time < end for start, end in windows)


def test_y1_one_precharges_to_vref_and_y1_zero_moves_b_at_s0():
    windows, stop = model.control_windows((1, 0))
    assert stop == pytest.approx(17 * SLOT)
    assert at(windows["bref"], 2 * SLOT) and not at(windows["bcm"], 2 * SLOT)
    assert at(windows["bcm"], 5 * SLOT) and not at(windows["bref"], 5 * SLOT)
    assert at(windows["bcm"], 10 * SLOT)
    assert at(windows["bref"], 13 * SLOT) and not at(windows["bcm"], 13 * SLOT)
    assert at(windows["bcm"], 16.8 * SLOT) and not at(windows["bref"], 16.8 * SLOT)


def test_b_switches_never_overlap():
    windows, _ = model.control_windows((1, 0, 1, 1, 0))
    for start, end in windows["bcm"]:
        for other_start, other_end in windows["bref"]:
            assert end <= other_start or other_end <= start


def test_x_is_released_before_b_moves_and_topped_up_after_the_ramp():
    windows, _ = model.control_windows((1, 0))
    xcm = model.merged(windows["xcm"])
    assert not at(xcm, 3.01 * SLOT) and at(xcm, 2.99 * SLOT)
    assert not at(xcm, 7.2 * SLOT) and at(xcm, 7.8 * SLOT)
    assert min(start for start, _ in windows["bcm"] if start > 0) > 3 * SLOT


def test_preset_ends_before_the_ramp_gate_opens():
    windows, _ = model.control_windows((0,))
    (pre_start, pre_end), = windows["pre1"]
    (ramp_start, ramp_end), = windows["ramp1_gate"]
    assert pre_start == pytest.approx(3.5 * SLOT) and ramp_start > pre_end + model.EDGE_S
    assert ramp_end == pytest.approx(7 * SLOT)


# NETLIST

NETLIST = """
.subckt obelus_int1 VDD VSS NBIAS NCASC VCM VREF RS_A RS_B O1 XCM BCM BREF PRE1_B RAMP1 RAMP1_B
XCS1 RS_A B sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; unit
XCS2 B RS_A sky130_fd_pr__cap_mim_m3_1 w=25
+ l=20
XCF1 O1 RS_B sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
"""


def test_only_the_sampling_units_are_taken_from_the_first_integrator():
    assert model.sampling_capacitors(NETLIST) == ["w=25 l=25", "w=25 l=20"]


def test_a_netlist_without_the_first_integrator_fails():
    with pytest.raises(modbench.BenchError):
        model.sampling_capacitors(".subckt other A B\n.ends\n")


def instances_with(extra_net):
    return {
        "xbias": ["xbias", "vdd", "vss", "nbias", "obelus_bias"],
        "xint1": ["xint1", "vdd", "vss", "nbias", "xcm", "ramp1", "o1", "obelus_int1"],
        "xzcd1": ["xzcd1", "vdd", "vss", "rs_b", "en1", extra_net, "stop1", "obelus_zcd"],
        "xint2": ["xint2", "vdd", "vss", "o1", "smp2t_b", "obelus_int2"],
        "xph": ["xph", "vdd", "xcm", "ramp1", "en1", "smp2t_b", extra_net, "stop1", "obelus_phases"],
    }


def test_controls_are_timed_static_or_held_in_one_chop_state():
    table = model.drives(instances_with("chop1_b"))
    assert table["xcm"] == ("timed", "xcm", False)
    assert table["smp2t_b"] == ("timed", "smp2", True)
    assert table["chop1_b"] == ("static", "{vdd}", False)
    assert "ramp1" not in table and "stop1" not in table


def test_the_first_detector_is_chopped_by_the_controller_and_the_second_held():
    text = (modbench.ROOT / "cells" / "obelus_zcd.spice").read_text()
    ports = [word.lower() for word in text.split("\n", 1)[0].split()[2:]]
    instances = model.top_instances()
    first = instances["xzcd1"][1:-1]
    second = instances["xzcd2"][1:-1]
    chop = [first[ports.index(name)] for name in ("chop", "chop_b")]
    assert set(chop) <= set(instances["xph"][1:-1])
    assert [second[ports.index(name)] for name in ("chop", "chop_b")] == ["vss", "vdd"]


def test_an_unknown_control_net_fails_with_its_name():
    with pytest.raises(modbench.BenchError, match="trim_code"):
        model.drives(instances_with("trim_code"))


# FIGURES AND NOISE BANDS

LOG = "td_ns = 6.3558\ndelta_mv = 21.48\nnoise_decision_uv = 38.2\nnoise_band_mhz = 10\n"


def test_detector_figures_are_read_by_name():
    found = model.figures(LOG, model.ZCD_FIGURES, optional=["offset_net_mv"])
    assert found == {"td_ns": 6.3558, "delta_mv": 21.48, "noise_decision_uv": 38.2, "noise_band_mhz": 10.0}


def test_a_missing_or_garbled_figure_fails_with_its_name():
    with pytest.raises(modbench.BenchError, match="noise_decision_uv"):
        model.figures(LOG.replace("noise_decision_uv = 38.2", ""), model.ZCD_FIGURES)
    with pytest.raises(modbench.BenchError, match="noise_band_mhz"):
        model.figures(LOG.replace("= 10", "= nan"), model.ZCD_FIGURES)


def test_band_rms_of_a_white_density():
    frequency = np.logspace(0, 8, 801)
    density = np.full_like(frequency, 3e-12)
    assert model.band_rms(frequency, density, 4e3, 10e6) == pytest.approx(3e-12 * math.sqrt(10e6 - 4e3), rel=1e-3)


def test_band_rms_of_a_flicker_density():
    frequency = np.logspace(0, 6, 6001)
    density = 1e-9 / np.sqrt(frequency)
    expected = 1e-9 * math.sqrt(math.log(4e3))
    assert model.band_rms(frequency, density, 1.0, 4e3) == pytest.approx(expected, rel=1e-3)


def test_a_band_outside_the_spectrum_fails():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(modbench.BenchError):
        model.band_rms(frequency, np.ones_like(frequency), 1e4, 1e5)


def test_a_window_that_runs_to_the_end_stays_high():
    times, values = levels(model.pwl([(10e-9, 40e-9)], 40e-9))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert values[-1] == "{vdd}" and times[-1] == pytest.approx(40e-9)


def test_x_is_held_at_vcm_while_the_last_state_is_read():
    windows, stop = model.control_windows((1, 0))
    assert at(model.merged(windows["xcm"]), 16.9 * SLOT)
