# ==============================================================================
# test_logic_bench.py   parsing of the logic bench results
# ==============================================================================

import pathlib
import subprocess

import pytest

from ampquadlo.runs import logicbench as logic

ROOT = pathlib.Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# reset test output
# ------------------------------------------------------------------------------

def test_reset_count_read():
    text = "unknown: trim = 0000x\noutputs_checked = 12\nreset_unknown_outputs = 3\n"
    assert logic.parse_reset_output(text) == 3
    assert logic.parse_reset_output("outputs_checked = 12\nreset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "outputs_checked = 12\n",
    "outputs_checked = 12\nreset_unknown_outputs = x\n",
    "outputs_checked = 12\nreset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
    "outputs_checked = 11\nreset_unknown_outputs = 0\n",
    "reset_unknown_outputs = 0\n",
])
def test_reset_count_missing_or_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset_output(text)


STUB = """
`timescale 1ns / 1ps
module ampquadlo_ctrl (
  input  logic \\ref , input logic rst_n, input logic div_out, input logic in_window,
  input  logic vt_low, input logic vt_high, input logic comp_out, input logic seq,
  input  logic reg_we, input logic [3:0] reg_addr, input logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata, output logic en, output logic vco_en, output logic cp_en,
  output logic preset, output logic mon_en, output logic mon_swap, output logic div_rst_n,
  output logic [2:0] band, output logic [4:0] trim, output logic [1:0] icp, output logic comp_en
);
  logic [4:0] held;
  always @(posedge \\ref ) if (reg_we) held <= reg_wdata[4:0];
  assign reg_rdata = {reg_wdata[7:1], reg_addr[0]};
  assign {en, vco_en, cp_en, preset, mon_en, mon_swap, div_rst_n, comp_en} = '0;
  assign band = {in_window, div_out, seq};
  assign trim = TRIM;
  assign icp  = 2'bz1;
endmodule
"""


def reset_count(tmp_path, trim):
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB.replace("TRIM", trim))
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(stub), str(logic.RESET_TB)],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    return logic.parse_reset_output(run.stdout)


def test_reset_testbench_counts_unknown_outputs(tmp_path):
    # trim from a register that nothing resets, and icp floats one bit
    assert reset_count(tmp_path, "held") == 2


def test_reset_testbench_drives_known_inputs(tmp_path):
    # outputs that follow the inputs are known once the reset is released
    assert reset_count(tmp_path, "{reg_we, comp_out, vt_low, vt_high, rst_n}") == 1


# ------------------------------------------------------------------------------
# cocotb results
# ------------------------------------------------------------------------------

SOURCE = '''
@cocotb.test()
async def first_case(dut):
    pass


async def helper(dut):
    pass


@cocotb.test()
async def second_case(dut):
    pass
'''

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="first_case" classname="ctrl_cases" time="1.0" />
    <testcase name="second_case" classname="ctrl_cases" time="1.0">
      <failure message="lock lost" />
    </testcase>
    <testcase name="third_case" classname="ctrl_cases" time="0.0">
      <skipped />
    </testcase>
  </testsuite>
</testsuites>
"""


def test_declared_cases():
    assert logic.declared_cases(SOURCE) == ["first_case", "second_case"]


def test_results_read():
    assert logic.parse_results(RESULTS) == {"first_case": True, "second_case": False,
                                            "third_case": False}


def test_results_garbled_or_repeated():
    with pytest.raises(logic.BenchError):
        logic.parse_results(RESULTS[:-40])
    repeated = RESULTS.replace('name="third_case"', 'name="first_case"')
    with pytest.raises(logic.BenchError):
        logic.parse_results(repeated)


# ------------------------------------------------------------------------------
# known misses and the tally
# ------------------------------------------------------------------------------

CASES = {"first_case", "second_case", "third_case"}


def test_known_misses_read():
    text = "# header\n\nsecond_case model lacks the slow corner set\n"
    assert logic.read_known_misses(text, CASES) == {"second_case": "model lacks the slow corner set"}


@pytest.mark.parametrize("text", ["fourth_case a reason of words\n", "second_case too short\n"])
def test_known_misses_garbled(text):
    with pytest.raises(logic.BenchError):
        logic.read_known_misses(text, CASES)


def test_tally_counts_only_unlisted_failures():
    results = {"first_case": True, "second_case": False, "third_case": False}
    expected = ["first_case", "second_case", "third_case"]
    assert logic.tally(results, expected, {})[:2] == (3, 2)
    assert logic.tally(results, expected, {"second_case": "r"})[:2] == (3, 1)
    assert logic.tally(results, expected, {"third_case": "r"})[:2] == (3, 1)
    assert logic.tally(results, expected, {"first_case": "r"})[:2] == (3, 2)


def test_tally_missing_or_undeclared_case():
    with pytest.raises(logic.BenchError):
        logic.tally({"first_case": True}, ["first_case", "second_case"], {})
    with pytest.raises(logic.BenchError):
        logic.tally({"first_case": True, "other": True}, ["first_case"], {})
