# ==============================================================================
# test_crossings.py   judging the figures of make crossings
# ==============================================================================

import pytest

from ampquadlo.runs import crossings, spice

LIMITS = """
[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.14
temp    = 125

[[spec]]
name   = "range_low"
figure = "tune.fmin_ghz"
max    = 2.54

[[spec]]
name   = "range_high"
figure = "tune.fmax_ghz"
min    = 2.67

[[spec]]
name   = "skew_residual"
figure = "skew.residual_deg"
max    = 1.5
"""

CROSSING = """
[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.14
temp    = -40
"""

PUMP_ROW = """
[[spec]]
name   = "pump_mismatch"
figure = "pump.mismatch_pct"
max    = 5
"""

GOOD = {
    "reach":   "reach_down_deg = -8.2\nreach_up_deg = 7.7\nbench_cpu_s = 135.7\n",
    "tune":    "fmin_ghz = 2.27\nfmax_ghz = 2.72\nbench_cpu_s = 700.0\n",
    "pump":    "mismatch_pct = 0.3\nbench_cpu_s = 90.0\n",
    "div_cml": "ratio_2300 = 2.00002\nratio_2600 = 2\nratio_2900 = 2.00006\ncpu_s = 18.6\n",
}


@pytest.fixture
def config(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    path = tmp_path / "crossings.toml"
    path.write_text(f'include = "{limits}"\n' + CROSSING + PUMP_ROW)
    return path


def write_runs(folder, texts):
    for bench, text in texts.items():
        path = crossings.log_path(folder, "cold", bench)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def run(tmp_path, config, texts, capsys):
    write_runs(tmp_path / "runs", texts)
    status = crossings.main(["--runs", str(tmp_path / "runs"), "--config", str(config)])
    return status, capsys.readouterr().out


def test_rows_follow_the_include(config):
    names = list(spice.spec_rows(config))
    assert names == ["range_low", "range_high", "skew_residual", "pump_mismatch"]


def test_bench_limits_keep_their_own_bench(config):
    rows = list(spice.spec_rows(config).values())
    assert crossings.bench_limits("tune", rows) == [("fmin_ghz", None, 2.54), ("fmax_ghz", 2.67, None)]
    assert crossings.bench_limits("pump", rows) == [("mismatch_pct", None, 5)]


def test_every_figure_met(tmp_path, config, capsys):
    status, out = run(tmp_path, config, GOOD, capsys)
    assert status == 0
    assert "every figure met" in out
    assert "tune     CPU 700 s" in out and "div_cml  CPU 19 s" in out


@pytest.mark.parametrize("bench, old, new, word", [
    ("tune", "fmin_ghz = 2.27", "fmin_ghz = 2.55", "MISSED"),
    ("tune", "fmax_ghz = 2.72", "fmax_ghz = 2.66", "MISSED"),
    ("pump", "mismatch_pct = 0.3", "mismatch_pct = 5.1", "MISSED"),
    ("reach", "reach_down_deg = -8.2", "reach_down_deg = -5.9", "MISSED"),
    ("reach", "reach_up_deg = 7.7", "reach_up_deg = 5.9", "MISSED"),
    ("reach", "reach_down_deg = -8.2\nreach_up_deg = 7.7",
     "reach_down_deg = 8.2\nreach_up_deg = -7.7", "MISSED"),
    ("div_cml", "ratio_2600 = 2", "ratio_2600 = 1", "MISSED"),
    ("div_cml", "ratio_2900 = 2.00006", "ratio_2900 = 4", "MISSED"),
    ("tune", "fmax_ghz = 2.72", "fmax_ghz = nan GHz", "missing"),
    ("div_cml", "cpu_s = 18.6\n", "", "not printed"),
])
def test_a_miss_or_a_garbled_log_fails(tmp_path, config, capsys, bench, old, new, word):
    texts = dict(GOOD)
    assert old in texts[bench]
    texts[bench] = texts[bench].replace(old, new)
    status, out = run(tmp_path, config, texts, capsys)
    assert status == 1
    assert word in out


def test_missing_log_fails(tmp_path, config, capsys):
    texts = {bench: text for bench, text in GOOD.items() if bench != "pump"}
    status, out = run(tmp_path, config, texts, capsys)
    assert status == 1
    assert "no log" in out


def test_bench_with_no_limit_fails(tmp_path, capsys):
    bare = tmp_path / "bare.toml"
    bare.write_text(CROSSING + LIMITS.replace("[[corner]]", "[[other]]").replace("tune.", "other."))
    status, out = run(tmp_path, bare, GOOD, capsys)
    assert status == 1
    assert "no limit judges" in out


def test_config_without_crossings_fails(tmp_path, capsys):
    empty = tmp_path / "empty.toml"
    empty.write_text(PUMP_ROW)
    assert crossings.main(["--runs", str(tmp_path), "--config", str(empty)]) == 1


def test_cpu_prefers_the_whole_bench():
    assert crossings.cpu_seconds({"cpu_s": 106.4, "bench_cpu_s": 135.7}) == 135.7
    assert crossings.cpu_seconds({"cpu_s": 18.6}) == 18.6
    assert crossings.cpu_seconds({}) is None


# ------------------------------------------------------------------------------
# Pending rows
# ------------------------------------------------------------------------------

def pending_file(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_pending_rows_of_one_configuration(tmp_path):
    path = pending_file(tmp_path, "swing  not met after three attempts\n"
                        "ampquadlo:spec:wide_low  the bank is not built\n"
                        "qvco_core:spec:wide_reach  the bank is not built\n"
                        "ampquadlo:drc  a check that is not a row\n")
    assert spice.pending_rows("ampquadlo", path) == {"wide_low": "the bank is not built"}
    assert spice.pending_rows("qvco_core", path) == {"wide_reach": "the bank is not built"}


@pytest.mark.parametrize("text", ["ampquadlo:spec:wide_low\n", "ampquadlo:spec:wide_low  not built\n"])
def test_pending_row_without_reason_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.pending_rows("ampquadlo", pending_file(tmp_path, text))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(OSError):
        spice.pending_rows("ampquadlo", tmp_path / "absent")


def test_pending_row_is_printed_and_not_judged(tmp_path, config, capsys):
    config.write_text(config.read_text() + '\n[[spec]]\nname   = "wide_low"\n'
                      'figure = "tune.wide_fmin_ghz"\nmax    = 2.305\n')
    write_runs(tmp_path / "runs", GOOD)
    arguments = ["--runs", str(tmp_path / "runs"), "--config", str(config), "--pending"]
    empty = pending_file(tmp_path, "")
    assert crossings.main(arguments + [str(empty)]) == 1
    assert "wide_fmin_ghz" in capsys.readouterr().out
    listed = pending_file(tmp_path, "ampquadlo:spec:wide_low  the bank is not built\n")
    assert crossings.main(arguments + [str(listed)]) == 0
    out = capsys.readouterr().out
    assert "pending  the bank is not built" in out and "every figure met" in out
