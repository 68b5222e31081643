import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import modbench
import loop
import model
import modulator
import noise

PARALLEL_RUNS = 2
RS_POINTS = np.linspace(modbench.RS_MIN, modbench.RS_MAX, 9)
RS_MID = 2500.0
LOOP_CYCLES = 2048
PAIR_BITS = (1, 1, 0, 0, 1, 0)  # every bit pair once after the first transfer, state within -0.3 to 3.3 Vr
PAIR_WINDOW_START = 0.75  # slots into each deck cycle, after the reset edge and before the precharge
SWEEP_BELOW_VCM, SWEEP_ABOVE_VCM = 0.4, 0.6  # O1 range of the ramp-source sweep, V
JUNCTION_SETTLE_S, JUNCTION_RAMP_S = 20e-9, 100e-9
JUNCTION_MARGIN_V = 0.05
CHECK_RAMPS = 40
CHECK_STEP_S = 0.5e-9
CHECK_SEED = "budget/detector-white-noise"
CHECK_AGREEMENT = 0.2
NOISE_TERMS = noise.TERMS
NONLINEARITY_TERMS = ["ramp-source output resistance", "reference charge by bit pair", "junctions on the island (X)"]
BITS_SHOWN = 24
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# DECK TEXT

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise modbench.BenchError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# NOISE

def bits_alone(span, value):
    """Resolution that one term alone would allow, by the rms rule of the resolution row."""
    return math.inf if value == 0 else modulator.resolution_bits(span, abs(value))


# NONLINEARITY EQUATIONS

def line_deviation(rs, values):
    """Largest distance of the values from their least-squares line against Rs, same unit."""
    rs, values = np.asarray(rs, dtype=float), np.asarray(values, dtype=float)
    if rs.size < 3 or rs.size != values.size or not np.all(np.isfinite(values)):
        raise ValueError("need at least three finite values, one for each sensor value")
    return float(np.max(np.abs(values - np.polyval(np.polyfit(rs, values, 1), rs))))


