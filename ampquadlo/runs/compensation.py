# ==============================================================================
# compensation.py   compensation tables from the iq bench's record logs
# ==============================================================================

import argparse
import importlib.util
import math
import pathlib
import re
import shlex
import sys
import textwrap

from ampquadlo.runs import spice
from ampquadlo.runs.datasheet import rst_table

CASES_RUNS = spice.ROOT / "build" / "compensation"
SAMPLES_RUNS = spice.ROOT / "build" / "compensation_samples"
OUT = spice.ROOT / "doc" / "compensation_tables.rst"
CORNERS = ("tt", "slow", "fast")
BRANCHES = (1,)
SAMPLES = 8

# Design of CMOS Quadrature VCO with Mismatch Compensation Technique, section 3.2 and
# Table 3.1: a mean untrimmed phase error of 4.10 deg without the compensation under
# 0.5 % transistor width variation, taken as the response to a 0.5 % width difference
SEED_ERROR_DEG = 4.10
SEED_WIDTH_PCT = 0.5

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILED = re.compile(r"^(error:|Traceback )")
STATE_NAMES = {"comp_on": "high", "comp_off": "low"}


class CompensationError(Exception):
    pass


def iq_bench():
    """The iq bench script, which names the cases, the states and the injected sizes."""
    path = spice.ROOT / "benches" / "iq.py"
    spec = importlib.util.spec_from_file_location("iq", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def case_labels(iq):
    labels = {"none":            "no mismatch",
              "coupling_finger": f"Q tank's first coupling device {iq.COUPLING_EXTRA} fingers "
                                 f"wider, {iq.coupling_share():.1f} % of its width",
              "tank_cap":        "skew plates across the Q tank",
              "core_tail":       f"Q tank's core tail {iq.CORE_TAIL_EXTRA} fingers wider"}
    unknown = [case for case in iq.CASES if case not in labels]
    if unknown:
        raise CompensationError(f"no label for the case {', '.join(unknown)}")
    return {case: labels[case] for case in iq.CASES}


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def read_log(path):
    """Every 'name = number' figure of a bench log. An error line, a figure that is not a
    finite number and a figure printed twice with two values all fail."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CompensationError(f"{path}: {error}") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if FAILED.match(line):
            raise CompensationError(f"{path}:{number}: {line}")
        found = FIGURE.match(line)
        if found is None:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise CompensationError(f"{path}:{number}: {line!r} is not a number") from None
        if not math.isfinite(value):
            raise CompensationError(f"{path}:{number}: {line!r} is not finite")
        if figures.get(found[1], value) != value:
            raise CompensationError(f"{path}:{number}: {found[1]} printed twice")
        figures[found[1]] = value
    return figures


def needed(figures, names, path, whole=()):
    """The named figures; those in whole must be whole numbers (codes and flags)."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise CompensationError(f"{path}: no {', '.join(missing)}")
    broken = [name for name in whole if figures[name] != int(figures[name])]
    if broken:
        raise CompensationError(f"{path}: {', '.join(broken)} not a whole number")
    return {name: figures[name] for name in names}


def case_log(runs, corner, branch=1):
    return (pathlib.Path(runs) / f"branch{branch}" / corner / "spec" / "iq" / corner
            / "command.log")


def sample_logs(runs, corner, count):
    """The logs of a sampled run in the order of their samples; exactly count of them."""
    folder = pathlib.Path(runs) / corner / "spec" / "iq"
    numbered = {}
    for path in folder.glob(f"{corner}_sample_*"):
        found = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if found and path.is_dir():
            numbered[int(found[1])] = path / "command.log"
    if len(numbered) != count:
        raise CompensationError(f"{folder}: {len(numbered)} sample runs, expected {count}")
    return [numbered[key] for key in sorted(numbered)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settled(figures, names, path, tolerance):
    """Each drift figure within tolerance deg, since a reading that moved is no reading."""
    moving = [name for name in names if not abs(figures[name]) <= tolerance]
    if moving:
        raise CompensationError(f"{path}: {', '.join(moving)} over {tolerance} deg")


def case_figures(runs, corner, cases, states, tolerance):
    """By (case, state): before and after (deg), before in codes, trim codes, c1, c2 and
    code; by state: degrees a code. Every reading's drift must be within tolerance."""
    path = case_log(runs, corner)
    figures = read_log(path)

    # cpu_s comes last, so a log cut short lacks it
    needed(figures, ["cpu_s"], path)
    rows, steps = {}, {}
    for state in states:
        steps[state] = needed(figures, [f"{state}_deg_per_code"], path)[f"{state}_deg_per_code"]
        for case in cases:
            prefix = f"{case}_{state}"
            codes = [f"{prefix}_{name}" for name in ("codes", "c1", "c2", "code")]
            drifts = [f"{prefix}_{name}" for name in ("before_drift_deg", "after_drift_deg")]
            found = needed(figures, [f"{prefix}_{name}" for name in
                                     ("before_deg", "before_codes", "after_deg")] + codes + drifts,
                           path, codes)
            settled(found, drifts, path, tolerance)
            rows[case, state] = {name[len(prefix) + 1:]: value for name, value in found.items()}
    return rows, steps


def branch_figures(runs, corner, branch, states, tolerance):
    """The branch's current and |Z(sc)|, and by state the coupling case's error before and
    after trim, its error less that of the case none, its sensitivity and final code."""
    path = case_log(runs, corner, branch)
    figures = read_log(path)
    needed(figures, ["cpu_s"], path)
    found = needed(figures, ["branch_scale", "branch_ma", "z_on_2f0_ohm", "z_off_2f0_ohm"], path,
                   ["branch_scale"])
    if found["branch_scale"] != branch:
        raise CompensationError(f"{path}: branch_scale {found['branch_scale']:g}, not {branch}")
    result = {"ma": found["branch_ma"], "z": {"comp_on": found["z_on_2f0_ohm"],
                                              "comp_off": found["z_off_2f0_ohm"]}}
    for state in states:
        prefix = f"coupling_finger_{state}"
        names = [f"none_{state}_before_deg", f"none_{state}_before_drift_deg",
                 f"{prefix}_before_deg", f"{prefix}_before_drift_deg", f"{prefix}_deg_per_pct",
                 f"{prefix}_after_deg", f"{prefix}_after_drift_deg", f"{prefix}_code"]
        item = needed(figures, names, path, names[-1:])
        settled(item, [name for name in names if "drift" in name], path, tolerance)
        result[state] = {"before":      item[f"{prefix}_before_deg"],
                         "alone":       item[f"{prefix}_before_deg"] - item[names[0]],
                         "sensitivity": item[f"{prefix}_deg_per_pct"],
                         "after":       item[f"{prefix}_after_deg"],
                         "code":        item[f"{prefix}_code"]}
    return result


def present_cases(runs, corner, cases):
    """The cases that the product branch's log at this corner holds, in the bench's order;
    none and the coupling case must be among them."""
    figures = read_log(case_log(runs, corner))
    found = [case for case in cases if any(name.startswith(f"{case}_") for name in figures)]
    if "none" not in found or "coupling_finger" not in found:
        raise CompensationError(f"{case_log(runs, corner)}: no none or coupling_finger case")
    return found


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def worst(values):
    """The value of largest magnitude, with its sign; the first of equal ones."""
    return max(values, key=abs)


def sample_figures(runs, corner, states, count, reference):
    """By state: rms and worst of before (deg), trim codes and after (deg), and the searches
    that passed. A sample's trim codes are its final code less the final code of the case
    none at nominal devices in the same state (reference)."""
    logs = sample_logs(runs, corner, count)
    figures = [read_log(path) for path in logs]
    for figure, path in zip(figures, logs):
        needed(figure, ["cpu_s"], path)
    result = {}
    for state in states:
        names = [f"{state}_{name}" for name in ("before_deg", "after_deg", "code", "pass")]
        found = [needed(figure, names, path, names[2:]) for figure, path in zip(figures, logs)]
        before = [item[names[0]] for item in found]
        after = [item[names[1]] for item in found]
        codes = [item[names[2]] - reference[state] for item in found]
        result[state] = {"before_rms": rms(before), "before_worst": worst(before),
                         "codes_rms":  rms(codes),  "codes_worst":  worst(codes),
                         "after_rms":  rms(after),  "after_worst":  worst(after),
                         "passed":     sum(item[names[3]] == 1 for item in found)}
    return result


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def signed(value, places):
    return f"{value:+.{places}f}"


def code_text(value):
    return f"{int(value):+d}" if value else "0"


def cases_table(number, labels):
    return rst_table(f"Table C.{number}  Injected mismatches, nominal devices",
                     ["case", "mismatch"], [[case, label] for case, label in labels.items()])


def step_table(number, run, corners, steps):
    lines = [[corner, *(f"{steps[corner][state]:.3f}" for state in STATE_NAMES)]
             for corner in corners]
    return rst_table(f"Table C.{number}  Trim step with no mismatch (deg a code), {run}",
                     ["corner", *(f"comp_en {word}" for word in STATE_NAMES.values())], lines)


def case_table(number, run, corner, labels, rows, steps):
    """Each case and state. The mismatch alone is the case's error before trim less that of
    the case none, in codes of the state, which the trim's whole codes can be set beside."""
    lines = []
    for case in labels:
        for state, word in STATE_NAMES.items():
            row = rows[case, state]
            alone = (row["before_deg"] - rows["none", state]["before_deg"]) / steps[state]
            lines.append([case, word,
                          signed(row["before_deg"], 3), signed(row["before_codes"], 2),
                          signed(alone, 2), code_text(row["codes"]), signed(row["after_deg"], 3),
                          f"{int(row['c1'])}, {int(row['c2'])}, {int(row['code'])}"])
    return rst_table(f"Table C.{number}  Injected mismatches at {corner}, {run}",
                     ["case", "comp_en", "before trim (deg)", "before trim (codes)",
                      "mismatch alone (codes)", "trim codes", "after trim (deg)",
                      "c1, c2, code"], lines)


def branch_table(number, run, corners, branches, sweep):
    """The coupling case at each branch size, comp_en high and low, at every corner."""
    lines = []
    for corner in corners:
        for branch in branches:
            item = sweep[corner][branch]
            for state, word in STATE_NAMES.items():
                row = item[state]
                current = item["ma"] if state == "comp_on" else 0.0
                lines.append([corner, f"x{branch}", f"{current:.2f}", word,
                              f"{item['z'][state]:.1f}", signed(row["before"], 3),
                              signed(row["alone"], 3), f"{row['sensitivity']:.4f}",
                              signed(row["after"], 3), f"{int(row['code'])}"])
    seed = SEED_ERROR_DEG / SEED_WIDTH_PCT
    intro = (f"The coupling case was run on the product's branch and on copies of it with "
             f"the source, diode and switch widths and Ccomp's area scaled. The sensitivity is "
             f"the case's error before trim less that of no mismatch, over the added width in "
             f"percent. Z(sc) is the magnitude of the impedance at the I tank's coupling source "
             f"node at the second harmonic (qvco_source block bench on the same cells). The "
             f"seed thesis's Monte Carlo gives a mean of {SEED_ERROR_DEG:.2f} deg untrimmed for "
             f"{SEED_WIDTH_PCT:g} % width variation, or {seed:.1f} deg a percent (Design of "
             f"CMOS Quadrature VCO with Mismatch Compensation Technique, section 3.2).")
    return textwrap.fill(intro, 79) + "\n\n" + rst_table(
        f"Table C.{number}  Coupling case by compensation branch, {run}",
        ["corner", "branch", "current (mA)", "comp_en", "Z(sc) at 5.2 GHz (ohm)",
         "before trim (deg)", "mismatch alone (deg)", "deg a percent", "after trim (deg)",
         "code"], lines)


def sample_table(number, run, corners, count, samples):
    lines = []
    for corner in corners:
        for state, word in STATE_NAMES.items():
            item = samples[corner][state]
            lines.append([corner, word,
                          f"{item['before_rms']:.3f}", signed(item["before_worst"], 3),
                          f"{item['codes_rms']:.2f}", code_text(item["codes_worst"]),
                          f"{item['after_rms']:.3f}", signed(item["after_worst"], 3),
                          f"{item['passed']} of {count}"])
    return rst_table(f"Table C.{number}  Mismatch samples, rms and worst of {count}, {run}",
                     ["corner", "comp_en", "before rms (deg)", "before worst (deg)",
                      "trim codes rms", "trim codes worst", "after rms (deg)",
                      "after worst (deg)", "searches passed"], lines)


def write(out, run, command, corners, sample_corners, cases_runs, samples_runs, count,
          branches=BRANCHES):
    iq = iq_bench()
    if set(iq.STATES) != set(STATE_NAMES):
        raise CompensationError(f"the iq bench's states {sorted(iq.STATES)} are not "
                                f"{sorted(STATE_NAMES)}")
    if not corners:
        raise CompensationError("no corner given")
    if 1 not in branches:
        raise CompensationError("the product's branch (1) is not among the branches")
    missing = [corner for corner in sample_corners if corner not in corners]
    if missing:
        raise CompensationError(f"samples at {', '.join(missing)} need that corner's cases")
    labels = case_labels(iq)
    kept = present_cases(cases_runs, corners[0], labels)
    labels = {case: labels[case] for case in kept}

    cases, steps, sweep = {}, {}, {}
    for corner in corners:
        if present_cases(cases_runs, corner, iq.CASES) != kept:
            raise CompensationError(f"the cases at {corner} differ from those at {corners[0]}")
        cases[corner], steps[corner] = case_figures(cases_runs, corner, labels, STATE_NAMES,
                                                    iq.SETTLED)
        sweep[corner] = {branch: branch_figures(cases_runs, corner, branch, STATE_NAMES,
                                                iq.SETTLED) for branch in branches}
    samples = {corner: sample_figures(samples_runs, corner, STATE_NAMES, count,
                                      {state: cases[corner]["none", state]["code"]
                                       for state in STATE_NAMES})
               for corner in sample_corners}

    targets = "make compensation" + (" and make compensation-samples" if sample_corners else "")
    parts = [".. This file is generated by ampquadlo/runs/compensation.py from the logs of",
             f".. {targets}, with the command",
             f".. {command}",
             ".. Do not edit it by hand.",
             "",
             cases_table(1, labels),
             step_table(2, run, corners, steps)]
    for number, corner in enumerate(corners, start=3):
        parts.append(case_table(number, run, corner, labels, cases[corner], steps[corner]))
    parts.append(branch_table(len(corners) + 3, run, corners, branches, sweep))
    if sample_corners:
        parts.append(sample_table(len(corners) + 4, run, sample_corners, count, samples))
    pathlib.Path(out).write_text("\n".join(parts))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Write the compensation tables.")
    parser.add_argument("--run", required=True, help="the runs, as the captions name them")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--sample-corners", nargs="*",
                        help="corners of the sampled runs (default: every corner)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="samples a corner")
    parser.add_argument("--branches", type=int, nargs="+", default=list(BRANCHES),
                        help="branch scales run by make compensation, 1 the product's")
    parser.add_argument("--cases-runs", type=pathlib.Path, default=CASES_RUNS)
    parser.add_argument("--samples-runs", type=pathlib.Path, default=SAMPLES_RUNS)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    options = parser.parse_args(argv)
    sample_corners = options.corners if options.sample_corners is None else options.sample_corners
    command = "python -m ampquadlo.runs.compensation " + shlex.join(argv)
    try:
        if options.samples < 1:
            raise CompensationError(f"{options.samples} samples a corner")
        write(options.out, options.run, command, options.corners, sample_corners,
              options.cases_runs, options.samples_runs, options.samples, options.branches)
    except CompensationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
