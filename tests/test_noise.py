# ==============================================================================
# test_noise.py   jitter integration, loop transfers and the ISF reading
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.model import isf, noise, noise_sources, noise_spice
from ampquadlo.runs import spice

F0 = 2.6e9
LOOP = noise.Loop(icp=400e-6, kvco=180e6, r=7.0e3, c1=52e-12, c2=2.4e-12, fref=81.25e6,
                  t_div=0.57e-9, band=4, vtune=0.6, t_reset=200e-12)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def white(level_dbc, low=1e3, high=1e8, points=300):
    f = np.logspace(np.log10(low), np.log10(high), points)
    return f, np.full_like(f, 2 * 10 ** (level_dbc / 10))


def test_white_phase_noise_integrates_to_its_jitter():
    # L = -100 dBc/Hz over 10 kHz to 40 MHz: sqrt(2 * 1e-10 * 39.99e6) / (2 pi 2.6 GHz)
    f, s_phi = white(-100.0)
    expected = np.sqrt(2 * 1e-10 * (40e6 - 10e3)) / (2 * np.pi * F0)
    assert expected == pytest.approx(5.4744e-12, rel=1e-4)
    assert noise.rms_jitter(f, s_phi, F0) == pytest.approx(expected, rel=1e-9)


def test_factor_of_two_in_density_or_band_is_seen():
    f, s_phi = white(-100.0)
    nominal = noise.rms_jitter(f, s_phi, F0)
    assert noise.rms_jitter(f, 2 * s_phi, F0) == pytest.approx(np.sqrt(2) * nominal, rel=1e-9)
    half_band = noise.rms_jitter(f, s_phi, F0, band=(10e3, 20e6))
    assert half_band == pytest.approx(nominal * np.sqrt((20e6 - 10e3) / (40e6 - 10e3)),
                                      rel=1e-9)
    assert noise.rms_jitter(f, s_phi, 2 * F0) == pytest.approx(nominal / 2, rel=1e-9)


def test_falling_density_integrates_on_a_log_grid():
    # S = A / f^2 integrates to A (1/f1 - 1/f2)
    f = np.logspace(4, np.log10(40e6), 2000)
    a = 1e-2
    expected = np.sqrt(a * (1 / 10e3 - 1 / 40e6)) / (2 * np.pi * F0)
    assert noise.rms_jitter(f, a / f ** 2, F0) == pytest.approx(expected, rel=1e-3)


def test_single_sideband_is_half_the_phase_density():
    assert noise.single_sideband(2e-10) == pytest.approx(-100.0)


@pytest.mark.parametrize("change", ["nan", "decreasing", "negative", "short", "shape"])
def test_garbled_density_fails(change):
    f, s_phi = white(-100.0)
    if change == "nan":
        s_phi[10] = np.nan
    elif change == "decreasing":
        f = f[::-1]
    elif change == "negative":
        s_phi[5] = -1e-12
    elif change == "short":
        f, s_phi = white(-100.0, low=20e3)
    else:
        s_phi = s_phi[:-1]
    with pytest.raises(ValueError):
        noise.rms_jitter(f, s_phi, F0)


# ------------------------------------------------------------------------------
# Loop transfers
# ------------------------------------------------------------------------------

def test_closed_loop_limits():
    inside, outside = np.array([10e3]), np.array([200e6])
    assert abs(noise.closed_loop(inside, LOOP)[0]) == pytest.approx(1.0, abs=1e-3)
    assert abs(noise.error_transfer(inside, LOOP)[0]) < 1e-3
    assert abs(noise.closed_loop(outside, LOOP)[0]) < 0.01
    assert abs(noise.error_transfer(outside, LOOP)[0]) == pytest.approx(1.0, abs=0.01)
    f = np.logspace(3, 9, 50)
    assert np.allclose(noise.closed_loop(f, LOOP) + noise.error_transfer(f, LOOP), 1.0)


