import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import modbench
import modulator
import noise

RS_POINTS = [500.0, 1500.0, 2500.0, 3500.0, 4500.0]
K_RATIO = modbench.KI_A / modbench.RAMP_A
PARALLEL_RUNS = 2
OUTPUTS = 4096
CS_TEST_HZ = 1e6
CONTROL_OHM = 500
SENSE_OHM = 1e3
RAMP_O1_ABOVE_VCM = 0.3  # O1 level in the middle of a ramp, V
NOISE_TOP_HZ = 200e6
NOISE_POINTS_PER_DECADE = 20
HOLD_HENRY = 1e12  # open above a few mHz, so the held nodes float in every noise run
VCM_INTERVAL_S = 4 * measure.SLOT_S  # X released at s0, latest crossing at the end of s3
TEST_OHM = 1e10  # its noise current into O1 gives the island's transfer, far above the ramp's own output resistance
EDGE_S = 0.2e-9
GATE_S = 0.5e-9  # break-before-make step of the B switches
ZCD_FIGURES = ["td_ns", "delta_mv", "noise_band_mhz"]
DETECTOR = "xzcd"  # the detector's instance in its bench
CHOPPED_NETS = {"drain_a", "drain_b"}  # pair and mirror drains, between the input and mirror choppers
TRIP_COARSE_V, TRIP_FINE_V = 20e-3, 0.2e-3  # half-widths of the two offset sweeps for the trip point
WHITE_FIT_LOW_HZ = 1e3
TERM_FIGURES = {"kT/Cs": "kt_c", "detector white": "detector", "detector 1/f": "detector_flicker", "sensor": "sensor",
                "ramp source": "ramp", "threshold": "threshold", "VCM": "vcm", "VREF": "vref"}
TOP_PORTS = {"vdd", "vss", "ibias", "vcm", "vref", "rs_a", "rs_b"}
KIT = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_2"]

SLOT = measure.SLOT_S
CYCLE_SLOTS = 8


# NETLIST

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def top_instances():
    """Instance lines of the modulator top, by instance name, words lowercased."""
    text = (modbench.ROOT / "cells" / "obelus_mod.spice").read_text()
    instances = {}
    for line in joined_lines(text):
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX":
            instances[words[0].lower()] = [word.lower() for word in words]
    for name in ("xbias", "xint1", "xzcd1", "xint2", "xph"):
        if name not in instances:
            raise modbench.BenchError(f"{name} is missing from the modulator top")
    return instances


