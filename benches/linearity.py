"""Whole modulator at five sensor values, each reading made exact by the first integrator's charge balance."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import modbench
import modulator

RS_POINTS = [500.0, 1500.0, 2500.0, 3500.0, 4500.0]
DROP, WINDOW = 16, 64


def main():
    env = modbench.corner()
    reference = modbench.reference_prerun({**env, "rs": 2500.0})
    with ThreadPoolExecutor(max_workers=len(RS_POINTS)) as pool:
        readings = list(pool.map(
            lambda rs: modbench.balanced_reading(env, rs, reference, DROP, WINDOW, f"rs_{int(rs)}", "linearity"), RS_POINTS))
    triangular = np.array([r["triangular"] for r in readings])
    balanced = np.array([r["balanced"] for r in readings])
    for rs, plain, exact in zip(RS_POINTS, triangular, balanced):
        print(f"reading at {rs:g} Ohm: triangular {plain:.5f}, charge-balanced {exact:.5f}", file=sys.stderr)
        print(f"reading_{int(rs)} = {exact:.6f}")
    k = modbench.KI_A / modbench.RAMP_A
    print(f"inl_pct = {modulator.straight_line_deviation_pct(RS_POINTS, balanced):.4f}")
    print(f"inl_triangular_pct = {modulator.straight_line_deviation_pct(RS_POINTS, triangular):.4f}")
    print(f"gain_error_pct = {modulator.gain_error_pct(RS_POINTS, balanced, k, modbench.RREF_OHM):.3f}")


if __name__ == "__main__":
    modbench.run_bench("linearity", main)