def test_qvco_share_is_high_passed():
    f = np.array([10e3, 100e3, 200e6])
    share = noise.qvco_share(f, LOOP, np.ones(3))
    assert share[0] < 1e-6
    # type II: 40 dB a decade well inside the bandwidth
    assert share[1] / share[0] == pytest.approx(1e4, rel=0.05)
    assert share[2] == pytest.approx(1.0, abs=0.02)


def test_reference_and_pump_shares_in_band():
    f = np.array([10e3])
    assert noise.single_sideband(noise.reference_share(f, LOOP))[0] == pytest.approx(
        -150.0 + 20 * np.log10(32), abs=0.01)
    expected = 1e-22 * (2 * np.pi * 32 / 400e-6) ** 2
    assert noise.pump_share(f, LOOP, 1e-22)[0] == pytest.approx(expected, rel=1e-3)
    assert noise.divider_share(f, LOOP, 1e-32)[0] == pytest.approx(
        (2 * np.pi * F0) ** 2 * 1e-32, rel=1e-3)


def test_filter_current_reaches_the_output_as_pump_current_does():
    # i Z(s) 2 pi Kvco / s / (1 + L) has the magnitude of (2 pi N / Icp) L / (1 + L)
    f = np.logspace(3, 9, 40)
    assert np.allclose(noise.filter_share(f, LOOP, 1e-24), noise.pump_share(f, LOOP, 1e-24),
                       rtol=1e-9)


def test_bias_noise_moves_the_qvco_as_vtune_does():
    f = np.array([10e3, 200e6])
    share = noise.bias_share(f, LOOP, 1e-16)
    assert share[1] == pytest.approx(1e-16 * (180e6 / 200e6) ** 2, rel=0.03)
    assert share[0] < 1e-16 * (180e6 / 10e3) ** 2 * 1e-6


def test_gating_keeps_the_duty_share_of_white_noise():
    current = noise_sources.Current(f=np.logspace(3, 10, 71), density=np.full(71, 1e-22),
                                    dc=0.0, cpu=0.0)
    f = np.array([1e4, 1e6])
    assert noise_sources.gated(current, 0.02, 81.25e6, f) == pytest.approx([2e-24, 2e-24], rel=1e-6)
    with pytest.raises(ValueError):
        noise_sources.gated(current, 0.0, 81.25e6, f)


def test_bad_loop_fails():
    with pytest.raises(ValueError):
        noise.Loop(**{**LOOP.__dict__, "icp": -1.0}).check()
    with pytest.raises(ValueError):
        noise.Loop(**{**LOOP.__dict__, "band": 9}).check()


# ------------------------------------------------------------------------------
# Oscillator and divider models
# ------------------------------------------------------------------------------

def test_isf_method_matches_the_formula():
    # Gamma = cos x with q_max 1 pC and a white 1e-22 A^2/Hz in each tank gives
    # L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2) a tank, and tanks add.
    q_max = 1e-12
    x = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    sensitivity = lambda phase: np.cos(phase) / q_max
    tanks = noise_sources.TankNoise(phases={"i": x, "q": x}, white={"i": np.full(12, 1e-22),
                                                                    "q": np.full(12, 1e-22)},
                                    flicker={"i": [{}] * 12, "q": [{}] * 12}, cpu=0.0)
    oscillator = noise_sources.qvco_noise(sensitivity, tanks)
    expected = 2 * 0.5 * 1e-22 / (2 * q_max ** 2 * (2 * np.pi * 1e6) ** 2)
    assert noise.single_sideband(oscillator.density(1e6)) == pytest.approx(
        10 * np.log10(expected), abs=0.01)
    assert oscillator.flicker == 0.0


def test_flicker_follows_the_dc_part_of_the_isf():
    x = np.linspace(0, 2 * np.pi, 12, endpoint=False)
    sensitivity = lambda phase: 1e11 + 5e11 * np.cos(phase)
    tanks = noise_sources.TankNoise(phases={"i": x}, white={"i": np.zeros(12)},
                                    flicker={"i": [{"m1": 4e-16}] * 12}, cpu=0.0)
    assert noise_sources.qvco_noise(sensitivity, tanks).flicker == pytest.approx(1e22 * 4e-16)


