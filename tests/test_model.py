import math
import types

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


@pytest.mark.parametrize("chop_high, chop, chop_b", [(False, "0", "{vdd}"), (True, "{vdd}", "0")])
def test_the_chopper_is_held_in_the_state_asked_for(chop_high, chop, chop_b):
    assert model.drives(instances_with("chop1"), chop_high)["chop1"] == ("static", chop, False)
    assert model.drives(instances_with("chop1_b"), chop_high)["chop1_b"] == ("static", chop_b, False)


def test_transfers_in_both_chop_states_are_averaged():
    low = {"u": 40e-3, "reference_gain": 0.998}
    high = {"u": 32e-3, "reference_gain": 1.002}
    both = model.both_states(low, high)
    assert both["u"] == pytest.approx(36e-3)
    assert both["reference_gain"] == pytest.approx(1.0)
    assert both["split"] == pytest.approx(-8e-3)
    assert model.both_states(high, low)["split"] == pytest.approx(8e-3)
    assert model.both_states(low) == {"u": 40e-3, "reference_gain": 0.998, "split": 0.0}


@pytest.mark.parametrize("garble", [{"u": math.nan}, {"reference_gain": math.inf}])
def test_a_transfer_without_a_finite_figure_fails(garble):
    with pytest.raises(modbench.BenchError):
        model.both_states({"u": 40e-3, "reference_gain": 1.0}, {"u": 40e-3, "reference_gain": 1.0, **garble})


def test_an_unknown_control_net_fails_with_its_name():
    with pytest.raises(modbench.BenchError, match="trim_code"):
        model.drives(instances_with("trim_code"))


# FIGURES

LOG = "td_ns = 6.3558\ndelta_mv = 21.48\nnoise_decision_uv = 38.2\nnoise_band_mhz = 10\n"


def test_detector_figures_are_read_by_name():
    found = model.figures(LOG, model.ZCD_FIGURES, optional=["offset_net_mv"])
    assert found == {"td_ns": 6.3558, "delta_mv": 21.48, "noise_band_mhz": 10.0}


def test_a_missing_or_garbled_figure_fails_with_its_name():
    with pytest.raises(modbench.BenchError, match="delta_mv"):
        model.figures(LOG.replace("delta_mv = 21.48", ""), model.ZCD_FIGURES)
    with pytest.raises(modbench.BenchError, match="noise_band_mhz"):
        model.figures(LOG.replace("= 10", "= nan"), model.ZCD_FIGURES)


def test_a_window_that_runs_to_the_end_stays_high():
    times, values = levels(model.pwl([(10e-9, 40e-9)], 40e-9))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert values[-1] == "{vdd}" and times[-1] == pytest.approx(40e-9)


def test_x_is_held_at_vcm_while_the_last_state_is_read():
    windows, stop = model.control_windows((1, 0))
    assert at(model.merged(windows["xcm"]), 16.9 * SLOT)


# THRESHOLD AND CHOPPER WIRING

PORTS = """
.subckt obelus_zcd VDD VSS IN REF EN ARM NBIAS NCASC OUT
.ends
"""


def test_threshold_net_comes_from_the_detector_port_and_the_bias_block():
    instances = {"xzcd1": ["xzcd1", "vdd", "vss", "rs_b", "vth", "en1", "arm1", "nbias", "ncasc", "stop1",
                           "obelus_zcd"],
                 "xbias": ["xbias", "vdd", "vss", "vcm", "vth", "obelus_bias"]}
    assert model.threshold_net(PORTS, instances) == "vth"
    instances["xbias"] = ["xbias", "vdd", "vss", "vcm", "obelus_bias"]
    with pytest.raises(modbench.BenchError, match="vth"):
        model.threshold_net(PORTS, instances)
    instances["xzcd1"] = instances["xzcd1"][:-2] + ["obelus_zcd"]
    with pytest.raises(modbench.BenchError):
        model.threshold_net(PORTS, instances)


CHOPPED = """
.subckt obelus_zcd VDD VSS IN REF EN ARM CHOP CHOP_B NBIAS NCASC OUT
.ends
.subckt obelus_phases VDD VSS MCLK RSTN Q STOP1 EN1 CHOP1 CHOP1_B
Xen stop1 VSS VSS VDD VDD EN1 sky130_fd_sc_hd__inv_1
Xchop count3_n chop_next RSTN VSS VSS VDD VDD CHOP1 sky130_fd_sc_hd__dfrtp_1 ; flop
Xchop_b CHOP1 VSS VSS VDD VDD
+ CHOP1_B sky130_fd_sc_hd__inv_2
.ends
"""