def loop_states(u_over_vr, cycles=LOOP_CYCLES):
    """First-integrator states after each transfer, in units of Vr, past the first quarter of the run."""
    _, x1, _ = loop.run_loop(u_over_vr, cycles, a2=modbench.A2)
    return x1[cycles // 4:]


def ramp_transfer(rs, gain, vr, threshold, o1_levels, o1_current):
    """u(Rs) = G*Rs*mean I(O1), with O1 at the crossing at the threshold plus the loop's state.

    The ramp current is read from its sweep against O1; a state outside the sweep fails."""
    nominal = np.interp(threshold, o1_levels, o1_current)
    u = []
    for value in np.asarray(rs, dtype=float):
        levels = threshold + loop_states(gain * nominal * value / vr) * vr
        if levels.min() < o1_levels[0] or levels.max() > o1_levels[-1]:
            raise modbench.BenchError(f"O1 leaves the ramp-source sweep at {value:g} Ohm")
        u.append(gain * value * float(np.mean(np.interp(levels, o1_levels, o1_current))))
    return np.array(u)


def window_charges(time, current, starts, period):
    """Charge of a current over windows of one period from each start."""
    return np.array([measure.mean_over(time, current, start, start + period) * period for start in starts])


def pair_charges(bits, charges):
    """Mean charge of each (previous, present) bit pair; charges[k] belongs to bits[k], the first has no pair."""
    bits = list(bits)
    if len(charges) != len(bits):
        raise ValueError("need one charge for every bit")
    found = {}
    for previous, present, charge in zip(bits, bits[1:], charges[1:]):
        found.setdefault((previous, present), []).append(charge)
    missing = {(a, b) for a in (0, 1) for b in (0, 1)} - set(found)
    if missing:
        raise ValueError(f"bit pairs {sorted(missing)} have no charge")
    return {pair: float(np.mean(values)) for pair, values in found.items()}


def pair_fractions(bits):
    bits = np.asarray(bits)
    pairs = list(zip(bits[:-1], bits[1:]))
    return {(a, b): pairs.count((a, b)) / len(pairs) for a in (0, 1) for b in (0, 1)}


def reference_readings(u_over_vr, charges, vr, loaded_rref, fs):
    """Readings when the charge drawn from VREF in a cycle depends on the bit pair.

    Vr moves by Rref' * fs times the pair-weighted charge against its mean over pairs; the loop's own
    bit stream at each input gives the pair weights."""
    mean_charge = np.mean(list(charges.values()))
    readings = []
    for u in np.asarray(u_over_vr, dtype=float):
        fractions = pair_fractions(modulator.run(u, LOOP_CYCLES))
        shift = loaded_rref * fs * sum(fractions[pair] * (charge - mean_charge) for pair, charge in charges.items())
        readings.append(modulator.ideal_mean(u / (1.0 + shift / vr)))
    return np.array(readings)


def junction_transfer(rs, levels, charge, settled, step_per_ohm):
    """Charge that the X node gives up after STOP, from X = settled + G*I*Rs down to the settled level.

    Returned in volts at Z, divided by the mean capacitance over the swing so that its line has the slope G*I."""
    levels, charge = np.asarray(levels, dtype=float), np.asarray(charge, dtype=float)
    tops = settled + step_per_ohm * np.asarray(rs, dtype=float)
    if settled < levels[0] or tops.max() > levels[-1]:
        raise modbench.BenchError("the X sweep does not cover the swing after STOP")
    given = np.interp(tops, levels, charge) - np.interp(settled, levels, charge)
    capacitance = (given[-1] - given[0]) / (tops[-1] - tops[0])
    return given / capacitance


# DRIFT EQUATIONS

def b_switch_error(gain, current, r_vcm, r_vref, u, vr):
    """Error at Z of the ramp current through the B switch, at input u.

    Y1 = 1 transfers with B at VCM and Y1 = 0 with B at VREF, in the proportions (1 + u/Vr)/2 and its rest."""
    ones = modulator.ideal_mean(u / vr)
    return gain * current * (ones * r_vcm + (1.0 - ones) * r_vref)


def x_settle_time(windows, until):
    """Least time from a B edge to the end of the X top-up window that holds it, for windows ending by `until`."""
    edges = [start for name in ("bcm", "bref") for start, _ in windows[name] if start > 0]
    settles = []
    for start, end in model.merged(windows["xcm"]):
        inside = [edge for edge in edges if start < edge < end]
        if inside and end <= until:
            settles.append(end - max(inside))
    if not settles:
        raise ValueError("no B edge falls inside an X top-up window")
    return min(settles)


def x_residual(vr, resistance, capacitance, settle):
    """What is left of a B step of Vr on X at the end of its top-up."""
    return vr * math.exp(-settle / (resistance * capacitance))


def drift_terms(tt, corner):
    """Drift of the reading at 2.5 kOhm from tt to the corner, each term in volts at Z.

    The reading goes as G * (I/kI) * Rs / Rref', so a move up in G or I/kI, or down in Rref', counts positive.
    Offsets at Z count as they are, the overshoot with its sign reversed. Leakage into O1 and the island is
    taken at its magnitude, as a bound, and leakage from B at VREF as if B sat there the whole cycle."""
    def value(figures, name, scale=1.0):
        if name not in figures:
            raise KeyError(f"{name} is missing from the budget figures")
        return figures[name] * scale

    def at(figures):
        gain, current, vr = value(figures, "g"), value(figures, "i_ramp_ua", 1e-6), value(figures, "vr_mv", 1e-3)
        u = gain * current * RS_MID
        fs_cs = modbench.FS_HZ * value(figures, "cs_pf", 1e-12)
        return {
            "u": u,
            "overshoot": -value(figures, "delta_mv", 1e-3),
            "threshold": value(figures, "threshold_mv", 1e-3),
            "g": gain,
            "ratio": value(figures, "i_ramp_ua") / value(figures, "ki_ua"),
            "leak_offset": (abs(value(figures, "leak_o1_na")) + abs(value(figures, "leak_island_na"))) * 1e-9 / fs_cs,
            "leak_gain": -value(figures, "leak_vref_na") / value(figures, "ki_ua", 1e3),
            "loaded_rref": value(figures, "vr_mv", 1e-3) / value(figures, "ki_ua", 1e-6),
            "b_switch": b_switch_error(gain, current, value(figures, "r_bcm_ohm"), value(figures, "r_bref_ohm"), u, vr),
            "x_switch": x_residual(vr, value(figures, "r_x_ohm"), value(figures, "cs_pf", 1e-12),
                                   value(figures, "x_settle_ns", 1e-9)),
        }

    before, after = at(tt), at(corner)
    u = before["u"]
    return {
        "overshoot delta": after["overshoot"] - before["overshoot"],
        "threshold offset": after["threshold"] - before["threshold"],
        "G": u * (after["g"] / before["g"] - 1.0),
        "I/kI": u * (after["ratio"] / before["ratio"] - 1.0),
        "Cs load on Rref": u * (before["loaded_rref"] / after["loaded_rref"] - 1.0),
        "leakage": after["leak_offset"] - before["leak_offset"] + u * (after["leak_gain"] - before["leak_gain"]),
        "B switch": after["b_switch"] - before["b_switch"],
        "X switch": after["x_switch"] - before["x_switch"],
    }


# TABLE

def figure_key(group, name, unit):
    return "_".join([group, re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_"), unit])


def read_figures(text):
    """Figures printed by the budget bench, as name = number lines; any other such line fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match is None:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ValueError(f"unreadable figure: {line.strip()}") from error
        if not math.isfinite(value):
            raise ValueError(f"figure not finite: {line.strip()}")
        found[match.group(1)] = value
    return found


def needed(figures, name):
    if name not in figures:
        raise KeyError(f"{name} is missing from the budget figures")
    return figures[name]


def table(corner, figures, tt):
    """The split at one corner in uV at Z, % of range and the bits each term alone allows."""
    span = needed(figures, "range_uv")
    tt_span = needed(tt, "range_uv")

    def row(name, values, span):
        last = values[-1]
        percent = 100.0 * last / span
        bits = bits_alone(span, last)
        cells = "".join(f"{value:>14.3f}" for value in values)
        return f"{name:<34}{cells}{percent:>12.4f}" + (f"{bits:>8.2f}" if bits < BITS_SHOWN else f"{'> 24':>8}")

    chop = needed(figures, "detector_chop_khz")
    lines = [f"OBELUS-RATIO budget at {corner}: range at Z {span / 1e3:.3f} mV, "
             f"12.0 bits is {span / (2 ** 12 * math.sqrt(12)):.2f} uV", "",
             f"{'NOISE':<34}{'decision uV':>14}{'slow uV':>14}{'output uV':>14}{'% range':>12}{'bits':>8}"]
    for name in NOISE_TERMS + ["total"]:
        lines.append(row(name, [needed(figures, figure_key("noise", name, unit))
                                for unit in ("decision_uv", "slow_uv", "output_uv")], span))
    lines.append(f"Each term at the sensor value where it is largest; detector 1/f "
                 + (f"chopped at {chop:g} kHz." if chop > 0 else "unchopped."))

    lines += ["", f"{'NONLINEARITY':<34}{'at Z uV':>14}{'% range':>12}{'bits':>8}"]
    total = 0.0
    for name in NONLINEARITY_TERMS:
        value = needed(figures, figure_key("nl", name, "uv"))
        total += value
        lines.append(row(name, [value], span))
    lines.append(row("sum of magnitudes", [total], span))

    lines += ["", f"{'DRIFT FROM TT AT 2.5 KOHM':<34}{'at Z uV':>14}{'% range':>12}{'bits':>8}"]
    drift = drift_terms(tt, figures)
    for name, value in drift.items():
        lines.append(row(name, [value * 1e6], tt_span))
    lines.append(row("signed sum", [sum(drift.values()) * 1e6], tt_span))
    lines.append(row("sum of magnitudes", [sum(abs(value) for value in drift.values()) * 1e6], tt_span))

    sigma, expected = needed(figures, "check_sigma_uv"), needed(figures, "check_expected_uv")
    ratio = sigma / expected
    verdict = ("agree within 20 %" if abs(ratio - 1.0) <= CHECK_AGREEMENT
               else "differ by more than 20 %; the table keeps the .noise figure, whose band the transient does not "
                    "confirm, so the detector and sensor rows are uncertain by that ratio")
    lines += ["", f"Detector check: {CHECK_RAMPS} seeded ramps ({CHECK_SEED}) give {sigma:.1f} uV a decision from "
                  f"the firing-time spread, against {expected:.1f} uV from .noise (ratio {ratio:.3f}); they {verdict}."]
    return "\n".join(lines)


# DECKS

def held_deck(env, instances, threshold):
    """Ramp current against O1, kI, the threshold and switch resistances, int1 held."""
    lines, _ = model.deck_head(env, "* OBELUS-RATIO budget: ramp source, switches and reference levels")
    lines += [
        *model.int1_held(instances, ramp_on=True),
        "",
        "* O1 FOLLOWS VCM, SO THE SWEEP LOADS NO DIVIDER",
        f"VOFF o1_offset 0 dc {model.RAMP_O1_ABOVE_VCM} ac 1",
        "EO1 o1 o1_offset vcm 0 1",
        f"RREF vcm vref_r {modbench.RREF_OHM}",
        "VMREF vref_r vref 0",
        f"CREF vcm vref {modbench.CREF_F}",
        "",
        "* TEST CURRENTS, EACH RETURNED INTO ITS RAIL",
        "ITX rs_a 0 dc 0",
        "ITXC 0 vcm dc 0",
        "ITB xint1.b 0 dc 0",
        "ITBC 0 vcm dc 0",
        "ITBR 0 vref dc 0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let i_ramp = -i(eo1)",
        "let ki = i(vmref)",
        f"let threshold = v({threshold}) - v(vcm)",
        "echo \"i_ramp_a = $&i_ramp\"",
        "echo \"ki_a = $&ki\"",
        "let vcm_level = v(vcm)",
        "echo \"vcm_v = $&vcm_level\"",
        "echo \"threshold_v = $&threshold\"",
        "set test_current = $&i_ramp",
        "let vdd_level = v(vdd)",
        "set vdd_level = $&vdd_level",
        f"dc voff {-SWEEP_BELOW_VCM} {SWEEP_ABOVE_VCM} 0.005",
        "let o1_level = v(o1) - v(vcm)",
        "let o1_current = -i(eo1)",
        "wrdata ramp_sweep.txt o1_level o1_current",
        "alter itx dc = $test_current",
        "alter itxc dc = $test_current",
        "alter itb dc = $test_current",
        "alter itbc dc = $test_current",
        "op",
        "let r_x = (v(vcm) - v(rs_a))/$test_current",
        "let r_bcm = (v(vcm) - v(xint1.b))/$test_current",
        "echo \"r_x_ohm = $&r_x\"",
        "echo \"r_bcm_ohm = $&r_bcm\"",
        "alter itbc dc = 0",
        "alter itbr dc = $test_current",
        "alter vbcm dc = 0",
        "alter vbref dc = $vdd_level",
        "op",
        "let r_bref = (v(vref) - v(xint1.b))/$test_current",
        "echo \"r_bref_ohm = $&r_bref\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def junction_deck(env, instances, low, high):
    """X driven along a ramp with its switch open and B at VCM; Z follows, so no current flows in Rs."""
    lines, _ = model.deck_head(env, "* OBELUS-RATIO budget: charge of the X node against its level")
    ramp = (f"pwl(0 {low:.6f} {JUNCTION_SETTLE_S:.4e} {low:.6f} "
            f"{JUNCTION_SETTLE_S + JUNCTION_RAMP_S:.4e} {high:.6f})")
    lines += [
        *model.int1_held(instances, ramp_on=False, levels={"xcm": "0"}),
        f"VXJ rs_a 0 {ramp}",
        f"VZJ rs_b 0 {ramp}",
        f"RREF vcm vref {modbench.RREF_OHM}",
        f"CREF vcm vref {modbench.CREF_F}",
        "",
        ".control",
        "set num_threads=1",
        "save v(rs_a) i(vxj)",
        f"tran 0.05n {JUNCTION_SETTLE_S + JUNCTION_RAMP_S:.4e} 0 0.2n",
        "wrdata junction.txt v(rs_a) i(vxj)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl_points(line):
    match = re.search(r"(?i)pwl\s*\((.*)\)", line)
    if not match:
        raise modbench.BenchError(f"no PWL in '{line[:40]}'")
    values = [spice_number(word) for word in match.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise modbench.BenchError("the detector ramp has an odd or short PWL")
    return np.array(values[0::2]), np.array(values[1::2])


def check_ramp(text):
    """First ramp window of the detector bench: its PWL points, the enable period, crossing and slope."""
    lines = model.joined_lines(text)
    ramp = [line for line in lines if line.lower().startswith("vramp ")]
    enable = [line for line in lines if line.lower().startswith("vensrc ")]
    if len(ramp) != 1 or len(enable) != 1:
        raise modbench.BenchError("the detector bench has no single Vramp and Vensrc")
    pulse = re.search(r"(?i)pulse\s*\((.*)\)", enable[0])
    if not pulse or len(pulse.group(1).split()) != 7:
        raise modbench.BenchError("the detector enable is no periodic pulse")
    period = spice_number(pulse.group(1).split()[6])
    times, values = pwl_points(ramp[0])
    first = times < period
    times, values = times[first], values[first]
    falls = np.nonzero((values[:-1] > 0) & (values[1:] < 0))[0]
    if falls.size == 0:
        raise modbench.BenchError("the first ramp of the detector bench never crosses its threshold")
    k = falls[0]
    slope = (values[k] - values[k + 1]) / (times[k + 1] - times[k])
    crossing = times[k] + values[k] / slope
    return {"times": times, "values": values, "period": period, "crossing": crossing, "slope": slope}


def held_noise_sigma(white_density, step):
    """Sample rms of a PWL noise with a new normal sample every step, for a one-sided density well below 1/step."""
    return white_density / math.sqrt(2 * step)


def check_deck(env, white_density, seed_name=CHECK_SEED):
    """Detector bench with its first ramp repeated and a seeded white noise source in series with its input."""
    text = (modbench.ROOT / "benches" / "zcd.sp").read_text()
    ramp = check_ramp(text)
    period, stop = ramp["period"], CHECK_RAMPS * ramp["period"]
    clean = " ".join(f"{k * period + t:.5e} {v:.6f}" for k in range(CHECK_RAMPS)
                     for t, v in zip(ramp["times"], ramp["values"]))
    steps = np.arange(0.0, stop + CHECK_STEP_S, CHECK_STEP_S)
    samples = held_noise_sigma(white_density, CHECK_STEP_S) * modulator.generator(seed_name).standard_normal(steps.size)
    noise = " ".join(f"{t:.5e} {v:.4e}" for t, v in zip(steps, samples))
    body, skipping = [], False
    for line in model.joined_lines(text)[1:]:
        word = line.split()[0].lower() if line.split() else ""
        skipping = skipping or word == ".control"
        if word == "vramp":
            words = line.split()
            body += [f"Vramp ramp_clean {words[2]} pwl({clean})", f"Vnoise {words[1]} ramp_clean pwl({noise})"]
        elif not skipping and word != ".end":
            body.append(line)
        skipping = skipping and word != ".endc"
    lines, _ = model.deck_head(env, "* OBELUS-RATIO budget: detector firing time under seeded white noise")
    lines += body + [
        ".control",
        "set num_threads=1",
        "save out",
        f"tran 0.1n {stop:.5e} 0 0.5n",
        "wrdata check.txt v(out)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ramp


def firing_spread(time, out, vdd, ramp, count):
    """Spread (standard deviation) of the firing delay over the repeated ramps."""
    delays = []
    for k in range(count):
        start = k * ramp["period"] + ramp["crossing"] - 0.5 * ramp["period"] / 4
        end = k * ramp["period"] + ramp["period"]
        inside = np.nonzero((time > start) & (time < end) & (out > vdd / 2))[0]
        if inside.size == 0 or inside[0] == 0:
            raise modbench.BenchError(f"the detector did not fire on ramp {k}")
        i = inside[0]
        fire = time[i - 1] + (vdd / 2 - out[i - 1]) * (time[i] - time[i - 1]) / (out[i] - out[i - 1])
        delays.append(fire - (k * ramp["period"] + ramp["crossing"]))
    return float(np.std(delays, ddof=1)), float(np.mean(delays))


# RUNS

def held(env, instances, threshold):
    folder = env["dir"] / "held"
    log = modbench.run(held_deck(env, instances, threshold), folder, "held")
    found = model.figures(log, ["i_ramp_a", "ki_a", "vcm_v", "threshold_v", "r_x_ohm", "r_bcm_ohm", "r_bref_ohm"])
    sweep = measure.read_wrdata(folder / "ramp_sweep.txt", ["o1_level", "o1_current"])
    found["sweep"] = (sweep["o1_level"], sweep["o1_current"])
    return found


def block(env, name, names):
    return model.figures(modbench.run(model.bench_deck(env, name), env["dir"] / name, name), names)


def junction(env, instances, low, high):
    folder = env["dir"] / "junction"
    modbench.run(junction_deck(env, instances, low, high), folder, "junction")
    w = measure.read_wrdata(folder / "junction.txt", ["x", "ix"])
    ramp = w["time"] >= JUNCTION_SETTLE_S
    time, level = w["time"][ramp], w["x"][ramp]
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (w["ix"][ramp][1:] + w["ix"][ramp][:-1]) * np.diff(time))))
    if np.any(np.diff(level) <= 0):
        raise modbench.BenchError("X does not rise steadily along its ramp")
    return level, -charge


def reference_pairs(env, instances, ref, current):
    """Charge drawn from VREF in each cycle of a forced bit sequence, by bit pair."""
    folder = env["dir"] / "pairs"
    deck = model.transfer_deck(env, instances, RS_MID, ref["vr"], ref["vcm"], current * RS_MID + 0.5 * ref["vr"],
                               PAIR_BITS, probes=("@rref[i]", "@cref[i]"))
    modbench.run(deck, folder, "pairs")
    w = measure.read_wrdata(folder / "transfer.txt", ["o1", "rs_b", "stop1", "vcm", "vref", "i_rref", "i_cref"])
    cycle = model.CYCLE_SLOTS * model.SLOT
    stopped = measure.sample(w["time"], w["stop1"], [(6.9 + model.CYCLE_SLOTS * n) * model.SLOT
                                                   for n in range(len(PAIR_BITS))])
    if np.any(stopped < 0.5 * env["vdd"]):
        raise modbench.BenchError("the first detector missed a ramp in the bit-pair run")
    starts = [n * cycle + PAIR_WINDOW_START * model.SLOT for n in range(len(PAIR_BITS))]
    charges = window_charges(w["time"], w["i_rref"] + w["i_cref"], starts, cycle)
    return pair_charges(PAIR_BITS, charges)


def noise_check(env, white_density):
    deck, ramp = check_deck(env, white_density)
    folder = env["dir"] / "check"
    modbench.run(deck, folder, "check")
    w = measure.read_wrdata(folder / "check.txt", ["out"])
    spread, delay = firing_spread(w["time"], w["out"], env["vdd"], ramp, CHECK_RAMPS)
    return {"sigma": spread * ramp["slope"], "delay": delay, "slope": ramp["slope"]}


# MAIN

def main():
    env = modbench.corner()
    instances = model.top_instances()
    netlist = modbench.unique_subcircuits(env["netlist"].read_text())
    threshold = model.threshold_net(netlist, instances)
    chop_hz = model.detector_chop_hz(netlist, instances)

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        ref = pool.submit(model.reference, env, instances)
        levels = pool.submit(held, env, instances, threshold)
        ref, levels = ref.result(), levels.result()
        current = levels["i_ramp_a"]
        low = levels["vcm_v"] + levels["threshold_v"] - JUNCTION_MARGIN_V
        high = low + current * modbench.RS_MAX + 2 * JUNCTION_MARGIN_V
        futures = {
            "zcd": pool.submit(model.detector, env),
            "fire": pool.submit(model.fire_noise, env, netlist),
            "ramp": pool.submit(model.ramp_noise, env, instances),
            "island": pool.submit(model.island, env, instances, threshold, model.RS_POINTS),
            "gain": pool.submit(block, env, "gain", ["g"]),
            "leak": pool.submit(block, env, "leak", ["leak_o1_na", "leak_island_na", "leak_vref_na"]),
            "junction": pool.submit(junction, env, instances, low, high),
            "pairs": pool.submit(reference_pairs, env, instances, ref, current),
        }
        zcd = futures["zcd"].result()
        detector_noise = model.detector_inputs(zcd, futures["fire"].result(), chop_hz)
        white, flicker = detector_noise["white"], detector_noise["flicker"]
        check = pool.submit(noise_check, env, white)
        results = {name: future.result() for name, future in futures.items()}
        check = check.result()

    # SCALE AT Z
    fs = modbench.FS_HZ
    cycle = model.CYCLE_SLOTS * model.SLOT
    gain = results["gain"]["g"]
    vr = ref["vr"]
    span = gain * current * (modbench.RS_MAX - modbench.RS_MIN)

    # NOISE
    by_point = [noise.noise_terms({"rs": rs, "gain": gain, "temp": env["temp"], "u": gain * current * rs}, ref,
                                  detector_noise, results["ramp"], model.at_point(results["island"], index))
                for index, rs in enumerate(model.RS_POINTS)]
    terms = noise.worst_terms(by_point)
    rows = noise.noise_rows(terms)

    # NONLINEARITY
    o1_levels, o1_current = levels["sweep"]
    threshold_level = levels["threshold_v"]
    u_ramp = ramp_transfer(RS_POINTS, gain, vr, threshold_level, o1_levels, o1_current)
    readings = reference_readings(gain * current * RS_POINTS / vr, results["pairs"], vr, vr / ref["ki"], fs)
    settled = levels["vcm_v"] + threshold_level - zcd["delta_mv"] * 1e-3
    u_junction = junction_transfer(RS_POINTS, *results["junction"], settled, gain * current)
    nonlinearity = {
        "ramp-source output resistance": line_deviation(RS_POINTS, u_ramp),
        "reference charge by bit pair": line_deviation(RS_POINTS, 2 * vr * readings),
        "junctions on the island (X)": line_deviation(RS_POINTS, u_junction),
    }

    # FIGURES
    print(f"range_uv = {span * 1e6:.4f}")
    for name, row in rows.items():
        print(f"{figure_key('noise', name, 'decision_uv')} = {row['decision'] * 1e6:.4f}")
        print(f"{figure_key('noise', name, 'slow_uv')} = {row['slow'] * 1e6:.5f}")
        print(f"{figure_key('noise', name, 'output_uv')} = {row['output'] * 1e6:.5f}")
    for name, value in nonlinearity.items():
        print(f"{figure_key('nl', name, 'uv')} = {value * 1e6:.4f}")
    for pair, charge in sorted(results["pairs"].items()):
        print(f"vref_charge_{pair[0]}{pair[1]}_pc = {charge * 1e12:.6f}")
    print(f"detector_white_nv = {white * 1e9:.4f}")
    print(f"detector_flicker_1k_nv = {math.sqrt(flicker / 1e3) * 1e9:.4f}")
    print(f"detector_chop_khz = {(chop_hz or 0.0) / 1e3:.3f}")
    print(f"check_sigma_uv = {check['sigma'] * 1e6:.4f}")
    print(f"check_expected_uv = {terms['detector white'][0] * 1e6:.4f}")
    drift_inputs = {
        "g": gain, "i_ramp_ua": current * 1e6, "ki_ua": levels["ki_a"] * 1e6, "vr_mv": vr * 1e3,
        "cs_pf": ref["cs"] * 1e12, "delta_mv": zcd["delta_mv"], "threshold_mv": threshold_level * 1e3,
        "leak_o1_na": results["leak"]["leak_o1_na"], "leak_island_na": results["leak"]["leak_island_na"],
        "leak_vref_na": results["leak"]["leak_vref_na"], "r_bcm_ohm": levels["r_bcm_ohm"],
        "r_bref_ohm": levels["r_bref_ohm"], "r_x_ohm": levels["r_x_ohm"],
        "x_settle_ns": x_settle_time(model.control_windows(PAIR_BITS)[0], len(PAIR_BITS) * cycle) * 1e9,
    }
    for name, value in drift_inputs.items():
        print(f"{name} = {value:.7g}")

if __name__ == "__main__":
    modbench.run_bench("budget", main)