def test_divider_edge_jitter():
    edge = noise_sources.EdgeNoise(node="d4", current=100e-6, white=1e-23, flicker=0.0,
                                   transition=80e-12)
    assert edge.sigma == pytest.approx(np.sqrt(1e-23 * 40e-12) / 100e-6)
    divider = noise_sources.Divider(edges=[edge, edge], cpu=0.0)
    assert divider.density(np.array([1e6]), 81.25e6)[0] == pytest.approx(
        2 * 2 * edge.sigma ** 2 / 81.25e6)


# ------------------------------------------------------------------------------
# ISF from zero crossings
# ------------------------------------------------------------------------------

def linear_tanks(kicks, charge, capacitance=1.7e-12, amplitude=0.69, f=2.62e9):
    """Reference and kicked waves of two uncoupled lossless tanks in quadrature. A kick
    adds charge / C to the tank voltage and leaves its current, so its phase step is
    cos(x) charge / q_max at the tank's own phase x."""
    period = 1 / f
    stop = isf.stop_time(kicks, F0)
    marks = [k.start for k in kicks] + [k.start + isf.KICK_WIDTH for k in kicks]
    t = np.unique(np.concatenate([np.arange(0, stop, period / 200), marks, [stop]]))
    w = 2 * np.pi * f
    waves = {"reference": {"time": t}, "kicked": {"time": t}}
    for tank, delay in (("i", 0.0), ("q", np.pi / 2)):
        a = -1j * amplitude * np.exp(-1j * delay) * np.ones(t.size, complex)
        for k in kicks:
            if k.tank == tank:
                centre = k.centre
                a = np.where(t >= centre, a + charge * k.scale / capacitance
                             * np.exp(-1j * w * centre), a)
        reference = np.real(-1j * amplitude * np.exp(-1j * delay) * np.exp(1j * w * t))
        kicked = np.real(a * np.exp(1j * w * t))
        p, n = isf.TANK_NODES[tank]
        for name, v in (("reference", reference), ("kicked", kicked)):
            waves[name][f"v({p})"] = v / 2
            waves[name][f"v({n})"] = -v / 2
    return waves["kicked"], waves["reference"]


def test_isf_read_from_crossings_has_the_right_sign_and_size():
    kicks = isf.schedule(F0)
    kicked, reference = linear_tanks(kicks, 10e-15)
    found = isf.sensitivity(kicked, reference, kicks, 10e-15)
    q_max = 1.7e-12 * 0.69

    # one tank's kick moves the QVCO's phase, the mean of the two, by half its own step
    assert found.capacitance == pytest.approx(1.7e-12, rel=0.01)
    assert found.q_max == pytest.approx(q_max, rel=0.01)
    assert found.coefficients[1] == pytest.approx(0.5 / q_max, rel=0.02)
    assert np.abs(found.coefficients[[0, 2, 3, 4]]).max() < 0.02 * 0.5 / q_max
    assert found.gamma_rms == pytest.approx(0.5 / np.sqrt(2), rel=0.02)
    assert found.linearity < 0.02 and found.symmetry < 0.02


def test_phase_steps_of_known_kicks():
    period = 1 / 2.6e9
    starts = np.array([2e-9, 3.3e-9, 4.4e-9])
    stop = 5.6e-9
    sizes = np.array([3e-3, -5e-3, 1e-3])
    tanks = []
    for offset in (0.0, period / 4):
        edges = np.arange(offset, stop, period / 2)
        shift = np.array([sizes[starts < e].sum() for e in edges])
        tanks.append((edges, shift))
    assert isf.phase_steps(tanks, starts, stop) == pytest.approx(sizes, abs=1e-12)

    # a quadrature ring, opposite in the two tanks, leaves the mean alone
    ring = [(edges, shift + sign * 2e-3 * np.sin(edges / 1e-9))
            for (edges, shift), sign in zip(tanks, (1, -1))]
    assert isf.phase_steps(ring, starts, stop) == pytest.approx(sizes, abs=2e-4)


