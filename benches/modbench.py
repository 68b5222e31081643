"""Decks of the whole modulator for the command benches, and their ngspice runs."""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import loop  # noqa: E402

RREF_OHM = 25e3
CREF_F = 0.1e-6
IBIAS_A = 5e-6
RAMP_A = 20e-6
KI_A = 5e-6
CS_F = 5.06e-12
FS_HZ = 1.0 / measure.CYCLE_S
G_ESTIMATE = 0.87
DELTA2_ESTIMATE = 0.05
A2 = 0.25
RS_MIN, RS_MAX = 500.0, 4500.0

PROBES = ["bit", "y1", "vcm", "vref", "ivdd", "ivref", "icref"]
VECTORS = ["v(bit)", "v(xdut.y1)", "v(vcm)", "v(vref)", "i(vdd)", "i(vmref)", "i(vmcref)"]


class BenchError(RuntimeError):
    """A simulation that failed or gave no figure."""


def run_bench(name, main):
    """Run a bench's main function; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# ENVIRONMENT

def corner():
    """Supply, temperature and sensor of this run, from signoff's environment."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"not run by signoff: {missing} is unset") from missing
    rs = float(os.environ.get("SIGNOFF_RS", "2500"))
    check_rs(rs)
    return {"vdd": vdd, "temp": temp, "header": header, "netlist": netlist, "dir": folder, "rs": rs}


def check_rs(rs):
    if not RS_MIN <= rs <= RS_MAX:
        raise BenchError(f"sensor resistance {rs:g} Ohm is outside {RS_MIN:g} to {RS_MAX:g} Ohm")


def unique_subcircuits(text):
    """Netlist text with every repeated .subckt definition after the first dropped."""
    kept, seen, skipping = [], set(), False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            skipping = words[1].lower() in seen
            seen.add(words[1].lower())
        if not skipping:
            kept.append(line)
        if keyword == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def kit_cells(names, already):
    """Definitions of the kit's digital cells that the bench uses and the cells' netlist lacks."""
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for name in names:
        if re.search(rf"(?im)^\.subckt\s+{name}\s", already):
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
        if not match:
            raise BenchError(f"{name} is not in {library}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


# RELTOL AND MAX STEP
# Each transfer's charge at the virtual ground against a run at reltol 1e-5 (2.5 kOhm, tt, 40 cycles): the
# default 1e-3 and 2 ns was off by 2 mV rms, 5 mV at worst, and the mean by 0.009. 1e-4 and 1 ns reads within
# 0.24 mV and 0.0005 (0.15 % of range) at 1.5 times the CPU time; 3e-5 and 2 ns within 0.0001 at 2.
ACCURACY = {
    None: ("1e-3", "2n"),
    "charge": ("1e-4", "1n"),
    "linearity": ("3e-5", "2n"),
}

BENCH_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]


# DECK

def reset_consistent_state(u_over_vr, a2=None, dac=2.0, settle=300, cycles=400):
    """Loop state (x1, x2), in units of Vr, from which the circuit's first two cycles land on the free loop.

    Reset forces Y1 = 0 for the first two transfers of the first integrator and BIT = 0 for the first of the
    second, so the state is backed off by those two forced steps from a state of the free-running loop."""
    a2 = A2 if a2 is None else a2
    bits, x1, x2 = loop.run_loop(u_over_vr, cycles, a2=a2)
    v = 2 * bits - 1
    for n in range(settle, cycles):
        x1_start = x1[n] - 2 * (u_over_vr + 1)
        first = x1_start + u_over_vr + 1
        x2_start = x2[n] - a2 * (first + dac) - a2 * (x1[n] - dac * v[n - 1])
        if (1 if x2_start + a2 * (first + dac) > 0 else -1) == v[n - 1]:
            return x1_start, x2_start
    raise BenchError("no reset-consistent start state found")


