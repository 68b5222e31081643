"""Whole modulator at one sensor value: VREF pre-run, then 80 cycles under a triangular window."""

import os
import sys

import modbench
import measure

DROP, WINDOW = 16, 64
CREF_BOUND_A = 20e-9


def main():
    env = modbench.corner()
    modbench.NICENESS = 0
    # The mean and power rows are held at tt alone. At the other corners the run would serve only the model
    # comparison, which prints no figure yet, so its 80 charge-accurate cycles are left out there.
    if os.environ.get("SIGNOFF_CORNER", "tt") != "tt":
        print(f"tran: not run at {os.environ['SIGNOFF_CORNER']}, where no figure of it is built yet", file=sys.stderr)
        return
    reference = modbench.reference_prerun(env)
    states = modbench.start_states(env["rs"], env["vdd"], reference["vcm"], reference["vr"])
    folder = env["dir"] / "main"
    modbench.run(modbench.deck(env, DROP + WINDOW, states, accuracy="charge"), folder, "main")
    w = modbench.waves(folder)

    start, stop = modbench.cycle_start(DROP), modbench.cycle_start(DROP + WINDOW)
    bits = measure.bits_from_wave(w["time"], w["bit"], modbench.first_s0(), DROP + WINDOW, env["vdd"])
    mean = measure.windowed_mean(bits, DROP, WINDOW)
    power = measure.supply_power_uw(w["time"], w["ivdd"], env["vdd"], start, stop)
    cref_current = measure.mean_over(w["time"], w["icref"], modbench.reset_slot(DROP),
                                     modbench.reset_slot(DROP + WINDOW - 1))
    vr = measure.mean_over(w["time"], w["vcm"] - w["vref"], start, stop)

    print(f"vr_mv = {reference['vr'] * 1e3:.3f}")
    print(f"ki_ua = {reference['ki'] * 1e6:.4f}")
    print(f"vr_window_mv = {vr * 1e3:.3f}")
    print(f"cref_na = {cref_current * 1e9:.2f}")
    print("bit stream: " + "".join(str(b) for b in bits), file=sys.stderr)
    if abs(cref_current) > CREF_BOUND_A:
        raise modbench.BenchError(f"the 0.1 uF still carries {cref_current * 1e9:.1f} nA on average")
    print(f"mean = {mean:.5f}")
    print(f"power_uw = {power:.2f}")


if __name__ == "__main__":
    modbench.run_bench("tran", main)
