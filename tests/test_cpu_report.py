# ==============================================================================
# test_cpu_report.py   CPU table of the signoff runs
# ==============================================================================

from ampquadlo.runs import cpu_report


def bench_run(spec, bench, run, log):
    (spec / bench / run).mkdir(parents=True)
    (spec / bench / run / "command.log").write_text(log)


def test_collect_reads_each_run_and_marks_missing(tmp_path):
    bench_run(tmp_path, "tune", "tt", "fmin_ghz = 2.4\nbench_cpu_s = 812.5\n")
    bench_run(tmp_path, "iq", "tt_sample_1", "error: failed\n")
    rows = cpu_report.collect(tmp_path)
    assert ("tune", "tt", 812.5) in rows
    assert ("iq", "tt_sample_1", None) in rows


def test_main_fails_without_runs(tmp_path):
    assert cpu_report.main([str(tmp_path)]) == 1


def configured(tmp_path, monkeypatch):
    configs = tmp_path / "signoff"
    configs.mkdir()
    (configs / "ampquadlo.toml").write_text('include = "signoff/ampquadlo.limits.toml"\n')
    (configs / "ampquadlo.limits.toml").write_text('kind = "models"\n')
    (configs / "qvco_core.toml").write_text('name = "core"\n')
    monkeypatch.setattr(cpu_report, "CONFIGS", configs)
    monkeypatch.setattr(cpu_report, "BUILD", tmp_path / "build")
    return tmp_path / "build"


def test_configurations_leave_out_limits_files(tmp_path, monkeypatch):
    configured(tmp_path, monkeypatch)
    assert cpu_report.configurations(cpu_report.CONFIGS) == ["ampquadlo", "core"]


def test_main_reports_every_configuration(tmp_path, monkeypatch, capsys):
    build = configured(tmp_path, monkeypatch)
    bench_run(build / "ampquadlo" / "spec", "tune", "slow", "bench_cpu_s = 830\n")
    bench_run(build / "ampquadlo" / "spec", "tune", "fast", "bench_cpu_s = 770\n")
    bench_run(build / "core" / "spec", "core", "tt", "bench_cpu_s = 95\n")
    assert cpu_report.main([]) == 0
    out = capsys.readouterr().out
    assert "of ampquadlo" in out and "of core" in out
    assert "tune     all runs           1600" in out
    assert "core     all runs             95" in out


def test_main_fails_when_a_configuration_left_no_runs(tmp_path, monkeypatch):
    build = configured(tmp_path, monkeypatch)
    bench_run(build / "ampquadlo" / "spec", "tune", "slow", "bench_cpu_s = 830\n")
    assert cpu_report.main([]) == 1
