import pytest

import linearity_table


def write_run(tmp_path, summary, printed):
    folder = tmp_path / "run" / "spec"
    (folder / "model" / "tt").mkdir(parents=True)
    (folder / "model" / "tt" / "command.log").write_text(printed)
    log = tmp_path / "model.log"
    log.write_text(f"{summary}\nNot a sign-off. Schematic of obelus_bias; runs in {folder}\n")
    return log


def test_figures_past_the_summary_line_come_from_the_command_log(tmp_path):
    log = write_run(tmp_path, "model tt: cs_pf=5.06, g=0.866 and 20 more", "g = 0.866\ninl_pct = 0.0278\nnote = text\n")
    corner, found = linearity_table.figures(log, "model")
    assert corner == "tt"
    assert found["inl_pct"] == pytest.approx(0.0278)
    assert found["cs_pf"] == pytest.approx(5.06)
    assert "note" not in found


def test_a_log_without_the_summary_line_fails(tmp_path):
    log = write_run(tmp_path, "linearity tt: inl_pct=0.04", "inl_pct = 0.04\n")
    with pytest.raises(SystemExit):
        linearity_table.figures(log, "model")


def test_a_sweep_without_its_figures_fails(tmp_path):
    sweep = tmp_path / "linearity.log"
    sweep.write_text("linearity tt: reading_500=0.51, reading_2500=0.67\n")
    model = write_run(tmp_path, "model tt: g=0.866", "inl_pct = 0.0278\n")
    with pytest.raises(SystemExit):
        linearity_table.main(sweep, model)