def subcircuit_lines(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", netlist)
    if not match:
        raise modbench.BenchError(f"{name} is not in the netlist")
    return joined_lines(match.group(0))


def sampling_capacitors(netlist):
    """MIM units of Cs in the first integrator (between RS_A and B), as (w, l) strings."""
    units = []
    for line in subcircuit_lines(netlist, "obelus_int1"):
        words = line.split(";")[0].split()
        if len(words) > 3 and words[3].lower() == "sky130_fd_pr__cap_mim_m3_1" \
                and {words[1].lower(), words[2].lower()} == {"rs_a", "b"}:
            units.append(" ".join(words[4:]))
    if not units:
        raise modbench.BenchError("no sampling capacitor between RS_A and B in obelus_int1")
    return units


def block_line(instances, name):
    return " ".join(instances[name]).replace(" vss ", " 0 ")


def cell_ports(netlist, cell):
    return [word.lower() for word in subcircuit_lines(netlist, cell)[0].split(";")[0].split()[2:]]


def wiring(netlist, instances, instance, cell):
    """Top-level net on every port of one instance, by the port names of the cell's own .subckt line."""
    ports = cell_ports(netlist, cell)
    words = instances[instance]
    if len(words) != len(ports) + 2:
        raise modbench.BenchError(f"{instance} does not wire every port of {cell}")
    return dict(zip(ports, words[1:-1]))


def port_net(netlist, instances, instance, cell, port):
    """Top-level net on a port of one instance."""
    if port not in cell_ports(netlist, cell):
        raise modbench.BenchError(f"{cell} has no port {port}")
    return wiring(netlist, instances, instance, cell)[port]


def threshold_net(netlist, instances):
    """Net on the first detector's threshold input; it must come from the bias block."""
    net = port_net(netlist, instances, "xzcd1", "obelus_zcd", "ref")
    if net not in instances["xbias"][1:-1]:
        raise modbench.BenchError(f"the first detector's threshold {net} is not a port of the bias block")
    return net


def controller_outputs(netlist):
    """Ports of obelus_phases driven inside it by a kit cell, whose output is the last pin before its name."""
    driven = set()
    for line in subcircuit_lines(netlist, "obelus_phases")[1:]:
        words = line.split(";")[0].split()
        if len(words) > 2 and words[0][0] in "xX" and words[-1].lower().startswith("sky130_fd_sc_"):
            driven.add(words[-2].lower())
    return set(cell_ports(netlist, "obelus_phases")) & driven


def detector_chop_hz(netlist, instances):
    """Chop frequency of the first detector: fs/8 when its CHOP port is wired to an output of the slot
    controller, None when it has no such port or the port is held or driven from elsewhere."""
    if "chop" not in cell_ports(netlist, "obelus_zcd"):
        return None
    net = port_net(netlist, instances, "xzcd1", "obelus_zcd", "chop")
    wired = {port for port, word in wiring(netlist, instances, "xph", "obelus_phases").items() if word == net}
    return modbench.FS_HZ / noise.CHOP_DIVIDER if wired & controller_outputs(netlist) else None


def chopped_devices(netlist):
    """Transistors of obelus_zcd with a drain or source on the pair and mirror drains.

    Their noise is inside both choppers, so only theirs is moved to the chop lines. The tail, the threshold
    stage and NBIAS sit outside and reach the decision unmodulated."""
    found = set()
    for line in subcircuit_lines(netlist, "obelus_zcd")[1:]:
        words = line.split(";")[0].split()
        if len(words) > 5 and words[0][0] in "xX" and "fet" in words[5].lower() \
                and {words[1].lower(), words[3].lower()} & CHOPPED_NETS:
            found.add(words[0].lower())
    if not found:
        raise modbench.BenchError("no transistor of obelus_zcd has its drain or source on drain_a or drain_b")
    return found


def deck_head(env, title):
    netlist = modbench.unique_subcircuits(env["netlist"].read_text())
    return [title, f".include {env['header']}", netlist, modbench.kit_cells(KIT, netlist)], netlist


# WAVEFORMS

def pwl(high_windows, stop, inverted=False):
    """PWL text of a full-swing control that is high inside the given (start, end) windows."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = []
    for start, end in high_windows:
        if start <= 0:
            points += [f"0 {high}"]
        else:
            points += [f"{start:.4e} {low}", f"{start + EDGE_S:.4e} {high}"]
        if end + EDGE_S >= stop:
            points.append(f"{stop:.4e} {high}")
            break
        points += [f"{end:.4e} {high}", f"{end + EDGE_S:.4e} {low}"]
    else:
        points.append(f"{stop:.4e} {low}")
    if not points[0].startswith("0 "):
        points.insert(0, f"0 {low}")
    return "pwl(" + " ".join(points) + ")"


def control_windows(bits):
    """High windows of the slot controls for one transfer per bit, from the start of the s5 before the first.

    Y1 = 1 precharges B to VREF in s6 and s7 and returns it to VCM at s0. Y1 = 0 moves B to VREF at s0 and
    resets it to VCM in the middle of the next s5."""
    windows = {name: [] for name in ("xcm", "bcm", "bref", "pre1", "en1", "arm1", "ramp1_gate", "smp2")}
    b_at_vref = False
    b_edges = [(0.0, False)]
    for cycle, y1 in enumerate(bits):
        start = cycle * CYCLE_SLOTS * SLOT
        s0 = start + 3 * SLOT
        if b_at_vref:
            b_edges.append((start + 0.5 * SLOT, False))
        if y1:
            b_edges.append((start + SLOT, True))
        b_edges.append((s0 + GATE_S, not y1))
        b_at_vref = not y1
        windows["xcm"].append((start, s0))
        windows["xcm"].append((s0 + 4.5 * SLOT, start + CYCLE_SLOTS * SLOT))
        windows["pre1"].append((s0 + 0.5 * SLOT, s0 + SLOT))
        windows["en1"].append((s0 + 0.5 * SLOT, s0 + 4 * SLOT))
        windows["arm1"].append((s0 + SLOT, s0 + 4 * SLOT))
        windows["ramp1_gate"].append((s0 + SLOT + 2 * EDGE_S, s0 + 4 * SLOT))
        windows["smp2"].append((s0 + 0.5 * SLOT, s0 + 4 * SLOT))
    stop = len(bits) * CYCLE_SLOTS * SLOT + SLOT
    windows["xcm"].append((stop - SLOT, stop))
    if b_at_vref:
        b_edges.append((len(bits) * CYCLE_SLOTS * SLOT + 0.5 * SLOT, False))

    # B switches, each edge break-before-make
    for index, (time, to_vref) in enumerate(b_edges):
        until = b_edges[index + 1][0] if index + 1 < len(b_edges) else stop
        if to_vref:
            windows["bref"].append((time + GATE_S, until))
        else:
            windows["bcm"].append((time + GATE_S if index else 0.0, until))
    return windows, stop


def merged(windows):
    out = []
    for start, end in sorted(windows):
        if out and start <= out[-1][1] + EDGE_S:
            out[-1] = (out[-1][0], max(out[-1][1], end))
        else:
            out.append((start, end))
    return out


# DECKS

def int1_held(instances, ramp_on, levels=None):
    """Supply, bias current, bias block and first integrator, its controls held by static sources.

    With ramp_on the ramp is steered into O1, otherwise into the dump. Levels overrides single controls."""
    statics = {"xcm": "{vdd}", "bcm": "{vdd}", "bref": "0", "pre1_b": "{vdd}",
               "ramp1": "{vdd}" if ramp_on else "0", "ramp1_b": "0" if ramp_on else "{vdd}"}
    statics.update(levels or {})
    return [
        "VDD vdd 0 {vdd}",
        f"IB vdd ibias {modbench.IBIAS_A}",
        block_line(instances, "xbias"),
        block_line(instances, "xint1"),
        f"RS rs_a rs_b {modbench.RS_MAX}",
        *[f"V{net.upper()} {net} 0 {level}" for net, level in statics.items()],
    ]


def reference_deck(env, instances):
    """Operating point of kI into VREF, and Cs from a short AC run on its own MIM units."""
    lines, netlist = deck_head(env, "* OBELUS-RATIO kI and Cs at the corner")
    caps = [f"XCS{index} cs_top 0 sky130_fd_pr__cap_mim_m3_1 {size}"
            for index, size in enumerate(sampling_capacitors(netlist))]
    lines += [
        *int1_held(instances, ramp_on=False),
        f"RREF vcm vref_r {modbench.RREF_OHM}",
        "VMREF vref_r vref 0",
        "",
        "* SAMPLING CAPACITOR ALONE",
        f"VCS cs_top 0 dc 0 ac 1",
        *caps,
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let ki_ua = i(vmref)*1e6",
        "let vcm_v = v(vcm)",
        "echo \"ki_ua = $&ki_ua\"",
        "echo \"vcm_v = $&vcm_v\"",
        f"ac lin 1 {CS_TEST_HZ:g} {CS_TEST_HZ:g}",
        f"let cs_pf = abs(imag(i(vcs)))/(2*pi*{CS_TEST_HZ:g})*1e12",
        "echo \"cs_pf = $&cs_pf\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chop_level(net, chop_high=False):
    """Level of a held chopper net: CHOP low and CHOP_B high unless chop_high."""
    return "{vdd}" if chop_high != net.endswith("_b") else "0"


def drives(instances, chop_high=False):
    """Nets of the copied blocks that the slot controller drives, with their bench source.

    The first detector's chopper is held in one state, CHOP low unless chop_high."""
    controller = set(instances["xph"][1:-1])
    used = set()
    for name in ("xbias", "xint1", "xzcd1", "xint2"):
        used.update(instances[name][1:-1])
    needed = (controller & used) - TOP_PORTS - {"stop1"}
    timed = {"xcm": "xcm", "bcm": "bcm", "bref": "bref", "pre1_b": "pre1", "en1": "en1", "arm1": "arm1",
             "smp2t": "smp2", "smp2b": "smp2", "smp2t_b": "smp2"}
    statics = {"xf2": "0", "xf2_b": "{vdd}", "dh2": "0", "dh2_b": "{vdd}", "dl2": "0", "dl2_b": "{vdd}",
               "pre2_b": "{vdd}", "ramp2": "0", "ramp2_b": "{vdd}"}
    table = {}
    for net in sorted(needed):
        if net in ("ramp1", "ramp1_b"):
            continue
        if net in timed:
            table[net] = ("timed", timed[net], net in ("pre1_b", "smp2t_b"))
        elif net in statics:
            table[net] = ("static", statics[net], False)
        elif "chop" in net:
            table[net] = ("static", chop_level(net, chop_high), False)
        else:
            raise modbench.BenchError(f"the transfer bench has no drive for the control net {net}")
    return table


def ramp_noise_deck(env, instances):
    """Noise of the ramp current steered into O1, alone and against four times kI, across noiseless sense resistors.

    O1 reads -I*SENSE_OHM and VREF reads -kI*4*SENSE_OHM, so v(o1, vref) carries the noise of I - 4 kI that
    the ratio sees below the corner of Rref and its 0.1 uF."""
    lines, _ = deck_head(env, "* OBELUS-RATIO ramp source noise")
    lines += [
        *int1_held(instances, ramp_on=True),
        f"VO1 o1_level 0 dc {{0.49*vdd + {RAMP_O1_ABOVE_VCM}}} ac 1",
        f"RSENSE o1_level o1 {SENSE_OHM} noisy=0",
        "VKI ki_level 0 dc {0.49*vdd - 0.1}",
        f"RKSENSE ki_level vref {4 * SENSE_OHM} noisy=0",
        "",
        ".control",
        "set num_threads=1",
        f"noise v(o1) vo1 {noise_sweep()}",
        "setplot noise1",
        "wrdata ramp_noise.txt onoise_spectrum",
        f"noise v(o1,vref) vo1 {noise_sweep()}",
        "setplot noise3",
        "wrdata ratio_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_sweep():
    return f"dec {NOISE_POINTS_PER_DECADE} 1 {NOISE_TOP_HZ:g}"


def columns(path, count, scale=1.0):
    """Frequency and `count` value columns of a wrdata file (one frequency column before each value)."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise modbench.BenchError(f"no noise spectrum in {path}: {error}") from error
    if raw.shape[0] < 10 or raw.shape[1] != 2 * count or not np.all(np.isfinite(raw)):
        raise modbench.BenchError(f"the noise spectrum in {path} is short, not finite or lacks a column")
    if any(not np.array_equal(raw[:, 0], raw[:, 2 * k]) for k in range(count)):
        raise modbench.BenchError(f"the columns of {path} have different frequencies")
    return raw[:, 0], [raw[:, 2 * k + 1] * scale for k in range(count)]


def spectrum(path, scale=1.0):
    frequency, (density,) = columns(path, 1, scale)
    return frequency, density


def ramp_noise(env, instances):
    """Spectra of the ramp current and of I - 4 kI, in A/rtHz."""
    folder = env["dir"] / "ramp_noise"
    modbench.run(ramp_noise_deck(env, instances), folder, "ramp_noise")
    frequency, ramp = spectrum(folder / "ramp_noise.txt", 1.0 / SENSE_OHM)
    ratio_frequency, ratio = spectrum(folder / "ratio_noise.txt", 1.0 / SENSE_OHM)
    if not np.array_equal(frequency, ratio_frequency):
        raise modbench.BenchError("the two noise spectra have different frequencies")
    return {"frequency": frequency, "ramp": ramp, "ratio": ratio}


def held_detector(instances):
    """The first detector as wired in the top, enabled with its latch cleared and any chopper held."""
    statics = []
    for net in instances["xzcd1"][1:-1]:
        if net in instances["xph"][1:-1] and net not in TOP_PORTS | {"stop1"}:
            if net.startswith("en"):
                level = "{vdd}"
            elif net.startswith("arm"):
                level = "0"
            elif "chop" in net:
                level = chop_level(net)
            else:
                raise modbench.BenchError(f"the held first detector has no level for {net}")
            statics.append(f"V{net.upper()} {net} 0 {level}")
    return [block_line(instances, "xzcd1"), *statics]


def island_deck(env, instances, threshold, rs_values):
    """.noise of the first integrator and its detector held at the crossing, one run for each sensor value.

    X is released and B sits at VCM. Z1 and O1 are held at their levels by inductors, which are open in every
    noise run, so the island floats as it does in the transfer. The sensor and ramp noise are read across Rs
    (X - Z1): the part common to X and Z1 only moves the crossing in time, while X - Z1 at the crossing sets
    the charge left on Cs. RTEST puts a known noise current 4kT/RTEST into O1, which gives the island's
    transfer for the ramp current. ITEST moves VCM for its transfer to the detector input."""
    lines, _ = deck_head(env, "* OBELUS-RATIO first integrator held at its crossing")
    lines += [
        *int1_held(instances, ramp_on=True, levels={"xcm": "0"}),
        "CRA rs_a 0 0.2p",
        "CRB rs_b 0 0.2p",
        f"RREF vcm vref_r {modbench.RREF_OHM}",
        "VMREF vref_r vref 0",
        f"CREF vcm vref {modbench.CREF_F}",
        *held_detector(instances),
        "",
        "* DC LEVELS OF THE FLOATING NODES",
        f"EZ z_level 0 {threshold} 0 1",
        f"LZ z_level rs_b {HOLD_HENRY:g}",
        f"VO1 o1_offset 0 {RAMP_O1_ABOVE_VCM}",
        "EO1 o1_level o1_offset vcm 0 1",
        f"LO1 o1_level o1 {HOLD_HENRY:g}",
        f"RTEST o1_level o1 {TEST_OHM:g}",
        "ITEST 0 vcm dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
    ]
    plot = 1
    for index, rs in enumerate(rs_values):
        lines += [f"alter rs = {rs:g}",
                  f"noise v(rs_a,rs_b) itest {noise_sweep()} 1",
                  f"setplot noise{plot}",
                  f"wrdata island_{index}.txt onoise_rs onoise_rtest"]
        plot += 2
    for name, output in (("threshold", f"v({threshold},vcm)"), ("vcm", "v(vcm)"), ("vref", "v(vcm,vref)")):
        lines += [f"noise {output} itest {noise_sweep()}", f"setplot noise{plot}",
                  f"wrdata {name}_noise.txt onoise_spectrum"]
        plot += 2
    lines += [
        f"ac {noise_sweep()}",
        f"let vcm_transfer = mag((v(rs_b) - v({threshold}))/v(vcm))",
        "wrdata vcm_transfer.txt vcm_transfer",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def island(env, instances, threshold, rs_values):
    """Spectra at the detector input from the held first integrator, for noise.noise_terms.

    The sensor's own contribution is read directly. The ramp transfer (Ohm) is RTEST's contribution over its
    noise current, at the deck's temperature."""
    folder = env["dir"] / "island"
    modbench.run(island_deck(env, instances, threshold, rs_values), folder, "island")
    test_current = math.sqrt(4.0 * modulator.BOLTZMANN * (env["temp"] + 273.15) / TEST_OHM)
    found = {"sensor": [], "ramp_transfer": []}
    frequency = None
    for index in range(len(rs_values)):
        f, (sensor, test) = columns(folder / f"island_{index}.txt", 2)
        if frequency is not None and not np.array_equal(f, frequency):
            raise modbench.BenchError("the island runs have different frequencies")
        frequency = f
        found["sensor"].append(sensor)
        found["ramp_transfer"].append(test / test_current)
    for name in ("threshold", "vcm", "vref"):
        f, found[name] = spectrum(folder / f"{name}_noise.txt")
        if not np.array_equal(f, frequency):
            raise modbench.BenchError(f"the {name} spectrum is not on the island's frequencies")
    # ac and noise step their frequencies differently, apart by up to 0.3 % at the top
    f, transfer = spectrum(folder / "vcm_transfer.txt")
    if f.shape != frequency.shape or not np.allclose(f, frequency, rtol=5e-3):
        raise modbench.BenchError("the VCM transfer is not on the island's frequencies")
    found["vcm_transfer"] = np.interp(np.log(frequency), np.log(f), transfer)
    found["frequency"] = frequency
    found["vcm_interval"] = VCM_INTERVAL_S
    return found


def at_point(island_spectra, index):
    """The island's spectra with the sensor's and the ramp's taken at one sensor value."""
    picked = dict(island_spectra)
    picked["sensor"] = island_spectra["sensor"][index]
    picked["ramp_transfer"] = island_spectra["ramp_transfer"][index]
    return picked


def transfer_deck(env, instances, rs, vr, vcm, vf_start, bits=(1, 0), probes=(), chop_high=False):
    """One precharge and transfer of the first integrator per bit, ramp stopped by its own detector."""
    lines, _ = deck_head(env, "* OBELUS-RATIO first integrator transfers")
    windows, stop = control_windows(bits)
    vectors = " ".join(["v(o1)", "v(rs_b)", "v(stop1)", "v(vcm)", "v(vref)", *probes])
    blocks = [block_line(instances, name) for name in ("xbias", "xint1", "xzcd1", "xint2")]
    lines += [
        ".option reltol=1e-5",
        "VDD vdd 0 {vdd}",
        f"IB vdd ibias {modbench.IBIAS_A}",
        "",
        "* SENSOR AND REFERENCE RESISTOR",
        f"RS rs_a rs_b {rs}",
        "CRA rs_a 0 0.2p",
        "CRB rs_b 0 0.2p",
        f"RREF vcm vref {modbench.RREF_OHM}",
        f"CREF vcm vref {modbench.CREF_F}",
        "",
        "* BLOCKS AS WIRED IN THE TOP",
        *blocks,
        "",
        "* SLOT CONTROLS THROUGH 500 OHM",
    ]
    for net, (kind, value, inverted) in drives(instances, chop_high).items():
        if kind == "timed":
            lines += [f"V{net.upper()} {net}_src 0 {pwl(merged(windows[value]), stop, inverted)}",
                      f"R{net.upper()} {net}_src {net} {CONTROL_OHM}"]
        else:
            lines.append(f"V{net.upper()} {net} 0 {value}")
    lines += [
        "",
        "* RAMP GATED BY STOP1 AS IN THE SLOT CONTROLLER",
        f"VRGATE ramp1_gate_n 0 {pwl(merged(windows['ramp1_gate']), stop, inverted=True)}",
        "XRAMP1 ramp1_gate_n stop1 0 0 vdd vdd ramp1 sky130_fd_sc_hd__nor2_2",
        "XRAMP1B ramp1 0 0 vdd vdd ramp1_b sky130_fd_sc_hd__inv_1",
        "",
        f".ic v(vcm)={vcm:.6f} v(rs_a)={vcm:.6f} v(rs_b)={vcm:.6f} v(xint1.b)={vcm:.6f} "
        f"v(vref)={vcm - vr:.6f} v(o1)={vcm + vf_start:.6f}",
        "",
        ".control",
        "set num_threads=1",
        "save " + vectors,
        f"tran 0.1n {stop:.6e} 0 0.5n",
        "wrdata transfer.txt " + vectors,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bench_deck(env, name):
    """A plain block bench of benches/, with the corner's header and the cells' netlist."""
    text = (modbench.ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    lines, _ = deck_head(env, text[0])
    return "\n".join(lines + text[1:]) + "\n"


def zcd_deck(env):
    return bench_deck(env, "zcd")


def zcd_noise_deck(env):
    """The detector bench's circuit, enabled with CHOP low and its input at the DC trip point of fire, with a
    .noise run from IN's offset source to fire and ngspice's contribution of every noise source.

    fire follows the whole preamplifier and the threshold stage, so every source up to the decision is in the
    spectrum. The trip point is found by a coarse and then a fine offset sweep, because the gain to fire
    collapses a fraction of a millivolt away from it."""
    lines = zcd_deck(env).splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise modbench.BenchError("the detector bench has no control block")
    half = 0.5 * env["vdd"]
    control = [
        ".control",
        "set num_threads=1",
        f"alter vforce dc = {-env['vdd']:g}",
        f"dc voffset {-TRIP_COARSE_V:g} {TRIP_COARSE_V:g} {TRIP_COARSE_V / 200:g}",
        f"meas dc coarse when v(xzcd.fire)={half:g}",
        f"let low = coarse - {TRIP_FINE_V:g}",
        f"let high = coarse + {TRIP_FINE_V:g}",
        f"dc voffset $&low $&high {TRIP_FINE_V / 100:g}",
        f"meas dc trip when v(xzcd.fire)={half:g}",
        "alter voffset dc = $&trip",
        "let trip_mv = trip*1e3",
        "echo \"trip_mv = $&trip_mv\"",
        "* Plots are numbered across analyses, so the spectrum is noise1 only after the sweeps are gone.",
        "destroy all",
        "op",
        "let fire_v = v(xzcd.fire)",
        "echo \"fire_v = $&fire_v\"",
        f"noise v(xzcd.fire) voffset {noise_sweep()} 1",
        "setplot noise1",
        "set filetype=ascii",
        "write fire_noise.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines[:starts[0]] + control) + "\n"


def read_raw(path):
    """Vectors of an ASCII raw file of one real plot, by name."""
    try:
        text = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        first = text.index("Variables:") + 1
        names = [text[first + index].split()[1] for index in range(count)]
        values = [float(line.split()[-1]) for line in text[text.index("Values:") + 1:] if line.strip()]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise modbench.BenchError(f"no readable raw file at {path}: {error}") from error
    if len(values) != count * points or points < 10:
        raise modbench.BenchError(f"the raw file {path} is short")
    table = np.array(values).reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def flicker_source(name):
    """Instance path of a 1/f source in ngspice's noise contributions, None for any other vector.

    A transistor's reads onoise.m.PATH.DEVICE.1overf and a resistor's onoise_r.PATH.PART_1overf."""
    parts = name.lower().split(".")
    if parts[0] == "onoise" and len(parts) > 4 and parts[-1] == "1overf":
        return parts[2:-2]
    if parts[0].startswith("onoise_") and len(parts) > 2 and parts[-1].endswith("_1overf"):
        return parts[1:-1]
    return None


def fire_spectra(vectors, chopped):
    """Input density of the whole detector and the 1/f densities at its input of the chopped transistors and
    of every other source, from the contributions at fire over the gain to fire."""
    try:
        frequency, total, output = vectors["frequency"], vectors["inoise_spectrum"], vectors["onoise_spectrum"]
    except KeyError as missing:
        raise modbench.BenchError(f"the detector noise run lacks {missing}") from missing
    if np.any(total <= 0) or not np.all(np.isfinite(output)):
        raise modbench.BenchError("the detector noise run is not finite")
    power = {"chopped": np.zeros_like(total), "unchopped": np.zeros_like(total)}
    found = set()
    for name, values in vectors.items():
        path = flicker_source(name)
        if path is None:
            continue
        if len(path) > 1 and path[0] == DETECTOR and path[1] in chopped:
            power["chopped"] += values ** 2
            found.add(path[1])
        else:
            power["unchopped"] += values ** 2
    if chopped - found:
        raise modbench.BenchError(f"no 1/f contribution of {', '.join(sorted(chopped - found))} in the noise run")
    if np.any(power["chopped"] + power["unchopped"] > output ** 2 * (1 + 1e-6)):
        raise modbench.BenchError("the 1/f contributions exceed the detector's output noise")
    gain = output / total
    return {"frequency": frequency, "total": total,
            "chopped": np.sqrt(power["chopped"]) / gain, "unchopped": np.sqrt(power["unchopped"]) / gain}


# RUNS

def figures(log, names, optional=()):
    found = {}
    for name in list(names) + list(optional):
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", log, re.M | re.I)
        if match is None or not math.isfinite(float(match.group(1))):
            if name in optional:
                continue
            raise modbench.BenchError(f"{name} is missing from the bench's log")
        found[name] = float(match.group(1))
    return found


def detector(env):
    """Delay, overshoot and noise band of the detector bench."""
    log = modbench.run(zcd_deck(env), env["dir"] / "zcd", "zcd")
    return figures(log, ZCD_FIGURES, optional=["offset_net_mv"])


def detector_inputs(zcd, spectra, chop_hz):
    """The detector's part of noise.noise_terms: its band, the white floor fitted above WHITE_FIT_LOW_HZ as the
    detector bench's own sweep starts, and the 1/f densities of its chopped and unchopped sources."""
    band = zcd["noise_band_mhz"] * 1e6
    above = spectra["frequency"] >= WHITE_FIT_LOW_HZ
    white, flicker = noise.white_and_flicker(spectra["frequency"][above], spectra["total"][above], band)
    return {"band": band, "white": white, "flicker": flicker, "frequency": spectra["frequency"],
            "chopped": spectra["chopped"], "unchopped": spectra["unchopped"], "chop_hz": chop_hz}


def fire_noise(env, netlist):
    """Spectra of the detector at fire, held at its trip point (fire_spectra)."""
    folder = env["dir"] / "zcd_noise"
    log = modbench.run(zcd_noise_deck(env), folder, "zcd_noise")
    fire = figures(log, ["trip_mv", "fire_v"])["fire_v"]
    if abs(fire - 0.5 * env["vdd"]) > 0.01 * env["vdd"]:
        raise modbench.BenchError(f"fire sits at {fire:g} V, off the detector's trip point")
    return fire_spectra(read_raw(folder / "fire_noise.raw"), chopped_devices(netlist))


def reference(env, instances):
    log = modbench.run(reference_deck(env, instances), env["dir"] / "reference", "reference")
    ki = modbench.printed(log, "ki_ua") * 1e-6
    cs = modbench.printed(log, "cs_pf") * 1e-12
    vcm = modbench.printed(log, "vcm_v")
    if ki <= 0 or cs <= 0:
        raise modbench.BenchError(f"kI of {ki * 1e6:g} uA or Cs of {cs * 1e12:g} pF is not usable")
    rref_loaded = 1.0 / (1.0 / modbench.RREF_OHM + modbench.FS_HZ * cs)
    return {"ki": ki, "cs": cs, "vcm": vcm, "vr": ki * rref_loaded}


def transfer(env, instances, rs, ref, chop_high=False):
    """Change of the state across Cf (O1 - Z1) for Y1 = 1 then Y1 = 0, read in s5 where X and Z sit at VCM, with
    the first detector's chopper held in one state.

    The 0.1 uF holds VREF where it starts, but VCM is free to move a few mV in the deck, so the reference step
    is returned as a gain on the deck's own VCM - VREF."""
    u_guess = modbench.G_ESTIMATE * modbench.RAMP_A * rs
    folder = env["dir"] / f"transfer_{int(rs)}{'_chop' if chop_high else ''}"
    modbench.run(transfer_deck(env, instances, rs, ref["vr"], ref["vcm"], u_guess + 0.5 * ref["vr"],
                               chop_high=chop_high), folder, "transfer")
    w = measure.read_wrdata(folder / "transfer.txt", ["o1", "rs_b", "stop1", "vcm", "vref"])
    at = [(0.9 + CYCLE_SLOTS * n) * SLOT for n in range(3)]
    vf = measure.sample(w["time"], w["o1"] - w["rs_b"], at)
    vr_deck = measure.mean_over(w["time"], w["vcm"] - w["vref"], at[0], at[-1])
    stopped = measure.sample(w["time"], w["stop1"], [(6.9 + CYCLE_SLOTS * n) * SLOT for n in range(2)])
    if np.any(stopped < 0.5 * env["vdd"]):
        raise modbench.BenchError(f"the first detector did not stop the ramp at {rs:g} Ohm")
    step_one, step_zero = np.diff(vf)
    return {"u": 0.5 * (step_one + step_zero), "reference_gain": 0.5 * (step_zero - step_one) / vr_deck}


def both_states(low, high=None):
    """u and the reference gain of the loop, which spends four cycles in each chopper state, from the transfers
    with CHOP low and high; split is high less low. An unchopped detector has the one state."""
    high = low if high is None else high
    for name in ("u", "reference_gain"):
        if not (math.isfinite(low[name]) and math.isfinite(high[name])):
            raise modbench.BenchError(f"a transfer gave no finite {name}")
    return {"u": 0.5 * (low["u"] + high["u"]), "reference_gain": 0.5 * (low["reference_gain"] + high["reference_gain"]),
            "split": high["u"] - low["u"]}


# LOOP

def main():
    env = modbench.corner()
    instances = top_instances()
    netlist = modbench.unique_subcircuits(env["netlist"].read_text())
    threshold = threshold_net(netlist, instances)
    chop_hz = detector_chop_hz(netlist, instances)
    ref = reference(env, instances)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        zcd_future = pool.submit(detector, env)
        fire_future = pool.submit(fire_noise, env, netlist)
        ramp_future = pool.submit(ramp_noise, env, instances)
        island_future = pool.submit(island, env, instances, threshold, RS_POINTS)
        chop_states = (False, True) if chop_hz else (False,)
        futures = [[pool.submit(transfer, env, instances, rs, ref, chop_high) for chop_high in chop_states]
                   for rs in RS_POINTS]
        steps = [both_states(*[future.result() for future in pair]) for pair in futures]
        zcd = zcd_future.result()
        fire = fire_future.result()
        ramp = ramp_future.result()
        island_spectra = island_future.result()

    # TRANSFERS
    rs = np.array(RS_POINTS)
    u = np.array([step["u"] for step in steps])
    reference_gain = np.array([step["reference_gain"] for step in steps])
    if np.any(reference_gain <= 0) or np.any(np.diff(u) <= 0):
        raise modbench.BenchError("the transfers do not give a rising u(Rs) with a positive reference step")
    vr = float(ref["vr"] * reference_gain.mean())
    curvature, slope, offset = np.polyfit(rs, u, 2)
    fit_residual = u - np.polyval([curvature, slope, offset], rs)
    gain = slope / modbench.RAMP_A
    split = np.array([step["split"] for step in steps])
    for point, value, step_gain, difference in zip(rs, u, reference_gain, split):
        print(f"u at {point:g} Ohm: {value * 1e3:.4f} mV, reference gain {step_gain:.5f}, "
              f"CHOP high less low {difference * 1e3:.4f} mV", file=sys.stderr)
    print(f"cs_pf = {ref['cs'] * 1e12:.4f}")
    print(f"ki_ua = {ref['ki'] * 1e6:.4f}")
    print(f"vr_mv = {ref['vr'] * 1e3:.3f}")
    print(f"reference_gain = {reference_gain.mean():.5f}")
    print(f"g = {gain:.5f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"curvature_uv_per_kohm2 = {curvature * 1e12:.3f}")
    print(f"fit_residual_uv = {np.max(np.abs(fit_residual)) * 1e6:.3f}")
    print(f"range_mv = {(u[-1] - u[0]) * 1e3:.3f}")
    print(f"chop_split_mv = {split.mean() * 1e3:.4f}")

    # NOISE AT Z
    detector_noise = detector_inputs(zcd, fire, chop_hz)
    loaded = {"vr": vr, "ki": ref["ki"], "cs": ref["cs"]}
    by_point = [noise.noise_terms({"rs": point, "gain": gain, "temp": env["temp"], "u": value}, loaded,
                                  detector_noise, ramp, at_point(island_spectra, index))
                for index, (point, value) in enumerate(zip(rs, u))]
    decision = np.array([modulator.combined(*[part for part, _ in terms.values()]) for terms in by_point])
    rows = noise.noise_rows(noise.worst_terms(by_point))
    slow = rows["total"]["slow"]
    chopped = "chopped at fs/8" if chop_hz else "unchopped"
    print(f"detector 1/f taken as {chopped}; each term at the sensor value where it is largest", file=sys.stderr)
    for name, row in rows.items():
        key = f"{TERM_FIGURES[name]}_" if name in TERM_FIGURES else ""
        print(f"{key or 'decision_'}uv = {row['decision'] * 1e6:.3f}")
        print(f"{key}slow_uv = {row['slow'] * 1e6:.4f}")
        print(f"{key}output_uv = {row['output'] * 1e6:.4f}")
    parts = noise.detector_flicker_parts(fire["frequency"], fire["chopped"], fire["unchopped"],
                                         detector_noise["band"], chop_hz)
    for name, (part_decision, part_slow) in parts.items():
        print(f"detector_flicker_{name}_uv = {part_decision * 1e6:.3f}")
        print(f"detector_flicker_{name}_slow_uv = {part_slow * 1e6:.4f}")
    print(f"detector_white_nv = {detector_noise['white'] * 1e9:.4f}")
    print(f"detector_flicker_1k_nv = {math.sqrt(detector_noise['flicker'] / 1e3) * 1e9:.4f}")
    print(f"detector_chop_khz = {(chop_hz or 0.0) / 1e3:.3f}")
    for name in ("td_ns", "delta_mv", "offset_net_mv"):
        if name in zcd:
            print(f"zcd_{name} = {zcd[name]:.4f}")

    # RESOLUTION, LINEARITY AND GAIN
    span_at_z = float(u[-1] - u[0])
    estimate = min(modulator.estimated_resolution(span_at_z, value, slow) for value in decision)
    seed_name = f"model/{os.environ.get('SIGNOFF_CORNER') or 'tt'}/{os.environ.get('SIGNOFF_SEED') or 'nominal'}"
    simulated = modulator.simulated_resolution(u / vr, decision / vr, slow / vr, seed_name, OUTPUTS)
    readings = simulated["means"]
    for point, reading, bits in zip(rs, readings, simulated["bits"]):
        print(f"loop at {point:g} Ohm: reading {reading:.6f}, {bits:.3f} bits", file=sys.stderr)
    print(f"resolution_estimate_bits = {estimate:.3f}")
    print(f"Resolution below is an estimate from .noise and kT/C: the loop and sinc3 run with the block noise "
          f"injected per decision and the slow terms added to each output word (seed {seed_name}).")
    print(f"resolution_bits = {simulated['resolution_bits']:.3f}")
    print(f"inl_pct = {modulator.straight_line_deviation_pct(rs, readings):.4f}")
    print(f"gain_error_pct = {modulator.gain_error_pct(rs, readings, K_RATIO, modbench.RREF_OHM):.3f}")


if __name__ == "__main__":
    modbench.run_bench("model", main)
