import pathlib

import pytest

import sim

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_corners_come_from_the_locked_limits():
    known = sim.corners((ROOT / "signoff/obelus.limits.toml").read_text())
    assert known["tt"] == ("tt", 1.8, 27.0)
    assert known["ss"] == ("ss_1v62_m40", 1.62, -40.0)
    assert known["ff"] == ("ff_1v98_125", 1.98, 125.0)


@pytest.mark.parametrize("argv", [["--corner", "nokit"], ["--rs", "499"], ["--rs", "4501"], ["--rs", "-2500"]])
def test_bad_requests_stop_before_any_simulation(argv, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sim.subprocess, "run", lambda *a, **k: pytest.fail("signoff must not run"))
    with pytest.raises(SystemExit) as stop:
        sim.main(argv)
    assert stop.value.code not in (0, None)


def test_a_run_without_a_mean_fails(monkeypatch):
    monkeypatch.chdir(ROOT)

    class Result:
        returncode = 0
        stdout = "tran tt: power_uw=100\n"
        stderr = ""

    monkeypatch.setattr(sim.subprocess, "run", lambda *a, **k: Result())
    with pytest.raises(SystemExit) as stop:
        sim.main([])
    assert stop.value.code not in (0, None)


def test_a_run_prints_the_mean_and_passes_the_corner(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    seen = {}

    class Result:
        returncode = 0
        stdout = "tran ss_1v62_m40: mean=0.70123, power_uw=100\n"
        stderr = ""

    def fake_run(command, **kwargs):
        seen["command"] = command
        return Result()

    monkeypatch.setattr(sim.subprocess, "run", fake_run)
    sim.main(["--corner", "ss", "--rs", "4500"])
    assert "0.7012" in capsys.readouterr().out
    assert seen["command"][seen["command"].index("--corner") + 1] == "ss_1v62_m40"
    assert "rs=4500" in seen["command"] and "vdd=1.62" in seen["command"] and "temp=-40" in seen["command"]
