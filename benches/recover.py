"""Recovery of the loop from a power-up state with O1 and O2 at 0 V."""

import sys

import measure
import modbench
import preset

CYCLES = 32


def recovery_cycles(found, cycles):
    """Cycles until every later ramp starts above VCM and crosses inside its window."""
    if not found:
        raise measure.MeasureError("no ramp was found")
    bad = [n for margin, slack, _, _, n in found if margin <= 0 or slack <= 0]
    return min(max(bad) + 1, cycles) if bad else 0


def main():
    env = modbench.corner()
    vr = modbench.KI_A * modbench.RREF_OHM / (1 + modbench.RREF_OHM * modbench.FS_HZ * modbench.CS_F)
    vcm = modbench.loaded_vcm(env)
    states = modbench.start_states(env["rs"], env["vdd"], vcm, vr)
    states["xdut.o1"] = 0.0
    states["xdut.o2"] = 0.0
    folder = env["dir"] / "recover"
    modbench.run(modbench.deck(env, CYCLES, states, preset.EXTRA_VECTORS), folder, "recover")
    w = modbench.waves(folder, preset.EXTRA)
    found = preset.cycle_figures(w, env["vdd"], CYCLES, 0, strict=False)
    for margin, slack, name, bit, n in found:
        print(f"cycle {n} {name} bit {bit}: margin {margin * 1e3:.1f} mV, slack {slack * 1e9:.1f} ns", file=sys.stderr)
    print(f"recovery_cycles = {recovery_cycles(found, CYCLES)}")


if __name__ == "__main__":
    modbench.run_bench("recover", main)