def chop_instances(chop_net):
    return {
        "xzcd1": ["xzcd1", "vdd", "vss", "rs_b", "vth", "en1", "arm1", chop_net, "chop1_b", "nbias", "ncasc", "stop1",
                  "obelus_zcd"],
        "xph": ["xph", "vdd", "vss", "mclk", "rstn", "q", "stop1", "en1", "chop1", "chop1_b", "obelus_phases"],
    }


def test_controller_outputs_are_the_ports_its_kit_cells_drive():
    assert model.controller_outputs(CHOPPED) == {"en1", "chop1", "chop1_b"}


def test_a_detector_chopped_by_the_controller_runs_at_an_eighth_of_the_clock():
    assert model.detector_chop_hz(CHOPPED, chop_instances("chop1")) == pytest.approx(128e3)


@pytest.mark.parametrize("chop_net", ["vss", "chop_static", "q"])
def test_a_chopper_held_static_or_on_a_controller_input_counts_as_unchopped(chop_net):
    assert model.detector_chop_hz(CHOPPED, chop_instances(chop_net)) is None


def test_a_detector_without_a_chop_port_is_unchopped_and_a_short_controller_line_fails():
    instances = chop_instances("chop1")
    assert model.detector_chop_hz(PORTS + CHOPPED.split(".ends", 1)[1], {
        "xzcd1": ["xzcd1", "vdd", "vss", "rs_b", "vth", "en1", "arm1", "nbias", "ncasc", "stop1", "obelus_zcd"],
        "xph": instances["xph"]}) is None
    instances["xph"] = instances["xph"][:-2] + ["obelus_phases"]
    with pytest.raises(modbench.BenchError, match="xph"):
        model.detector_chop_hz(CHOPPED, instances)


def test_the_held_detector_is_enabled_with_its_latch_cleared_and_its_chopper_in_one_state():
    instances = chop_instances("chop1")
    instances["xph"] = instances["xph"][:-1] + ["arm1", "obelus_phases"]
    lines = model.held_detector(instances)
    assert lines[0].startswith("xzcd1 vdd 0 rs_b vth")
    assert set(lines[1:]) == {"VEN1 en1 0 {vdd}", "VARM1 arm1 0 0", "VCHOP1 chop1 0 0", "VCHOP1_B chop1_b 0 {vdd}"}
    instances["xzcd1"][5] = "trim1"
    instances["xph"][-2] = "trim1"
    with pytest.raises(modbench.BenchError, match="trim1"):
        model.held_detector(instances)


# ISLAND SPECTRA

def write_columns(path, frequency, *values):
    np.savetxt(path, np.column_stack([column for value in values for column in (frequency, value)]))


def fake_island(tmp_path, monkeypatch, rs_values, garble=None):
    frequency = np.logspace(0, 8.3, 40)
    test_current = math.sqrt(4 * 1.380649e-23 * (125 + 273.15) / model.TEST_OHM)

    def run(text, folder, name):
        assert text.count("alter rs = ") == len(rs_values)
        assert text.count("noise v(rs_a,rs_b) itest") == len(rs_values)
        folder.mkdir(parents=True, exist_ok=True)
        for index, rs in enumerate(rs_values):
            write_columns(folder / f"island_{index}.txt", frequency, np.full(40, 1e-9 * index),
                          np.full(40, 0.9 * rs * test_current))
        for name in ("threshold", "vcm", "vref"):
            write_columns(folder / f"{name}_noise.txt", frequency, np.full(40, 2e-9))
        write_columns(folder / "vcm_transfer.txt", frequency * (1 + 1e-3), np.full(40, 0.1))
        if garble == "missing":
            (folder / "vref_noise.txt").unlink()
        elif garble == "nan":
            write_columns(folder / "island_0.txt", frequency, np.full(40, np.nan), np.ones(40))
        elif garble == "shifted":
            write_columns(folder / "threshold_noise.txt", frequency * 1.5, np.full(40, 2e-9))
        return ""

    monkeypatch.setattr(model.modbench, "run", run)
    monkeypatch.setattr(model, "island_deck", lambda env, instances, threshold, values: "".join(
        f"alter rs = {rs:g}\nnoise v(rs_a,rs_b) itest\n" for rs in values))
    env = {"dir": tmp_path, "temp": 125.0}
    return model.island(env, {}, "vth", rs_values)


