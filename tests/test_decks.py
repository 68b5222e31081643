import re

import pytest

import modbench

BENCHES = modbench.ROOT / "benches"


def control_section(deck):
    """The .control block of a bench deck, up to and including .endc."""
    text = (BENCHES / deck).read_text()
    match = re.search(r"(?ims)^\.control\b.*?^\.endc\b", text)
    assert match, f"{deck} has no .control block"
    return match.group(0)


def run_measurement(tmp_path, deck, circuit):
    """Run a bench's own measurement on a stand-in circuit; return its printed figures."""
    text = "\n".join([f"* stand-in for {deck}", ".param vdd=1.8", *circuit, control_section(deck), ".end"])
    try:
        log = modbench.run(text + "\n", tmp_path, deck.replace(".sp", ""))
    except modbench.BenchError:
        log = (tmp_path / deck.replace(".sp", ".log")).read_text()
    return {name: float(value) for name, value in
            re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)}


# START-UP

STARTUP_NODES = ["nbias", "ncasc", "pbias", "pcasc"]


def settling_line(node, ramp_end, settle, final=0.7):
    """A bias line that rises to 0.8 of its value with the supply, then reaches its final value by settle."""
    return (f"V{node} {node} 0 pwl(0 0 {ramp_end:g} {0.8 * final:g} "
            f"{ramp_end + settle:g} {0.98 * final:g} {ramp_end + 2 * settle:g} {final:g} 200u {final:g})")


def startup_circuit(fast_settle, slow_settle, dead=None):
    lines = []
    for suffix, ramp_end, settle in (("_f", 1e-6, fast_settle), ("_s", 100e-6, slow_settle)):
        for index, node in enumerate(STARTUP_NODES):
            name = node + suffix
            if name == dead:
                lines.append(f"V{name} {name} 0 0")
            else:
                # the last line of each copy is the slowest, so the worst pick is tested
                lines.append(settling_line(name, ramp_end, settle * (index + 1) / len(STARTUP_NODES)))
    return lines


def crossing_after_end(settle):
    """Time after the ramp's end at which a settling_line is last 1 % off its final value."""
    return settle + settle * (0.01 / 0.02)


@pytest.mark.parametrize("fast, slow", [(2e-6, 6e-6), (6e-6, 2e-6)])
def test_startup_takes_the_slower_ramp_and_the_slowest_line(tmp_path, fast, slow):
    figures = run_measurement(tmp_path, "startup.sp", startup_circuit(fast, slow))
    assert figures["settled"] == 1
    assert figures["settle_fast_us"] == pytest.approx(crossing_after_end(fast) * 1e6, rel=0.03)
    assert figures["settle_slow_us"] == pytest.approx(crossing_after_end(slow) * 1e6, rel=0.03)
    assert figures["settle_us"] == pytest.approx(crossing_after_end(max(fast, slow)) * 1e6, rel=0.03)


def test_startup_with_a_dead_line_prints_no_settling_time(tmp_path):
    figures = run_measurement(tmp_path, "startup.sp", startup_circuit(2e-6, 2e-6, dead="ncasc_s"))
    assert figures["settled"] == 0
    assert "settle_us" not in figures


def test_startup_with_a_missing_line_prints_no_settling_time(tmp_path):
    circuit = [line for line in startup_circuit(2e-6, 2e-6) if not line.startswith("Vpcasc_f ")]
    figures = run_measurement(tmp_path, "startup.sp", circuit)
    assert "settle_us" not in figures


# LEAKAGE

CYCLE_CHARGE_A = 5.06e-12 * 0.1108 * 1.024e6


def leak_circuit(into_o1=2e-9, into_x=0.0, from_b=0.0, into_z2=0.0, into_o2=0.0, into_z2f=1e-9):
    """The leak deck's held levels with known currents in place of the integrators."""
    deck = (BENCHES / "leak.sp").read_text()
    levels = [line for line in deck.splitlines() if re.match(r"^V(vdd|vcm|vref|vs2|hi|lo|nbias|ncasc|o1|x|z1|b|"
                                                                r"o1p|z2|o2)\s", line, re.I)]
    return levels + [
        f"Io1 0 o1 {into_o1:g}",
        f"Ix 0 x {into_x:g}",
        f"Ib b 0 {from_b:g}",
        "Vint1_b xint1.b b 0",
        f"Iz2 0 z2 {into_z2:g}",
        f"Io2 0 o2 {into_o2:g}",
        f"Iz2f 0 z2f {into_z2f:g}",
        "Cz2f z2f 0 1p",
        "Ro2f o2f 0 1meg",
        ".ic v(z2f)=0.882",
    ]


def test_leak_reads_known_currents_with_their_sign(tmp_path):
    figures = run_measurement(tmp_path, "leak.sp", leak_circuit(into_o1=2e-9, into_x=-0.5e-9, from_b=3e-9,
                                                                into_z2=0.25e-9, into_o2=-1e-9))
    assert figures["leak_o1_na"] == pytest.approx(2.0, rel=1e-3)
    assert figures["leak_island_na"] == pytest.approx(-0.5, rel=1e-3)
    assert figures["leak_vref_na"] == pytest.approx(3.0, rel=1e-3)
    assert figures["leak_z2_na"] == pytest.approx(0.25, rel=1e-3)
    assert figures["leak_o2_na"] == pytest.approx(-1.0, rel=1e-3)
    assert figures["leak_o1_pct"] == pytest.approx(100 * 2e-9 / CYCLE_CHARGE_A, rel=1e-3)


def test_leak_z2_excursion_is_the_charge_over_the_four_slots(tmp_path):
    figures = run_measurement(tmp_path, "leak.sp", leak_circuit(into_z2f=1e-9))
    assert figures["z2_excursion_mv"] == pytest.approx(1e-9 * 488e-9 / 1e-12 * 1e3, rel=0.01)


def test_leak_without_its_held_node_fails(tmp_path):
    circuit = [line for line in leak_circuit() if not line.startswith("Vo1 ")]
    figures = run_measurement(tmp_path, "leak.sp", circuit)
    assert "leak_o1_na" not in figures