def start_states(rs, vdd, vcm, vr):
    """Initial node voltages: integrators on the behavioural loop's trajectory for this sensor."""
    u = G_ESTIMATE * RAMP_A * rs
    x1, x2 = reset_consistent_state(u / vr)
    d1 = x1 * vr - u - DELTA2_ESTIMATE
    d2 = -x2 * vr
    z1 = vcm + u
    z2 = vcm - DELTA2_ESTIMATE
    return {
        "vcm": vcm,
        "vref": vcm - vr,
        "rs_a": vcm,
        "xdut.xint1.b": vcm,
        "rs_b": z1,
        "xdut.o1": z1 + d1,
        "xdut.z2": z2,
        "xdut.o2": z2 + d2,
        "xdut.xint2.t": z2,
        "xdut.xint2.b": vcm + 0.1222 * vdd,
        "xdut.q": 0.0,
        "xdut.xq.qb": vdd,
    }


def deck(env, cycles, states=None, extra_save=(), rs=None, operating_point=False, accuracy=None):
    """Text of a transient deck of the whole modulator, `cycles` cycles after the first s0.

    With operating_point, the deck holds the modulator in reset and prints its DC operating point instead.
    Accuracy, one of ACCURACY's keys, tightens the time step for decks whose figure is a mean of the charge."""
    rs = env["rs"] if rs is None else rs
    slot = measure.SLOT_S
    stop = slot + cycles * measure.CYCLE_S + 0.25 * slot
    netlist = unique_subcircuits(env["netlist"].read_text())
    lines = [
        "* OBELUS-RATIO modulator transient",
        f".include {env['header']}",
        netlist,
        kit_cells(BENCH_CELLS, netlist),
        f".include {ROOT / 'cells' / 'obelus_mod.spice'}",
        "",
        "* SUPPLY AND BENCH CURRENT",
        "VDD vdd 0 {vdd}",
        f"IB vdd ibias {IBIAS_A}",
        "",
        "* CLOCK AND RESET THROUGH KIT INVERTERS",
        f"VCK ck_src 0 pulse(0 {{vdd}} {slot} 0.2n 0.2n {slot / 2 - 0.2e-9} {slot})",
        "XCK1 ck_src 0 0 vdd vdd ck_n sky130_fd_sc_hd__inv_2",
        "XCK2 ck_n 0 0 vdd vdd mclk sky130_fd_sc_hd__inv_4",
        "VRS rst_src 0 0" if operating_point else f"VRS rst_src 0 pwl(0 0 {slot / 2} 0 {slot / 2 + 0.2e-9} {{vdd}})",
        "XRS1 rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1",
        "XRS2 rst_n 0 0 vdd vdd rstn sky130_fd_sc_hd__inv_1",
        "",
        "* SENSOR AND REFERENCE RESISTOR",
        f"RS rs_a rs_b {rs}",
        "CRA rs_a 0 0.2p",
        "CRB rs_b 0 0.2p",
        f"RREF vcm vref {RREF_OHM}",
        f"CREF vcm cref_n {CREF_F}",
        "VMCREF cref_n vref 0",
        "VMREF vref vref_pin 0",
        "",
        "* MODULATOR",
        "XDUT vdd 0 ibias mclk rstn vcm vref_pin rs_a rs_b bit bit_en obelus_mod",
        "CBIT bit 0 10f",
        "CBEN bit_en 0 10f",
        "",
    ]
    reltol, max_step = ACCURACY[accuracy]
    if states:
        lines.append(".ic " + " ".join(f"v({node})={value:.6f}" for node, value in states.items()))
    if operating_point:
        analysis = ["op", "print v(vcm) v(vref) i(vmref)"]
    else:
        analysis = [f"tran 1n {stop:.6e} 0 {max_step}", "wrdata wave.txt " + " ".join(VECTORS + list(extra_save))]
    # KLU took about 20 % fewer CPU-seconds than the default solver on this deck with the same bit stream.
    lines += [f".option klu reltol={reltol}", ".save " + " ".join(VECTORS + list(extra_save)), ".control", "set num_threads=1", *analysis,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNS

# CPU PRIORITY
# The 80-cycle run of tran is the longest chain of a sign-off run, and every other bench runs beside it, so
# those decks run at a lower priority and the 80 cycles keep a core of their own.
NICENESS = 10


def run(text, folder, name):
    """Run one deck with ngspice in batch mode and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.cir"
    path.write_text(text)
    command = ["ngspice", "-b", path.name]
    if NICENESS:
        command = ["nice", "-n", str(NICENESS)] + command
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?i)^\s*error|simulation interrupted|aborted", log, re.M):
        raise BenchError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


def printed(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise BenchError(f"{name} not found in the ngspice log")
    return float(match.group(1))


def loaded_vcm(env):
    log = run(deck(env, 1, operating_point=True), env["dir"], "op")
    return printed(log, "v(vcm)")


def waves(folder, extra=()):
    return measure.read_wrdata(folder / "wave.txt", PROBES + list(extra))


def first_s0():
    return measure.SLOT_S


def cycle_start(n):
    return first_s0() + n * measure.CYCLE_S


def reset_slot(n):
    """Middle of slot s5 of cycle n.

    Each bit's reference charge is drawn in the precharge slots of one cycle and the transfer of the next, so a
    window of VREF current that runs from one reset slot to another holds whole reference events only."""
    return cycle_start(n) + 5.5 * measure.SLOT_S


# Every cycle draws Cs*Vr from VREF whatever the bits, so a few cycles fix kI and the load of Cs: 8 cycles
# after 2 read Vr within 0.1 mV of 16 after 4 at tt and ss_1v62_m40.
def reference_prerun(env, cycles=8, settle=2):
    """Pre-run that finds the loaded Vr: kI from slot s5, Cs's conductance from one reset slot to another."""
    vcm = loaded_vcm(env)
    vr_start = KI_A * RREF_OHM / (1 + RREF_OHM * FS_HZ * CS_F)
    states = start_states(env["rs"], env["vdd"], vcm, vr_start)
    folder = env["dir"] / "prerun"
    run(deck(env, cycles, states, accuracy="charge"), folder, "prerun")
    w = waves(folder)
    # kI alone flows in the second half of s5, once B's step at mid s5 has coupled into VREF through the
    # open switch's own capacitance and settled.
    ki = np.mean([measure.mean_over(w["time"], w["ivref"], cycle_start(n) + 5.6 * measure.SLOT_S,
                                     cycle_start(n) + 5.95 * measure.SLOT_S) for n in range(settle, cycles)])
    start, stop = reset_slot(settle), reset_slot(cycles - 1)
    pin = measure.mean_over(w["time"], w["ivref"], start, stop)
    vr_run = measure.mean_over(w["time"], w["vcm"] - w["vref"], start, stop)
    g = measure.switched_conductance(pin, ki, vr_run)
    vr = measure.solve_vr(ki, g, RREF_OHM)
    return {"vcm": vcm, "vr": vr, "ki": ki, "g": g}


# CHARGE-BALANCED READING

STATE_SLOT = 5.5  # X and Z1 sit at VCM, O1 floats between transfers
Y1_SLOT = 2.0  # middle of the transfer that Y1 steers
STATE_PROBES = ["o1", "z1"]
STATE_VECTORS = ["v(xdut.o1)", "v(rs_b)"]


def balanced_reading(env, rs, reference, drop, window, name="main", accuracy="charge"):
    """Triangular and charge-balanced means of one run at one sensor value.

    Transfers drop .. drop+window-1 lie between the state read after transfer drop-1 and after the last one."""
    env = {**env, "rs": rs}
    folder = env["dir"] / name
    states = start_states(rs, env["vdd"], reference["vcm"], reference["vr"])
    run(deck(env, drop + window, states, extra_save=STATE_VECTORS, accuracy=accuracy), folder, name)
    w = waves(folder, STATE_PROBES)
    bits = measure.bits_from_wave(w["time"], w["bit"], first_s0(), drop + window, env["vdd"])
    y1 = measure.bits_from_wave(w["time"], w["y1"], first_s0(), drop + window, env["vdd"], slot=Y1_SLOT)
    at = [cycle_start(drop - 1) + STATE_SLOT * measure.SLOT_S,
          cycle_start(drop + window - 1) + STATE_SLOT * measure.SLOT_S]
    state = measure.sample(w["time"], w["o1"] - w["z1"], at)
    vr = measure.mean_over(w["time"], w["vcm"] - w["vref"], cycle_start(drop), cycle_start(drop + window))
    return {
        "triangular": measure.windowed_mean(bits, drop, window),
        "balanced": measure.charge_balanced_mean(y1[drop:drop + window], state[0], state[1], vr),
    }
