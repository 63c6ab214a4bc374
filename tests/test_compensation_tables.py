# ==============================================================================
# test_compensation_tables.py   compensation tables from the iq bench's logs
# ==============================================================================

import math
import re

import pytest

from ampquadlo.runs import compensation

CASES = ("none", "coupling_finger", "tank_cap", "core_tail")
STATES = ("comp_on", "comp_off")


def branch_lines(branch=1, z_on=65.5, z_off=73.3):
    lines = [f"branch_scale = {branch}", f"branch_ma = {0.4 * branch:.4f}",
             f"z_on_2f0_ohm = {z_on:.2f}", f"z_off_2f0_ohm = {z_off:.2f}", "coupling_pct = 33.333"]
    lines += [f"coupling_finger_{state}_deg_per_pct = {0.03 * (1 + index):.4f}"
              for index, state in enumerate(STATES)]
    return lines


def case_text(corner="tt", skip=None, cases=CASES, drift="0.0050"):
    lines = ["band = 4", *branch_lines(), "comp_on_deg_per_code = 0.5000",
             "comp_off_deg_per_code = 3.0000"]
    for state_index, state in enumerate(STATES):
        for case_index, case in enumerate(cases):
            before = 0.25 * case_index + state_index
            code = 16 - case_index - state_index
            figures = {"before_deg": f"{before:.4f}", "before_drift_deg": "-0.0030",
                       "after_deg": "0.0140", "after_drift_deg": drift,
                       "c1": code - 1, "c2": code + 1, "code": code, "pass": 1,
                       "before_codes": f"{before / (0.5 if state == 'comp_on' else 3.0):.4f}",
                       "codes": -case_index}
            lines += [f"{case}_{state}_{name} = {value}" for name, value in figures.items()
                      if f"{case}_{state}_{name}" != skip]
    return "\n".join(lines + ["cpu_s = 2400.0", "bench_cpu_s = 2460.1"]) + "\n"


def variant_text(branch, before_on, before_off, after=0.02):
    """A branch variant's log: no slopes, the case none held, the coupling case trimmed."""
    lines = ["band = 4", *branch_lines(branch, 40.0, 50.0)]
    for state, before in (("comp_on", before_on), ("comp_off", before_off)):
        lines += [f"none_{state}_before_deg = -0.1000", f"none_{state}_before_drift_deg = 0.0010",
                  f"coupling_finger_{state}_before_deg = {before:.4f}",
                  f"coupling_finger_{state}_before_drift_deg = 0.0010",
                  f"coupling_finger_{state}_after_deg = {after:.4f}",
                  f"coupling_finger_{state}_after_drift_deg = 0.0020",
                  f"coupling_finger_{state}_c1 = 13", f"coupling_finger_{state}_c2 = 13",
                  f"coupling_finger_{state}_code = 13", f"coupling_finger_{state}_pass = 1"]
    return "\n".join(lines + ["cpu_s = 1200.0"]) + "\n"


def sample_text(before_on, before_off, code_on=16, code_off=15, passed=1):
    lines = ["band = 4"]
    for state, before, code in (("comp_on", before_on, code_on),
                                ("comp_off", before_off, code_off)):
        lines += [f"{state}_before_deg = {before:.4f}", f"{state}_after_deg = {-before / 10:.4f}",
                  f"{state}_c1 = {code}", f"{state}_c2 = {code}", f"{state}_code = {code}",
                  f"{state}_pass = {passed}"]
    return "\n".join(lines + ["cpu_s = 700.0"]) + "\n"


def write_case(root, corner="tt", text=None, branch=1):
    folder = root / "cases" / f"branch{branch}" / corner / "spec" / "iq" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(case_text(corner) if text is None else text)