def test_island_spectra_give_the_ramp_transfer_in_ohm(tmp_path, monkeypatch):
    found = fake_island(tmp_path, monkeypatch, [500.0, 4500.0])
    assert found["ramp_transfer"][0] == pytest.approx(np.full(40, 450.0))
    assert found["ramp_transfer"][1] == pytest.approx(np.full(40, 4050.0))
    assert found["sensor"][1] == pytest.approx(np.full(40, 1e-9))
    assert found["vcm_transfer"] == pytest.approx(np.full(40, 0.1))
    picked = model.at_point(found, 1)
    assert picked["sensor"] is found["sensor"][1] and picked["ramp_transfer"] is found["ramp_transfer"][1]
    assert picked["vcm_interval"] == pytest.approx(4 * SLOT)


@pytest.mark.parametrize("garble", ["missing", "nan", "shifted"])
def test_a_missing_or_garbled_island_spectrum_fails(tmp_path, monkeypatch, garble):
    with pytest.raises(modbench.BenchError):
        fake_island(tmp_path, monkeypatch, [500.0, 4500.0], garble)


def test_columns_need_every_value_column(tmp_path):
    frequency = np.logspace(0, 3, 20)
    write_columns(tmp_path / "one.txt", frequency, np.ones(20))
    with pytest.raises(modbench.BenchError):
        model.columns(tmp_path / "one.txt", 2)


def test_the_island_deck_runs_one_noise_per_sensor_value_and_reads_each_plot():
    env = {"header": "header.spice", "netlist": types.SimpleNamespace(read_text=lambda: NETLIST)}
    instances = {
        "xbias": ["xbias", "vdd", "vss", "ibias", "vcm", "vth", "nbias", "obelus_bias"],
        "xint1": ["xint1", "vdd", "vss", "nbias", "vcm", "vref", "rs_a", "rs_b", "o1", "xcm", "obelus_int1"],
        "xzcd1": ["xzcd1", "vdd", "vss", "rs_b", "vth", "en1", "arm1", "stop1", "obelus_zcd"],
        "xph": ["xph", "vdd", "vss", "en1", "arm1", "stop1", "obelus_phases"],
    }
    deck = model.island_deck(env, instances, "vth", [500.0, 4500.0])
    assert deck.startswith("* OBELUS-RATIO first integrator held at its crossing")
    assert "alter rs = 500\n" in deck and "alter rs = 4500\n" in deck
    for plot, name in ((1, "island_0"), (3, "island_1"), (5, "threshold_noise"), (7, "vcm_noise"), (9, "vref_noise")):
        assert f"setplot noise{plot}\nwrdata {name}.txt" in deck
    assert "noise v(rs_a,rs_b) itest dec 20 1 2e+08 1" in deck
    assert "noise v(vth,vcm) itest" in deck


# DETECTOR AT FIRE

EXTRACTED = """
.subckt obelus_zcd VDD VSS IN REF EN ARM CHOP CHOP_B NBIAS NCASC OUT
X16 drain_b gate_b common VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X7 drain_a mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58
+ as=0.58 ps=4.58 w=2 l=1
X9 mirror CHOP_B drain_b VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X12 tail_src NBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=1.624 pd=11.49 as=1.624 ps=11.49 w=11.2 l=1
X41 fire pre VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X25 drain_a VSS VSS sky130_fd_pr__res_high_po w=2 l=21.09
X3 gate_b CHOP IN VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
.ends
"""


def test_chopped_devices_of_the_extraction_are_those_on_the_drains():
    assert model.chopped_devices(EXTRACTED) == {"x16", "x7", "x9"}


def test_chopped_devices_of_the_schematic_are_the_pair_the_mirror_and_its_switches():
    text = (modbench.ROOT / "cells" / "obelus_zcd.spice").read_text()
    assert model.chopped_devices(text) == {"xm3", "xm4", "xm5", "xm6", "xs5n", "xs5p", "xs6n", "xs6p", "xs7n",
                                           "xs7p", "xs8n", "xs8p"}


def test_a_detector_without_devices_on_the_drains_fails():
    with pytest.raises(modbench.BenchError, match="drain_a"):
        model.chopped_devices(EXTRACTED.replace("drain_", "node_"))


