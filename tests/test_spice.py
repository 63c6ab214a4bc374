# ==============================================================================
# test_spice.py   ngspice raw files, logs and figures
# ==============================================================================

import tomllib

import numpy as np
import pytest

from ampquadlo.runs import spice

R = 1e3
C = 1e-9
TAU = R * C

RC_DECK = f"""rc step and response
R1  in   out  {R:g}
C1  out  0    {C:g}
V1  in   0    pulse(0 1 0 1p 1p 1 2) ac 1

.control
tran 10n 3u
write tran_binary.raw v(out)
set filetype=ascii
write tran_ascii.raw v(out)
ac dec 10 1k 10meg
write ac_ascii.raw v(out)
set filetype=binary
write ac_binary.raw v(out)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    spice.run(RC_DECK, folder, name="rc", timeout=60)
    return folder


def rc_response(frequency):
    return 1 / (1 + 2j * np.pi * frequency * R * C)


# ------------------------------------------------------------------------------
# read_raw on ngspice output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_read_raw_rc_step(rc_run, name):
    waves = spice.read_raw(rc_run / name)
    assert sorted(waves) == ["time", "v(out)"]
    assert waves["time"].dtype == np.float64
    assert waves["time"][-1] == pytest.approx(3 * TAU)
    at_tau = np.interp(TAU, waves["time"], waves["v(out)"])
    assert at_tau == pytest.approx(1 - np.exp(-1), rel=0.01)
    at_three_tau = np.interp(3 * TAU, waves["time"], waves["v(out)"])
    assert at_three_tau == pytest.approx(1 - np.exp(-3), rel=0.01)


def test_read_raw_binary_and_ascii_agree(rc_run):
    binary = spice.read_raw(rc_run / "tran_binary.raw")
    ascii_ = spice.read_raw(rc_run / "tran_ascii.raw")
    assert binary["time"] == pytest.approx(ascii_["time"], rel=1e-9, abs=1e-21)
    assert binary["v(out)"] == pytest.approx(ascii_["v(out)"], rel=1e-9, abs=1e-15)


def test_read_raw_complex_binary(rc_run):
    waves = spice.read_raw(rc_run / "ac_binary.raw")
    frequency = waves["frequency"].real
    assert waves["v(out)"].dtype == np.complex128
    assert frequency[0] == pytest.approx(1e3)
    assert waves["v(out)"] == pytest.approx(rc_response(frequency), rel=1e-6)


def test_read_raw_complex_ascii(rc_run):
    waves = spice.read_raw(rc_run / "ac_ascii.raw")
    frequency = waves["frequency"].real
    assert waves["v(out)"] == pytest.approx(rc_response(frequency), rel=1e-6)


# ------------------------------------------------------------------------------
# read_raw on bad files
# ------------------------------------------------------------------------------

def test_read_raw_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError, match="no waveform file .*missing.raw"):
        spice.read_raw(tmp_path / "missing.raw")


def test_read_raw_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(spice.SimulationError, match="header ends before the data"):
        spice.read_raw(path)


@pytest.mark.parametrize("where, message", [
    ("body", "data is cut off"),
    ("variables", "variable list is cut off"),
    ("header", "header ends before the data"),
])
def test_read_raw_cut_off_binary(rc_run, tmp_path, where, message):
    data = (rc_run / "tran_binary.raw").read_bytes()
    body = data.index(b"Binary:\n") + len(b"Binary:\n")
    cut = {
        "body": body + (len(data) - body) // 2,
        "variables": data.index(b"\ttime\ttime\n") + len(b"\ttime\ttime\n"),
        "header": data.index(b"No. Points"),
    }[where]
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:cut])
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_raw(path)


def test_read_raw_cut_off_ascii(rc_run, tmp_path):
    data = (rc_run / "tran_ascii.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(spice.SimulationError, match="cut off"):
        spice.read_raw(path)


# ------------------------------------------------------------------------------
# run and figures
# ------------------------------------------------------------------------------

def test_run_reports_failed_deck(tmp_path):
    deck = "broken deck\nX1 a 0 no_such_subcircuit\nV1 a 0 1\n.op\n.end\n"
    with pytest.raises(spice.SimulationError, match="broken.sp failed"):
        spice.run(deck, tmp_path, name="broken", timeout=60)
    assert (tmp_path / "broken.log").is_file()


def test_figures_takes_good_lines_only():
    log = "\n".join([
        "Circuit: pfd bench",
        "tpd_ps = 12.5",
        "  Fmax_GHz =  2.7e0  ",
        "offset = -1.2E-3",
        "tune.overlap_mhz = 34",
        "bad = 1.2.3",
        "worse = --4",
        "gain = 12 dB",
        "= 5",
        "tdiff               =  1.000000e-09 targ=  2.000000e-09",
        "Total analysis time (seconds) = 0.5",
        "lost = nan",
        "No. of Data Rows : 326",
    ])
    assert spice.figures(log) == {
        "tpd_ps": 12.5,
        "fmax_ghz": 2.7,
        "offset": pytest.approx(-1.2e-3),
        "tune.overlap_mhz": 34.0,
    }


def test_figures_of_empty_log():
    assert spice.figures("") == {}


def test_logical_lines_join_continuations_and_drop_comments():
    text = "* title\n\nXM1  d g\n+ s b  sg13_lv_nmos\n  + w=1u\n* note\nR1 a b 1k\n"
    assert spice.logical_lines(text) == ["XM1  d g s b  sg13_lv_nmos w=1u", "R1 a b 1k"]


def test_logical_lines_refuse_a_leading_continuation():
    with pytest.raises(ValueError, match="continuation"):
        spice.logical_lines("* title\n+ w=1u\nR1 a b 1k\n")


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corner_file(path, *entries):
    blocks = [f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
              f'res = "{res}"\ncap = "{res}"\n' for name, process, vdd, temp, res in entries]
    path.write_text("\n".join(blocks))
    return path


@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    limits = corner_file(tmp_path / "limits.toml", ("slow", "ss", 1.14, 125, "wcs"))
    crossings = corner_file(tmp_path / "crossings.toml", ("slow_bcs", "ss", 1.14, 125, "bcs"),
                            ("fast_wcs", "ff", 1.26, -40, "wcs"))
    monkeypatch.setattr(spice, "LIMITS", limits)
    monkeypatch.setattr(spice, "CROSSINGS", crossings)
    return limits, crossings


def test_corners_read_locked_and_crossing_files(corner_files):
    assert list(spice.corners()) == ["slow", "slow_bcs", "fast_wcs"]


def test_corner_header_of_a_crossing(corner_files):
    header = spice.corner_header("fast_wcs").splitlines()
    assert header[1].endswith("cornerMOSlv.lib mos_ff")
    assert header[2].endswith("cornerRES.lib res_wcs")
    assert header[3].endswith("cornerCAP.lib cap_wcs")
    assert header[4:6] == [".temp -40", ".param vdd=1.26"]


def test_corner_header_keeps_passives_apart_from_transistors(corner_files):
    slow, crossing = spice.corner_header("slow"), spice.corner_header("slow_bcs")
    assert "mos_ss" in slow and "mos_ss" in crossing
    assert "res_wcs" in slow and "res_bcs" in crossing


def test_corner_defined_twice_fails(corner_files):
    _, crossings = corner_files
    corner_file(crossings, ("slow", "ss", 1.14, -40, "wcs"))
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.corners()


def test_unknown_corner_fails(corner_files):
    with pytest.raises(spice.SimulationError, match="unknown corner"):
        spice.corner_header("slow_hot")


def test_missing_crossing_file_fails(corner_files, tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "CROSSINGS", tmp_path / "absent.toml")
    with pytest.raises(FileNotFoundError):
        spice.corners()


def test_project_crossings_give_headers():
    with open(spice.CROSSINGS, "rb") as stream:
        names = [entry["name"] for entry in tomllib.load(stream)["corner"]]
    assert len(names) == 4
    for name in names:
        assert spice.corner_header(name).startswith(f"* {name}\n")


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

NETLIST = """* cells
.subckt Tank p n vdd w=1u
XM1 p n vdd vdd sg13_lv_pmos
+ w=2u l=0.13u
.ends
.subckt core a b
Xt a b vdd tank
.ends core
"""


def test_subcircuit_ports_and_lines():
    ports, lines = spice.subcircuit(NETLIST, "tank")
    assert ports == ["p", "n", "vdd"]
    assert lines == ["xm1 p n vdd vdd sg13_lv_pmos w=2u l=0.13u"]
    assert spice.subcircuit(NETLIST, "core") == (["a", "b"], ["xt a b vdd tank"])


def test_absent_subcircuit_is_none():
    assert spice.subcircuit(NETLIST, "other") is None


@pytest.mark.parametrize("text, message", [(NETLIST.replace(".ends core\n", ""), "no .ends"),
                                           (NETLIST + NETLIST, "2 times")])
def test_broken_subcircuit_fails(text, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.subcircuit(text, "core")


def test_solver_options_come_from_the_configuration(tmp_path, corner_files, monkeypatch):
    config = tmp_path / "config.toml"
    config.write_text('[spice]\noptions = " klu "\n')
    monkeypatch.setattr(spice, "CONFIG", config)
    assert spice.solver_options(config) == "klu"
    assert spice.corner_header("slow").splitlines()[-1] == ".option klu"
    config.write_text('[vars]\nx = "1"\n')
    assert spice.solver_options(config) == ""
    assert not any(line.startswith(".option") for line in spice.corner_header("slow").splitlines())
    config.write_text("[spice]\noptions = 3\n")
    with pytest.raises(spice.SimulationError, match="not a string"):
        spice.solver_options(config)
