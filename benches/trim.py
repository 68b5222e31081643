"""Reading at 2.5 kOhm after a two-point trim at 0.5 and 4.5 kOhm taken at 1.8 V and 27 C on the same die."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor

import measure
import modbench

TRIM_VDD, TRIM_TEMP = 1.8, 27.0
# The charge balance reads the same mean within 0.0002 from 4 dropped cycles and 24 as from 16 and 32
# (ss_1v62_m40 and ff_1v98_125, all four readings), so the shorter run serves.
DROP, WINDOW = 4, 24
RS_MID = 2500.0


def at_conditions(env, vdd, temp, name):
    """The same die (process, seed) at another supply and temperature."""
    header = env["header"].read_text()
    header = re.sub(r"(?im)^\.temp .*$", f".temp {temp:g}", header)
    header = re.sub(r"(?im)^\.param vdd\s*=.*$", f".param vdd={vdd:g}", header)
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header)
    return {**env, "header": path, "dir": folder, "vdd": vdd, "temp": temp}


def reading(env, rs, reference):
    """Charge-balanced mean at one sensor value, starting VREF from the pre-run of its conditions.

    Vr does not depend on Rs, because Cs draws Cs*Vr from VREF in every cycle whatever the bit, so one
    pre-run serves every sensor value at the same conditions. The balance removes the window's own
    quantization error, which under a 64-cycle triangular window reached 0.6 % of range."""
    return modbench.balanced_reading(env, rs, reference, DROP, WINDOW)["balanced"]


def trimmed_drift_pct(low, middle, high, corner_reading):
    """Move of the trimmed 2.5 kOhm reading from 1.8 V, 27 C to the corner, in % of the 0.5 to 4.5 kOhm range."""
    if high == low:
        raise measure.MeasureError("the two trim readings are equal, so no trim exists")
    return 100.0 * (corner_reading - middle) / (high - low)


def main():
    env = modbench.corner()
    trim_env = at_conditions(env, TRIM_VDD, TRIM_TEMP, "trim_prerun")
    corner_env = at_conditions(env, env["vdd"], env["temp"], "corner")
    same_conditions = env["vdd"] == TRIM_VDD and env["temp"] == TRIM_TEMP
    with ThreadPoolExecutor(max_workers=2) as pool:
        trim_ref = pool.submit(modbench.reference_prerun, {**trim_env, "rs": RS_MID})
        corner_ref = None if same_conditions else pool.submit(modbench.reference_prerun, {**corner_env, "rs": RS_MID})
        references = {"trim": trim_ref.result(), "corner": corner_ref.result() if corner_ref else None}
    jobs = {
        "low": (at_conditions(env, TRIM_VDD, TRIM_TEMP, "trim_low"), modbench.RS_MIN, references["trim"]),
        "middle": (at_conditions(env, TRIM_VDD, TRIM_TEMP, "trim_middle"), RS_MID, references["trim"]),
        "high": (at_conditions(env, TRIM_VDD, TRIM_TEMP, "trim_high"), modbench.RS_MAX, references["trim"]),
    }
    if not same_conditions:
        jobs["corner"] = (corner_env, RS_MID, references["corner"])
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {key: pool.submit(reading, *job) for key, job in jobs.items()}
        readings = {key: future.result() for key, future in futures.items()}
    if same_conditions:
        readings["corner"] = readings["middle"]
    for key, value in readings.items():
        print(f"trim {key}: {value:.5f}", file=sys.stderr)
    print(f"gain_span = {readings['high'] - readings['low']:.5f}")
    drift = trimmed_drift_pct(readings["low"], readings["middle"], readings["high"], readings["corner"])
    print(f"trim signed drift: {drift:.3f} % of range", file=sys.stderr)
    print(f"drift_pct = {abs(drift):.3f}")


if __name__ == "__main__":
    modbench.run_bench("trim", main)