@pytest.mark.parametrize("name, path", [
    ("onoise.m.xzcd.x16.msky130_fd_pr__nfet_01v8_lvt.1overf", ["xzcd", "x16"]),
    ("onoise.m.xb3.msky130_fd_pr__nfet_01v8.1overf", ["xb3"]),
    ("onoise_r.xzcd.x25.rbody_1overf", ["xzcd", "x25"]),
    ("onoise.m.xzcd.x16.msky130_fd_pr__nfet_01v8_lvt.id", None),
    ("onoise.m.xzcd.x16.msky130_fd_pr__nfet_01v8_lvt", None),
    ("onoise_r.xzcd.x25.rbody_thermal", None),
    ("onoise_spectrum", None),
    ("onoise_total.m.xb1.msky130_fd_pr__nfet_01v8_lvt", None),
])
def test_flicker_sources_are_read_from_ngspice_names(name, path):
    assert model.flicker_source(name) == path


def fire_vectors(gain=2000.0):
    frequency = np.logspace(0, 8, 20)
    pair = 2000.0 * np.sqrt(2e-11 / frequency)
    tail = 2000.0 * np.sqrt(1e-14 / frequency)
    output = np.sqrt(pair ** 2 + tail ** 2 + (2000.0 * 15e-9) ** 2)
    return {"frequency": frequency, "inoise_spectrum": output / gain, "onoise_spectrum": output,
            "onoise.m.xzcd.x16.msky130_fd_pr__nfet_01v8_lvt.1overf": pair,
            "onoise.m.xzcd.x16.msky130_fd_pr__nfet_01v8_lvt.id": np.full(20, 2000.0 * 15e-9),
            "onoise.m.xzcd.x12.msky130_fd_pr__nfet_01v8.1overf": tail,
            "onoise_r.xzcd.x25.rbody_1overf": np.zeros(20)}


def test_fire_spectra_split_the_flicker_at_the_input():
    found = model.fire_spectra(fire_vectors(), {"x16"})
    frequency = found["frequency"]
    assert found["chopped"] == pytest.approx(np.sqrt(2e-11 / frequency))
    assert found["unchopped"] == pytest.approx(np.sqrt(1e-14 / frequency))
    assert found["total"] == pytest.approx(np.sqrt(2e-11 / frequency + 1e-14 / frequency + (15e-9) ** 2))
    swapped = model.fire_spectra(fire_vectors(), {"x12"})
    assert swapped["chopped"] == pytest.approx(np.sqrt(1e-14 / frequency))


def test_fire_spectra_missing_a_chopped_device_or_too_large_fail():
    with pytest.raises(modbench.BenchError, match="x20"):
        model.fire_spectra(fire_vectors(), {"x16", "x20"})
    vectors = fire_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] / 10
    with pytest.raises(modbench.BenchError):
        model.fire_spectra(vectors, {"x16"})
    del vectors["inoise_spectrum"]
    with pytest.raises(modbench.BenchError, match="inoise_spectrum"):
        model.fire_spectra(vectors, {"x16"})


RAW = """Title: bench
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 10
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
Values:
"""


def test_a_raw_file_is_read_by_vector_name(tmp_path):
    body = "".join(f" {index}\t{10.0 ** index:e}\n\t{1e-9 * (index + 1):e}\n\n" for index in range(10))
    (tmp_path / "noise.raw").write_text(RAW + body)
    vectors = model.read_raw(tmp_path / "noise.raw")
    assert vectors["frequency"] == pytest.approx(10.0 ** np.arange(10))
    assert vectors["inoise_spectrum"][3] == pytest.approx(4e-9)
    (tmp_path / "short.raw").write_text(RAW + body[: len(body) // 2])
    with pytest.raises(modbench.BenchError):
        model.read_raw(tmp_path / "short.raw")
    with pytest.raises(modbench.BenchError):
        model.read_raw(tmp_path / "missing.raw")


def test_the_fire_noise_deck_holds_the_trip_point_and_reads_fire():
    env = {"header": "header.spice", "netlist": types.SimpleNamespace(read_text=lambda: EXTRACTED), "vdd": 1.8}
    deck = model.zcd_noise_deck(env)
    assert deck.startswith("obelus_zcd zero-crossing detector testbench")
    assert deck.count(".control") == 1 and "tran " not in deck
    assert "alter vforce dc = -1.8\n" in deck
    assert "meas dc trip when v(xzcd.fire)=0.9\n" in deck
    assert "destroy all\nop\n" in deck
    assert "noise v(xzcd.fire) voffset dec 20 1 2e+08 1\nsetplot noise1\n" in deck
