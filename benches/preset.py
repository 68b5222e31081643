"""Start margin and crossing slack of both integrators at the ends of the sensor range."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import modbench

CYCLES, SETTLE = 24, 4
STEP_SETTLE_S = 5e-9
EXTRA = ["z1", "z2", "vth", "o1", "o2"]
EXTRA_VECTORS = ["v(rs_b)", "v(xdut.z2)", "v(xdut.vth)", "v(xdut.o1)", "v(xdut.o2)"]

# ramp windows: (start slot, end slot, node, threshold node, bit that selects its case)
RAMPS = {
    "int1": (1, 4, "z1", "vth", "y1"),
    "int2": (5, 7, "z2", "vcm", "bit"),
}
OUTPUTS = {"int1": "o1", "int2": "o2"}


def cycle_figures(w, vdd, cycles, first, strict=True):
    """Start margin (V) and slack (s) of every ramp from cycle `first` on, as (margin, slack, ramp, bit, cycle).

    Unless strict, a ramp that never falls gets a slack of minus one window instead of an error."""
    found = []
    for name, (start_slot, end_slot, node, threshold, selector) in RAMPS.items():
        for n in range(first, cycles):
            start = modbench.cycle_start(n) + start_slot * measure.SLOT_S
            end = modbench.cycle_start(n) + end_slot * measure.SLOT_S
            bit = int(measure.sample(w["time"], w[selector], start)[0] > vdd / 2)
            vcm = measure.sample(w["time"], w["vcm"], start + STEP_SETTLE_S)[0]
            level = measure.sample(w["time"], w[node], start + STEP_SETTLE_S)[0]
            try:
                slack = end - crossing_time(w, node, threshold, start, end)
            except measure.MeasureError:
                if strict:
                    raise
                slack = start - end
            found.append((level - vcm, slack, name, bit, n))
    return found


def ramp_output_low(w, name, cycles, first):
    """Lowest level of an integrator's output inside its ramp windows from cycle `first` on.

    The ramp source's cascodes carry the ramp only in these windows, so this is the least drain level
    at which they must stay saturated."""
    start_slot, end_slot = RAMPS[name][:2]
    lows = []
    for n in range(first, cycles):
        start = modbench.cycle_start(n) + start_slot * measure.SLOT_S
        end = modbench.cycle_start(n) + end_slot * measure.SLOT_S
        inside = (w["time"] >= start) & (w["time"] <= end)
        if np.count_nonzero(inside) < 3:
            raise measure.MeasureError(f"too few points in the {name} ramp window of cycle {n}")
        lows.append(float(np.min(w[OUTPUTS[name]][inside])))
    if not lows:
        raise measure.MeasureError("no ramp window to read")
    return min(lows)


def ramp_figures(w, vdd, cycles, settle):
    """Least margin (V) and least slack (s) over every cycle, with the cases that gave them."""
    found = cycle_figures(w, vdd, cycles, settle)
    margins = [(m, name, bit, n) for m, _, name, bit, n in found]
    slacks = [(s, name, bit, n) for _, s, name, bit, n in found]
    cases = {(m[1], m[2]) for m in margins}
    if len(cases) != 2 * len(RAMPS):
        raise measure.MeasureError(f"both bits did not occur for every integrator: {sorted(cases)}")
    return min(margins), min(slacks), margins, slacks


def crossing_time(w, node, threshold, start, end):
    """First instant after `start` at which the node falls below its threshold.

    A ramp that has not crossed by `end` is extrapolated along its mean slope, so the slack comes out negative."""
    inside = (w["time"] >= start) & (w["time"] <= end)
    time, difference = w["time"][inside], (w[node] - w[threshold])[inside]
    if time.size < 3:
        raise measure.MeasureError("too few points in a ramp window")
    below = np.nonzero(difference <= 0)[0]
    if below.size and below[0] > 0:
        k = below[0]
        return time[k - 1] + (time[k] - time[k - 1]) * difference[k - 1] / (difference[k - 1] - difference[k])
    if below.size:
        return time[0]
    slope = (difference[-1] - difference[0]) / (time[-1] - time[0])
    if slope >= 0:
        raise measure.MeasureError("a ramp never fell inside its window")
    return time[-1] - difference[-1] / slope


def one_sensor(env, rs):
    vr = modbench.KI_A * modbench.RREF_OHM / (1 + modbench.RREF_OHM * modbench.FS_HZ * modbench.CS_F)
    vcm = modbench.loaded_vcm({**env, "dir": env["dir"] / f"op_{rs:.0f}"})
    states = modbench.start_states(rs, env["vdd"], vcm, vr)
    folder = env["dir"] / f"rs_{rs:.0f}"
    modbench.run(modbench.deck(env, CYCLES, states, EXTRA_VECTORS, rs=rs), folder, "preset")
    w = modbench.waves(folder, EXTRA)
    lows = {name: ramp_output_low(w, name, CYCLES, SETTLE) for name in RAMPS}
    return ramp_figures(w, env["vdd"], CYCLES, SETTLE) + (lows,)


def main():
    env = modbench.corner()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda rs: one_sensor(env, rs), [modbench.RS_MIN, modbench.RS_MAX]))
    margin = min(result[0] for result in results)
    slack = min(result[1] for result in results)
    for rs, result in zip([modbench.RS_MIN, modbench.RS_MAX], results):
        for case in sorted(set((m[1], m[2]) for m in result[2])):
            least = min(m[0] for m in result[2] if (m[1], m[2]) == case)
            tight = min(s[0] for s in result[3] if (s[1], s[2]) == case)
            print(f"rs {rs:.0f} {case[0]} bit {case[1]}: margin {least * 1e3:.1f} mV, slack {tight * 1e9:.1f} ns",
                  file=sys.stderr)
    print(f"margin_mv = {margin[0] * 1e3:.2f}")
    print(f"slack_ns = {slack[0] * 1e9:.2f}")
    for name, node in OUTPUTS.items():
        print(f"{node}_ramp_low_v = {min(result[4][name] for result in results):.4f}")


if __name__ == "__main__":
    modbench.run_bench("preset", main)