def write_samples(root, texts, corner="tt"):
    for number, text in enumerate(texts, start=1):
        folder = root / "samples" / corner / "spec" / "iq" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def generate(root, *extra):
    out = root / "tables.rst"
    status = compensation.main(["--run", "test run", "--corners", "tt", "--samples", "2",
                                "--cases-runs", str(root / "cases"),
                                "--samples-runs", str(root / "samples"), "--out", str(out),
                                *extra])
    return status, out


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_read_log_takes_every_figure(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("note: a line of prose\nband = 4\nnone_comp_on_before_deg = -0.0230\n")
    assert compensation.read_log(path) == {"band": 4.0, "none_comp_on_before_deg": -0.023}


@pytest.mark.parametrize("text", ["none_comp_on_code = sixteen\n", "comp_on_deg_per_code = nan\n",
                                  "band = inf\n", "band = 4\nband = 5\n",
                                  "band = 4\nerror: the trim search did not finish\n",
                                  "Traceback (most recent call last):\n"])
def test_read_log_refuses_a_garbled_or_failed_log(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(compensation.CompensationError):
        compensation.read_log(path)


def test_read_log_refuses_a_missing_log(tmp_path):
    with pytest.raises(compensation.CompensationError):
        compensation.read_log(tmp_path / "command.log")


def test_sample_logs_in_the_order_of_their_numbers(tmp_path):
    write_samples(tmp_path, [sample_text(0.1, 0.2)] * 10)
    logs = compensation.sample_logs(tmp_path / "samples", "tt", 10)
    assert [path.parent.name for path in logs] == [f"tt_sample_{n}" for n in range(1, 11)]


def test_sample_logs_need_every_sample(tmp_path):
    write_samples(tmp_path, [sample_text(0.1, 0.2)] * 7)
    with pytest.raises(compensation.CompensationError):
        compensation.sample_logs(tmp_path / "samples", "tt", 8)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_rms_of_known_values():
    assert compensation.rms([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))


@pytest.mark.parametrize("values", [[0.5, -1.2, 1.1], [1.1, -1.2, 0.5]])
def test_worst_is_the_largest_magnitude_with_its_sign(values):
    assert compensation.worst(values) == -1.2


def test_samples_count_codes_from_the_nominal_none_case(tmp_path):
    write_samples(tmp_path, [sample_text(1.0, -3.0, 14, 18, 1), sample_text(-2.0, 1.0, 17, 15, 0)])
    found = compensation.sample_figures(tmp_path / "samples", "tt", STATES, 2,
                                        {"comp_on": 16, "comp_off": 15})
    assert found["comp_on"]["before_rms"] == pytest.approx(math.sqrt(2.5))
    assert found["comp_on"]["before_worst"] == pytest.approx(-2.0)
    assert found["comp_off"]["before_worst"] == pytest.approx(-3.0)
    assert found["comp_on"]["codes_worst"] == -2
    assert found["comp_off"]["codes_worst"] == 3
    assert found["comp_off"]["codes_rms"] == pytest.approx(math.sqrt(4.5))
    assert found["comp_on"]["after_worst"] == pytest.approx(0.2)
    assert found["comp_on"]["passed"] == 1


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_tables_of_cases_and_samples(tmp_path):
    write_case(tmp_path)
    write_samples(tmp_path, [sample_text(1.0, -3.0), sample_text(-2.0, 1.0)])
    status, out = generate(tmp_path)
    assert status == 0
    text = out.read_text()
    assert text.startswith(".. This file is generated by ampquadlo/runs/compensation.py")
    assert "python -m ampquadlo.runs.compensation --run 'test run' --corners tt" in text
    lines = text.splitlines()
    assert any(line.split() == ["coupling_finger", "Q", "tank's", "first", "coupling", "device",
                                "4", "fingers", "wider,", "33.3", "%", "of", "its", "width"]
               for line in lines)
    finger = [line.split() for line in lines if line.split()[:1] == ["coupling_finger"]][1:]
    assert finger == [["coupling_finger", "high", "+0.250", "+0.50", "+0.50", "-1", "+0.014",
                       "14,", "16,", "15"],
                      ["coupling_finger", "low", "+1.250", "+0.42", "+0.08", "-1", "+0.014",
                       "13,", "15,", "14"]]
    none = [line.split() for line in lines if line.split()[:1] == ["none"]][1:]
    assert [row[3:6] for row in none] == [["+0.00", "+0.00", "0"], ["+0.33", "+0.00", "0"]]
    step = next(line.split() for line in lines if line.split()[:1] == ["tt"])
    assert step == ["tt", "0.500", "3.000"]
    sample = [line.split() for line in lines if line.endswith(" 2 of 2")]
    assert sample[0] == ["tt", "high", f"{math.sqrt(2.5):.3f}", "-2.000", "0.00", "0",
                         f"{math.sqrt(0.025):.3f}", "+0.200", "2", "of", "2"]
    assert sample[1][:5] == ["tt", "low", f"{math.sqrt(5.0):.3f}", "-3.000", "0.00"]


def test_tables_without_samples_when_none_are_named(tmp_path):
    write_case(tmp_path)
    status, out = generate(tmp_path, "--sample-corners")
    assert status == 0
    assert "Mismatch samples" not in out.read_text()


@pytest.mark.parametrize("skip", ["coupling_finger_comp_off_after_deg", "none_comp_on_code",
                                  "comp_off_deg_per_code", "cpu_s"])
def test_tables_refuse_a_missing_figure(tmp_path, skip):
    text = case_text(skip=skip)
    if skip in ("comp_off_deg_per_code", "cpu_s"):
        text = re.sub(rf"(?m)^{skip} = .*\n", "", text)
    write_case(tmp_path, text=text)
    status, out = generate(tmp_path, "--sample-corners")
    assert status == 1 and not out.exists()


def test_tables_refuse_missing_or_garbled_samples(tmp_path, capsys):
    write_case(tmp_path)
    assert generate(tmp_path)[0] == 1
    write_samples(tmp_path, [sample_text(1.0, -3.0), "comp_on_before_deg = 1.0.0\n"])
    status, out = generate(tmp_path)
    assert status == 1 and not out.exists()
    assert "tt_sample_2" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("tank_cap_comp_on_codes = -2", "tank_cap_comp_on_codes = -1.5"),
    ("none_comp_off_c2 = 16", "none_comp_off_c2 = 16.2")])
