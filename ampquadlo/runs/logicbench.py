# ==============================================================================
# logicbench.py   control logic reset test and cocotb runs
# ==============================================================================

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTS = ROOT / "tests" / "logic"
RESET_TB = TESTS / "reset_tb.sv"
CASE_MODULES = ("ctrl_cases",)
KNOWN_MISSES = ROOT / "tests" / "cases" / "logic_known_misses.txt"
TOP = "ampquadlo_ctrl"
RESET_OUTPUTS = 12
SEED = 1


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_reset_output(text):
    """Unknown outputs counted by the reset testbench. Anything but one count of every
    output is an error, never a zero."""
    checked = re.findall(r"^outputs_checked = (\d+)\s*$", text, re.MULTILINE)
    counts = re.findall(r"^reset_unknown_outputs = (\d+)\s*$", text, re.MULTILINE)
    if len(checked) != 1 or int(checked[0]) != RESET_OUTPUTS:
        raise BenchError(f"reset test checked {checked or 'no'} outputs, expected {RESET_OUTPUTS}")
    if len(counts) != 1:
        raise BenchError(f"reset test printed {len(counts)} counts of unknown outputs")
    return int(counts[0])


def declared_cases(source):
    """Names of the cocotb tests in a test module's source."""
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)\(", source, re.MULTILINE)


def parse_results(text):
    """{case: passed} from cocotb's JUnit results. A skipped or errored case has not passed."""
    try:
        tree = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file unreadable: {error}") from error
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a result without a case name")
        if name in results:
            raise BenchError(f"case {name} reported twice")
        results[name] = not any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
    return results


def read_known_misses(text, cases):
    """{case: reason} from the list of known misses, one case and its reason a line."""
    misses = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if name not in cases:
            raise BenchError(f"known misses line {number}: no case named {name}")
        if len(reason.split()) < 3:
            raise BenchError(f"known misses line {number}: {name} needs a reason of three words or more")
        misses[name] = reason.strip()
    return misses


def tally(results, expected, misses):
    """Cases run and failures not on the list. A declared case without a result is an error."""
    missing = sorted(set(expected) - set(results))
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}")
    unexpected = sorted(set(results) - set(expected))
    if unexpected:
        raise BenchError(f"results for undeclared cases: {', '.join(unexpected)}")
    failed = [name for name, passed in results.items() if not passed]
    return len(results), len([name for name in failed if name not in misses]), failed


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def check_inputs():
    """The corner files that signoff hands over, and the PFD port that the logic reads."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through "
                         "'signoff sim signoff/ampquadlo.toml logic'")
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or not path.read_text().strip():
            raise BenchError(f"{path} is missing or empty")
    pfd = re.search(r"^\.subckt\s+pfd\s+([^\n]*)", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    if not pfd or "in_window" not in pfd.group(1).split():
        raise BenchError(f"{netlist} holds no pfd with an in_window port")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} not found on PATH")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reset_test(folder):
    work = folder / "reset"
    work.mkdir(exist_ok=True)
    image = work / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, RTL), str(RESET_TB)],
                   check=True, cwd=work)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work,
                         timeout=120)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test exited with {run.returncode}")
    return parse_reset_output(run.stdout)


def cocotb_cases(folder, testcases=None, parameters=None, name="cocotb"):
    """Run the cocotb cases (all, or the named ones) around the loop model with the
    committed typical parameter set, or with the set in the file parameters. Returns the
    cases run and the failures that are not listed as known misses."""
    from cocotb_tools.runner import get_runner

    work = folder / name
    records = work / "records"
    records.mkdir(parents=True, exist_ok=True)

    # the runner hands its own sys.path to the simulator's Python
    sys.path.insert(0, str(TESTS))
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "build", always=True,
                     timescale=("1ns", "1ps"), log_file=work / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"build failed ({error}), see {work / 'build.log'}") from error
    results_file = work / "results.xml"
    if results_file.exists():
        results_file.unlink()
    try:
        runner.test(test_module=list(CASE_MODULES), hdl_toplevel=TOP, build_dir=work / "build",
                    test_dir=work, results_xml=str(results_file), seed=SEED,
                    testcase=testcases,
                    extra_env={"LOGIC_RECORD_DIR": str(records),
                               **({"LOOP_PARAMETERS": str(parameters)} if parameters else {})},
                    log_file=work / "cases.log")
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"simulator failed ({error}), see {work / 'cases.log'}") from error
    if not results_file.is_file():
        raise BenchError("cocotb wrote no results")

    expected = [case for module in CASE_MODULES
                for case in declared_cases((TESTS / f"{module}.py").read_text())
                if testcases is None or case in testcases]
    results = parse_results(results_file.read_text())
    misses = read_known_misses(KNOWN_MISSES.read_text(), set(expected))
    cases, unlisted, failed = tally(results, expected, misses)

    summary = {"failed": failed, "listed": sorted(misses),
               "records": {path.stem: json.loads(path.read_text())
                           for path in sorted(records.glob("*.json"))}}
    (work / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name in failed:
        print(f"failed: {name}{' (listed)' if name in misses else ''}", file=sys.stderr)
    return cases, unlisted




COLD_STARTS = ("cold_start_80_0", "cold_start_81_25", "cold_start_83_0")


def lock_time(folder, parameters):
    """The slowest cold start of the logic around the model with the parameter set in the
    file parameters, enable to locked and trimmed, us, with every cold start's record."""
    cocotb_cases(folder, testcases=list(COLD_STARTS), parameters=parameters, name="cold_start")
    summary = json.loads((folder / "cold_start" / "summary.json").read_text())

    # a case that locked too slowly still wrote its time, which the row then judges
    records = summary["records"]
    missing = [case for case in COLD_STARTS if case not in records]
    if missing:
        raise BenchError(f"cold starts that did not finish around the model: {', '.join(missing)}")
    return max(records[case]["lock_time_us"] for case in COLD_STARTS), records


def parameter(name, source=ROOT / "rtl" / "ampquadlo_ctrl.sv"):
    """An integer parameter's default from the top level of the logic."""
    found = re.findall(rf"parameter\s+(?:int\s+)?(?:unsigned\s+)?{name}\s*=\s*(\d+)",
                       pathlib.Path(source).read_text())
    if len(found) != 1:
        raise BenchError(f"{source} declares {name} {len(found)} times")
    return int(found[0])
