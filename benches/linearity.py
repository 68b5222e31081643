"""Whole modulator at five sensor values, each reading made exact by the first integrator's charge balance."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import modbench
import modulator

RS_POINTS = [500.0, 1500.0, 2500.0, 3500.0, 4500.0]
DROP, WINDOW = 16, 64
STATE_SLOT = 5.5  # X and Z1 sit at VCM, O1 floats between transfers
Y1_SLOT = 2.0  # middle of the transfer that Y1 steers
EXTRA = ["o1", "z1"]
EXTRA_VECTORS = ["v(xdut.o1)", "v(rs_b)"]


def corrected_reading(env, rs, reference):
    """Plain triangular mean and charge-balanced mean of the same run."""
    env = {**env, "rs": rs, "dir": env["dir"] / f"rs_{int(rs)}"}
    states = modbench.start_states(rs, env["vdd"], reference["vcm"], reference["vr"])
    modbench.run(modbench.deck(env, DROP + WINDOW, states, extra_save=EXTRA_VECTORS), env["dir"], "main")
    w = modbench.waves(env["dir"], EXTRA)
    bits = measure.bits_from_wave(w["time"], w["bit"], modbench.first_s0(), DROP + WINDOW, env["vdd"])
    y1 = measure.bits_from_wave(w["time"], w["y1"], modbench.first_s0(), DROP + WINDOW, env["vdd"], slot=Y1_SLOT)

    # transfers DROP .. DROP+WINDOW-1 lie between the state read after transfer DROP-1 and after the last one
    at = [modbench.cycle_start(DROP - 1) + STATE_SLOT * measure.SLOT_S,
          modbench.cycle_start(DROP + WINDOW - 1) + STATE_SLOT * measure.SLOT_S]
    state = measure.sample(w["time"], w["o1"] - w["z1"], at)
    vr = measure.mean_over(w["time"], w["vcm"] - w["vref"], modbench.cycle_start(DROP),
                           modbench.cycle_start(DROP + WINDOW))
    return {
        "plain": measure.windowed_mean(bits, DROP, WINDOW),
        "balanced": measure.charge_balanced_mean(y1[DROP:DROP + WINDOW], state[0], state[1], vr),
    }


def main():
    env = modbench.corner()
    reference = modbench.reference_prerun({**env, "rs": 2500.0})
    with ThreadPoolExecutor(max_workers=len(RS_POINTS)) as pool:
        readings = list(pool.map(lambda rs: corrected_reading(env, rs, reference), RS_POINTS))
    plain = np.array([r["plain"] for r in readings])
    balanced = np.array([r["balanced"] for r in readings])
    for rs, p, b in zip(RS_POINTS, plain, balanced):
        print(f"reading at {rs:g} Ohm: triangular {p:.5f}, charge-balanced {b:.5f}", file=sys.stderr)
        print(f"reading_{int(rs)} = {b:.6f}")
    print(f"inl_pct = {modulator.straight_line_deviation_pct(RS_POINTS, balanced):.4f}")
    print(f"inl_triangular_pct = {modulator.straight_line_deviation_pct(RS_POINTS, plain):.4f}")
    print(f"gain_error_pct = {modulator.gain_error_pct(RS_POINTS, balanced, modbench.KI_A / modbench.RAMP_A, modbench.RREF_OHM):.3f}")


if __name__ == "__main__":
    modbench.run_bench("linearity", main)