def test_deviation_sign_is_an_advance():
    period = 1e-9
    reference = np.arange(10) * period
    _, shift = isf.phase_deviation(reference, reference - 0.01 * period, period)
    assert shift == pytest.approx(np.full(10, 2 * np.pi * 0.01))


def test_fit_recovers_a_series():
    x = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    coefficients = np.array([0.1, 2.0, -0.5, 0.0, 0.3, 0.05, 0.0])
    h = isf.evaluate(coefficients, x)
    assert isf.fit(x, h) == pytest.approx(coefficients, abs=1e-12)
    assert isf.rms(coefficients) == pytest.approx(np.sqrt(np.mean(isf.evaluate(
        coefficients, np.linspace(0, 2 * np.pi, 1000, endpoint=False)) ** 2)), rel=1e-6)


def test_unpaired_or_missing_crossings_fail():
    period = 1e-9
    reference = np.arange(10) * period
    with pytest.raises(ValueError):
        isf.phase_deviation(reference, reference + 0.3 * period, period)
    with pytest.raises(ValueError):
        isf.phase_deviation(reference[:1], reference[:1], period)
    tanks = [(reference, np.zeros(10)), (reference + 0.25e-9, np.zeros(10))]
    with pytest.raises(ValueError):
        isf.phase_steps(tanks, [2e-9, 2.5e-9], 9e-9)
    with pytest.raises(ValueError):
        isf.fit(np.arange(5.0), np.arange(5.0))


def test_missing_tank_node_fails():
    kicks = isf.schedule(F0)
    kicked, reference = linear_tanks(kicks, 10e-15)
    del kicked["v(qn)"]
    with pytest.raises(ValueError):
        isf.sensitivity(kicked, reference, kicks, 10e-15)


# ------------------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------------------

def noise_file(path, names, values, cut=0):
    header = "".join(f"\t{k}\t{name}\tvoltage-density\n" for k, name in enumerate(names))
    body = np.asarray(values, np.float64).tobytes()
    path.write_bytes(("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
                      f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n"
                      + header + "Binary:\n").encode() + body[:len(body) - cut])


def test_flicker_sources_are_grouped_by_device(tmp_path):
    names = ["frequency", "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xm1.nsg13_lv_nmos_idid", "onoise_n.xr1.nr1_body 1/f noise",
             "onoise_r.xcoil.rp_1overf", "onoise_spectrum"]
    noise_file(tmp_path / "n.raw", names, [1e5, 3e-9, 4e-9, 1e-8, 2e-9, 0.0, 1e-8])
    found = noise_spice.flicker_by_device(noise_spice.read_densities(tmp_path / "n.raw"))
    assert found == pytest.approx({"onoise_n.xm1.nsg13_lv_nmos": 25e-18,
                                   "onoise_n.xr1.nr1": 4e-18, "onoise_r.xcoil.rp": 0.0})


def test_missing_or_cut_noise_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise_spice.read_densities(tmp_path / "none.raw")
    noise_file(tmp_path / "cut.raw", ["frequency", "onoise_spectrum"], [1e5, 1e-8], cut=4)
    with pytest.raises(spice.SimulationError):
        noise_spice.read_densities(tmp_path / "cut.raw")


def test_table_round_trip(tmp_path):
    f = noise.frequencies(points=20)
    psd = {name: np.full(20, (k + 1) * 1e-12) for k, name in enumerate(noise.SOURCES)}
    result = noise.Jitter(total=0.0, shares={}, f=f, psd=psd, free_running=np.full(20, 1e-10),
                          sensitivity=None, figures={}, cpu=0.0)
    noise.write_table(result, tmp_path / "table.csv")
    read, columns = noise.read_table(tmp_path / "table.csv")
    assert read == pytest.approx(f, rel=1e-6)
    assert columns["pump"] == pytest.approx(np.full(20, 2e-12), rel=1e-5)
    assert columns["total"] == pytest.approx(np.full(20, 21e-12), rel=1e-5)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(ValueError):
        noise.read_table(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("f_hz,pump_dbc\n1e4,nan\n")
    with pytest.raises(ValueError):
        noise.read_table(tmp_path / "bad.csv")