def test_tables_refuse_a_code_that_is_not_whole(tmp_path, old, new):
    assert old in case_text()
    write_case(tmp_path, text=case_text().replace(old, new))
    assert generate(tmp_path, "--sample-corners")[0] == 1


def test_tables_refuse_a_sample_log_cut_short(tmp_path, capsys):
    write_case(tmp_path)
    write_samples(tmp_path, [sample_text(1.0, -3.0), sample_text(-2.0, 1.0).replace("cpu_s", "#")])
    assert generate(tmp_path)[0] == 1
    assert "tt_sample_2" in capsys.readouterr().err


def test_tables_refuse_samples_without_their_cases(tmp_path):
    write_case(tmp_path)
    write_samples(tmp_path, [sample_text(1.0, -3.0), sample_text(-2.0, 1.0)], corner="slow")
    assert generate(tmp_path, "--sample-corners", "slow")[0] == 1


def test_tables_refuse_a_corner_that_was_not_run(tmp_path):
    write_case(tmp_path)
    status, _ = generate(tmp_path, "--sample-corners", "--corners", "tt", "slow")
    assert status == 1


def test_tables_refuse_a_reading_that_moved(tmp_path, capsys):
    write_case(tmp_path, text=case_text(drift="0.0250"))
    assert generate(tmp_path, "--sample-corners")[0] == 1
    assert "after_drift_deg" in capsys.readouterr().err


def test_tables_with_the_product_cases_alone(tmp_path):
    write_case(tmp_path, text=case_text(cases=CASES[:2]))
    status, out = generate(tmp_path, "--sample-corners")
    assert status == 0
    names = [line.split()[0] for line in out.read_text().splitlines() if line.strip()]
    assert "coupling_finger" in names and "tank_cap" not in names


def test_tables_refuse_cases_without_the_coupling_case(tmp_path):
    write_case(tmp_path, text=case_text(cases=("none", "tank_cap")))
    assert generate(tmp_path, "--sample-corners")[0] == 1


def test_branch_table_holds_every_branch_and_state(tmp_path):
    write_case(tmp_path)
    write_case(tmp_path, text=variant_text(4, 1.5, 1.2, after=-0.05), branch=4)
    status, out = generate(tmp_path, "--sample-corners", "--branches", "1", "4")
    assert status == 0
    rows = [line.split() for line in out.read_text().splitlines()
            if line.split()[:2] in (["tt", "x1"], ["tt", "x4"])]
    assert [row[:5] for row in rows] == [["tt", "x1", "0.40", "high", "65.5"],
                                         ["tt", "x1", "0.00", "low", "73.3"],
                                         ["tt", "x4", "1.60", "high", "40.0"],
                                         ["tt", "x4", "0.00", "low", "50.0"]]
    # the mismatch alone is the case's error less that of none, in the state's own run
    assert rows[2][5:] == ["+1.500", "+1.600", "0.0300", "-0.050", "13"]
    assert rows[3][5:] == ["+1.200", "+1.300", "0.0600", "-0.050", "13"]
    assert rows[0][5:7] == ["+0.250", "+0.250"] and rows[1][5:7] == ["+1.250", "+0.250"]


@pytest.mark.parametrize("change", [("branch_scale = 4", "branch_scale = 10"),
                                    ("z_on_2f0_ohm = 40.00\n", ""),
                                    ("coupling_finger_comp_off_after_drift_deg = 0.0020",
                                     "coupling_finger_comp_off_after_drift_deg = -0.0300")])
def test_branch_table_refuses_a_wrong_or_moving_variant(tmp_path, change):
    write_case(tmp_path)
    text = variant_text(4, 1.5, 1.2)
    assert change[0] in text
    write_case(tmp_path, text=text.replace(*change), branch=4)
    assert generate(tmp_path, "--sample-corners", "--branches", "1", "4")[0] == 1


def test_branch_table_needs_the_product_branch(tmp_path):
    write_case(tmp_path)
    write_case(tmp_path, text=variant_text(4, 1.5, 1.2), branch=4)
    assert generate(tmp_path, "--sample-corners", "--branches", "4")[0] == 1
