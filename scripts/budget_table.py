import argparse
import pathlib
import subprocess
import sys

import sim

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import budget  # noqa: E402

CONFIG = "signoff/obelus.toml"


def corner_name(request, known):
    """Full corner name from a process name (tt, ss, ff) or a full name of the limits."""
    names = {name for name, _, _ in known.values()}
    if request in names:
        return request
    if request in known:
        return known[request][0]
    raise ValueError(f"unknown corner '{request}' (known: {', '.join(sorted(set(known) | names))})")


def bench_figures(corner, out):
    """Run the budget bench at one corner through signoff and read every figure that it printed."""
    command = ["signoff", "sim", CONFIG, "budget", "--corner", corner, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = out / "spec" / "budget" / corner / "command.log"
    if result.returncode != 0 or not log.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"the budget bench failed at {corner}")
    return budget.read_figures(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make budget")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        corner = corner_name(args.corner, sim.corners((ROOT / "signoff/obelus.limits.toml").read_text()))
        # One corner after the other: each bench already runs two simulations at a time.
        tt = bench_figures("tt", pathlib.Path(args.out) / "budget-tt")
        figures = tt if corner == "tt" else bench_figures(corner, pathlib.Path(args.out) / f"budget-{corner}")
        print(budget.table(corner, figures, tt))
    except (ValueError, KeyError, RuntimeError) as error:
        sys.exit(f"make budget: {error}")


if __name__ == "__main__":
    main()
