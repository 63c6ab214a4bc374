# ==============================================================================
# test_cpu_report.py   CPU table of a signoff run
# ==============================================================================

from ampquadlo import cpu_report


def test_collect_reads_each_run_and_marks_missing(tmp_path):
    (tmp_path / "tune" / "tt").mkdir(parents=True)
    (tmp_path / "tune" / "tt" / "command.log").write_text("fmin_ghz = 2.4\nbench_cpu_s = 812.5\n")
    (tmp_path / "iq" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "iq" / "tt_sample_1" / "command.log").write_text("error: failed\n")
    rows = cpu_report.collect(tmp_path)
    assert ("tune", "tt", 812.5) in rows
    assert ("iq", "tt_sample_1", None) in rows


def test_main_fails_without_runs(tmp_path):
    assert cpu_report.main([str(tmp_path)]) == 1
