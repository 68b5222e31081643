import crossings


def test_logged_figures_reads_numbers_only():
    text = "g = 0.8712\nmissed = 0\nnoise_uv = nan\nvr_mv = 1.25e2\nERROR: something\n"
    assert crossings.logged_figures(text) == {"g": 0.8712, "missed": 0.0, "vr_mv": 125.0}


def test_judge_marks_each_bound_and_a_missing_figure():
    rows = crossings.judge("bias", {"headroom_mv": -3.0, "vr_mv": 125.0})
    assert [row[3] for row in rows] == [False, True, True]
    rows = crossings.judge("bias", {"headroom_mv": 12.0, "vr_mv": 126.0})
    assert [row[3] for row in rows] == [True, True, False]
    rows = crossings.judge("gain", {})
    assert rows[0][1] is None and rows[0][3] is False


def test_table_counts_misses_in_either_order():
    good = ("gain", "ff_1v62_125", 0, {"g": 0.85})
    bad = ("gain", "ss_1v62_125", 1, {})
    for results in ([good, bad], [bad, good]):
        text, misses = crossings.table(results)
        assert misses == 1
        assert "missing (exit 1)" in text and "| met |" in text
