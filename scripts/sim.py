"""make sim: one transient of the whole modulator through signoff, printing the windowed mean."""

import argparse
import pathlib
import re
import subprocess
import sys

CONFIG = "signoff/obelus.toml"
RS_RANGE = (500.0, 4500.0)


def corners(config_text):
    """Corner names of the locked limits, keyed by process."""
    found = {}
    for block in re.split(r"(?m)^\[\[corner\]\]", config_text)[1:]:
        name = re.search(r'(?m)^name\s*=\s*"([^"]+)"', block).group(1)
        process = re.search(r'(?m)^process\s*=\s*"([^"]+)"', block).group(1)
        vdd = float(re.search(r"(?m)^vdd\s*=\s*([-0-9.]+)", block).group(1))
        temp = float(re.search(r"(?m)^temp\s*=\s*([-0-9.]+)", block).group(1))
        found[process] = (name, vdd, temp)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make sim")
    parser.add_argument("--rs", type=float, default=2500.0)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)

    known = corners(pathlib.Path("signoff/obelus.limits.toml").read_text())
    if args.corner not in known:
        sys.exit(f"make sim: unknown corner '{args.corner}' (known: {', '.join(sorted(known))})")
    if not RS_RANGE[0] <= args.rs <= RS_RANGE[1]:
        sys.exit(f"make sim: RS={args.rs:g} Ohm is outside {RS_RANGE[0]:g} to {RS_RANGE[1]:g} Ohm")
    name, vdd, temp = known[args.corner]
    vdd = vdd if args.vdd is None else args.vdd
    temp = temp if args.temp is None else args.temp

    command = ["signoff", "sim", CONFIG, "tran", "--corner", name,
               "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}", "--at", f"rs={args.rs:g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    mean = re.search(r"\bmean=([-0-9.eE+]+)", result.stdout)
    if result.returncode != 0 or not mean:
        sys.exit("make sim: the transient gave no windowed mean")
    print(f"windowed mean at {args.rs:g} Ohm, {args.corner}, {vdd:g} V, {temp:g} C: {float(mean.group(1)):.4f}")


if __name__ == "__main__":
    main()
