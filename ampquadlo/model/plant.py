# ==============================================================================
# plant.py   loop model seen by the control logic, cycle by cycle
# ==============================================================================

import dataclasses
import json
import math
import pathlib

import numpy as np

from ampquadlo.model import loopmodel as lm

TYPICAL = pathlib.Path(__file__).resolve().parent.parent / "data" / "model_tt.json"

# pump current of each icp code, relative to code 01
ICP_RATIO = (0.75, 1.0, 1.25, 1.5)
TRIM_MID = 15.5
# half the span of the pump gain's slope, well inside the edge table's spacing
PUMP_GAIN_STEP = 5e-12


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Parameters:
    corner:        str
    vdd:           float
    volts:         list      # vtune sample points, V
    tune:          list      # 8 bands x points, QVCO frequency, Hz
    swept:         list      # bands measured at every point; others are shifted copies
    cvar:          list      # QVCO load on vtune at each point, F
    i_up:          list      # pump currents at each point with icp_code, A
    i_dn:          list
    icp_code:      int
    r:             float     # filter zero resistor, ohm
    c1:            float
    c2:            float     # filter shunt capacitor alone, F
    t_reset:       float     # PFD reset overlap, s
    t_window:      float     # first pulse edge to window sample, s
    t_div:         float     # QVCO edge to div_out edge at the PFD, s
    i_leak:        float     # current into vtune with the pump idle, A
    edge_offset:   list      # divider less reference pulse start at the PFD, s
    edge_charge:   list      # charge into vtune at each PFD reset against edge_offset, C
    v_preset:      float
    r_preset:      float
    v_low:         float
    v_high:        float
    tau_vtf:       float     # comparators' low-pass on vtune, s
    c_vtf:         float     # its capacitor, which loads vtune through the low-pass's R, F
    t_start:       float     # QVCO start-up, s
    wrong:         float     # relative frequency step of the wrong mode
    trim_gain:     float     # I/Q error per trim LSB, deg (raising the code raises the error)
    trim_gain_off: float     # the same with comp_en low
    comp_off_gain: float     # untrimmed error with comp_en low over that with comp_en high
    monitor_tau:   float     # monitor filter and XOR settling, s
    drift_time:    list      # time since the QVCO started, s
    drift_frequency: list    # its frequency against the table then, Hz
    gain_volts:    list      # vtunes of the detector's local gain: window edges and middle, V
    gain:          list      # PFD and pump's small-signal gain there, A
    notes:         dict = dataclasses.field(default_factory=dict)

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no model parameter set {path}")
        data = json.loads(path.read_text())
        data.pop("generated_by", None)
        names = {field.name for field in dataclasses.fields(cls)}
        missing = names - set(data) - {"notes"}
        if missing:
            raise ValueError(f"{path}: parameter set lacks {', '.join(sorted(missing))}")
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path}: unknown parameters {', '.join(sorted(unknown))}")
        parameters = cls(**data)
        parameters.check()
        return parameters

    def save(self, path, generator):
        data = {"generated_by": generator, **dataclasses.asdict(self)}
        pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")

    def check(self):
        volts = np.asarray(self.volts, float)
        tune = np.asarray(self.tune, float)
        if volts.ndim != 1 or volts.size < 2 or np.any(np.diff(volts) <= 0):
            raise ValueError("volts must be at least two increasing points")
        if tune.shape != (8, volts.size):
            raise ValueError(f"tune must be 8 bands by {volts.size} points, got {tune.shape}")
        for name in ("cvar", "i_up", "i_dn"):
            if np.asarray(getattr(self, name), float).shape != volts.shape:
                raise ValueError(f"{name} must have one value at each of the {volts.size} points")
        for x, y in (("edge_offset", "edge_charge"), ("drift_time", "drift_frequency"),
                     ("gain_volts", "gain")):
            points = np.asarray(getattr(self, x), float)
            if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0):
                raise ValueError(f"{x} must be at least two increasing points")
            if np.asarray(getattr(self, y), float).shape != points.shape:
                raise ValueError(f"{y} must have one value at each of the {points.size} points")
        if not (math.isfinite(self.c_vtf) and self.c_vtf >= 0):
            raise ValueError(f"c_vtf must be zero or positive, got {self.c_vtf}")
        for name in ("r", "c1", "c2", "t_reset", "t_window", "r_preset", "tau_vtf",
                     "monitor_tau", "trim_gain", "trim_gain_off", "comp_off_gain"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, got {value}")
        if not np.all(np.asarray(self.gain, float) > 0):
            raise ValueError("the detector's local gain must be positive")
        if not np.all(np.isfinite(tune)):
            raise ValueError("tune holds NaN or infinity")

    # arrays for the numba kernel
    def arrays(self):
        return (np.asarray(self.volts, float), np.asarray(self.tune, float),
                np.asarray(self.cvar, float), np.asarray(self.i_up, float),
                np.asarray(self.i_dn, float), np.asarray(self.edge_offset, float),
                np.asarray(self.edge_charge, float), np.asarray(self.drift_time, float),
                np.asarray(self.drift_frequency, float))

    def scalars(self, fref, icp=None):
        p = np.zeros(lm.SCALARS)
        p[lm.P_FREF] = fref
        p[lm.P_R] = self.r
        p[lm.P_C1] = self.c1
        p[lm.P_C2] = self.c2
        p[lm.P_T_RESET] = self.t_reset
        p[lm.P_T_WINDOW] = self.t_window
        p[lm.P_T_DIV] = self.t_div
        p[lm.P_I_LEAK] = self.i_leak
        p[lm.P_C_VTF] = self.c_vtf
        p[lm.P_V_PRESET] = self.v_preset
        p[lm.P_R_PRESET] = self.r_preset
        p[lm.P_V_LOW] = self.v_low
        p[lm.P_V_HIGH] = self.v_high
        p[lm.P_TAU_VTF] = self.tau_vtf
        p[lm.P_T_START] = self.t_start
        p[lm.P_WRONG] = self.wrong
        code = self.icp_code if icp is None else icp
        p[lm.P_ICP_SCALE] = ICP_RATIO[code] / ICP_RATIO[self.icp_code]
        return p

    @property
    def lowpass(self):
        """The window comparators' low-pass on vtune as its series (R, C)."""
        return (self.tau_vtf / self.c_vtf, self.c_vtf) if self.c_vtf > 0 else None

    def frequency(self, band, vtune):
        volts, tune = np.asarray(self.volts), np.asarray(self.tune)
        return float(lm.table(float(vtune), volts, tune[band]))

    def cycle_charge(self, vtune, offset):
        """Net charge into vtune in one reference cycle whose divider pulse starts offset
        after the reference pulse, at a fixed vtune. The pump's currents are held at the
        table's ends outside it, as the loop gain reads cvar."""
        volts = np.asarray(self.volts, float)
        i_up = float(np.interp(vtune, volts, self.i_up))
        i_dn = float(np.interp(vtune, volts, self.i_dn))
        edge = float(np.interp(offset, self.edge_offset, self.edge_charge))
        return float(lm.pulse_charge(i_up, i_dn, self.t_reset, offset)) + edge

    def static_offset(self, vtune):
        """Offset at which the net charge of a cycle is zero, by bisection over the edge
        table's span."""
        low, high = self.edge_offset[0], self.edge_offset[-1]
        if not self.cycle_charge(vtune, low) < 0 < self.cycle_charge(vtune, high):
            raise ValueError(f"the net charge at {vtune:.3f} V does not change sign over the "
                             "edge table")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.cycle_charge(vtune, middle) < 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def pump_gain(self, vtune):
        """Small-signal gain of PFD and pump at vtune, A, between the local gains measured at
        the window's edges and middle. It takes the place of Icp in the loop gain."""
        return float(np.interp(vtune, self.gain_volts, self.gain))

    def table_gain(self, vtune, step=PUMP_GAIN_STEP):
        """The same read from the edge table as the net charge's slope against the offset
        about the static offset, which is an average over the table's spacing."""
        offset = self.static_offset(vtune)
        return (self.cycle_charge(vtune, offset + step)
                - self.cycle_charge(vtune, offset - step)) / (2 * step)

    def lock_vtune(self, band, target):
        """vtune at which band runs at target, by bisection on the sampled curve, or None
        when the band cannot reach it between 0 and the supply."""
        low, high = 0.0, self.vdd
        f_low, f_high = self.frequency(band, low) - target, self.frequency(band, high) - target
        if f_low > 0 or f_high < 0:
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Cycle-by-cycle plant
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Controls:
    en:        int = 0
    vco_en:    int = 0
    cp_en:     int = 0
    preset:    int = 0
    mon_en:    int = 0
    mon_swap:  int = 0
    comp_en:   int = 1
    div_rst_n: int = 0
    band:      int = 4
    trim:      int = 16
    icp:       int = 1


@dataclasses.dataclass(frozen=True)
class CycleOutput:
    div_events: list
    in_window:  int
    vt_low:     int
    vt_high:    int
    comp_out:   int
    seq:        int
    vtune:      float
    frequency:  float
    iq_error:   float


class Plant:
    """The analog part of the IP, one reference period a call, for the control logic.

    The monitor reads raw comp_out = ((-e if mon_swap == 0 else e) + offset) > 0 after its
    filter has settled, where e is the I/Q error that the trim moves by trim_gain a code.
    """

    def __init__(self, parameters, fref=81.25e6, iq_error_deg=0.0, monitor_offset_deg=0.0,
                 wrong_starts=0, seed=1, vtune=0.0):
        self.parameters = parameters
        self.fref = fref
        self.iq_error_deg = iq_error_deg
        self.monitor_offset_deg = monitor_offset_deg
        self.wrong_starts = wrong_starts
        self.random = np.random.default_rng(seed)
        self.arrays = parameters.arrays()
        self.state = lm.initial_state(vtune)
        self.starts = 0
        self.running = False
        self.wrong_mode = False
        self.monitor = 0.0
        self.band = 4
        self.out_t = np.empty(lm.EVENTS)
        self.out_level = np.empty(lm.EVENTS)

    @property
    def time(self):
        return float(self.state[lm.S_T])

    def iq_error(self, controls):
        if controls.comp_en:
            untrimmed, gain = self.iq_error_deg, self.parameters.trim_gain
        else:
            untrimmed = self.iq_error_deg * self.parameters.comp_off_gain
            gain = self.parameters.trim_gain_off
        return untrimmed + gain * (controls.trim - TRIM_MID)

    def kick(self, phase_s):
        """Delay every pending and future divider edge by phase_s (a phase step)."""
        f = self.parameters.frequency(self.band, self.state[lm.S_V])
        self.state[lm.S_PHI] -= phase_s * f
        queue = self.state[lm.S_QUEUE:lm.S_QUEUE + lm.EVENTS]
        queue[np.isfinite(queue)] += phase_s

    def lock_vtune(self, band):
        return self.parameters.lock_vtune(band, lm.NDIV * self.fref)

    def band_frequency(self, band, vtune):
        return self.parameters.frequency(band, vtune)

    def cycle(self, controls):
        parameters = self.parameters
        self.band = controls.band
        on = bool(controls.en and controls.vco_en)
        if on and not self.running:
            self.wrong_mode = self.starts < self.wrong_starts
            self.starts += 1
        self.running = on

        scalars = parameters.scalars(self.fref, controls.icp)
        vector = np.array([controls.en, controls.vco_en, controls.cp_en, controls.preset,
                           controls.div_rst_n, controls.band, float(self.wrong_mode)], float)
        count = lm.cycle(self.state, scalars, vector, *self.arrays, self.out_t, self.out_level)
        events = [(float(self.out_t[k]), int(self.out_level[k])) for k in range(count)]

        # monitor: XOR and filter settle toward the swapped or plain reading
        error = self.iq_error(controls)
        monitor_on = bool(controls.en and controls.mon_en and self.running)
        if monitor_on:
            sign = -1.0 if controls.mon_swap == 0 else 1.0
            target = sign * error + self.monitor_offset_deg
            settle = 1.0 - math.exp(-1.0 / (self.fref * parameters.monitor_tau))
            self.monitor += (target - self.monitor) * settle
            comp_out = int(self.monitor > 0)
            seq = int(not self.wrong_mode)
        else:
            comp_out = int(self.random.integers(2))
            seq = 0

        vtf = self.state[lm.S_VTF]
        powered = bool(controls.en)
        return CycleOutput(
            div_events=events,
            in_window=int(self.state[lm.S_WINDOW]),
            vt_low=int(powered and vtf < parameters.v_low),
            vt_high=int(powered and vtf > parameters.v_high),
            comp_out=comp_out,
            seq=seq,
            vtune=float(self.state[lm.S_V]),
            frequency=parameters.frequency(controls.band, self.state[lm.S_V]) if self.running else 0.0,
            iq_error=error,
        )


# ------------------------------------------------------------------------------
# Runs with fixed controls
# ------------------------------------------------------------------------------

def start_state(parameters, fref, band, vtune, zero, offset, started=1.0):
    """The loop at a reference edge (t = 0) with vtune and C1's node given, the QVCO
    running since started seconds before it, and the next divider edge offset (at least 0)
    after the reference edge at the PFD."""
    if offset < 0:
        raise ValueError(f"the start state needs the divider edge after the reference edge, "
                         f"got an offset of {offset:.3g} s")
    state = lm.initial_state(vtune)
    state[lm.S_Z] = zero
    state[lm.S_RUNNING] = -started
    f = parameters.frequency(band, vtune)
    ahead = offset - parameters.t_div
    state[lm.S_PHI] = lm.HALF - f * ahead
    if ahead < 0:
        state[lm.S_QUEUE] = offset
        state[lm.S_QUEUE + lm.EVENTS] = 1.0
    state[lm.S_DIVOUT] = 0.0
    return state


def closed_loop(parameters, fref, band, state, cycles, icp=None):
    """The locked loop's controls for a number of cycles: vtune at each cycle's first pulse
    edge and the edge offsets at the PFD (divider less reference, one a reference edge)."""
    from ampquadlo.measurement import measure

    p = parameters.scalars(fref, icp)
    controls = np.array([1, 1, 1, 0, 1, band, 0], float)
    vtune = np.empty(cycles)
    ref = np.empty(cycles)
    div = np.empty(3 * cycles + 3)
    count = lm.run(state, p, controls, *parameters.arrays(), cycles, vtune, ref, div)
    if count < 2:
        raise ValueError("the model's divider gave fewer than two edges")
    return vtune, measure.edge_offsets(ref, div[:count])


def search(parameters, fref):
    """Band that the closer-band search leaves the loop in: of the two bands whose
    frequencies at the preset vtune bracket 32 fref, the one that runs closer to it (the
    end band where none brackets it)."""
    target = lm.NDIV * fref
    mid = [parameters.frequency(band, parameters.v_preset) for band in range(8)]
    above = [band for band in range(8) if mid[band] >= target]
    if not above:
        return 7
    upper = above[0]
    if upper == 0:
        return 0
    lower = upper - 1
    return upper if mid[upper] - target < target - mid[lower] else lower


# ------------------------------------------------------------------------------
# Committed typical set
# ------------------------------------------------------------------------------

def main(argv=None):
    """Copy the parameter set that a model bench run wrote into the committed file."""
    import sys

    folder, target = (argv or sys.argv[1:])[:2]
    found = sorted(pathlib.Path(folder).rglob("model.json"))
    if len(found) != 1:
        raise SystemExit(f"error: {folder} holds {len(found)} model.json files, expected one")
    parameters = Parameters.load(found[0])
    if parameters.corner != "tt":
        raise SystemExit(f"error: {found[0]} was fitted at {parameters.corner}, not tt")
    parameters.save(target, "generated by 'make params' (benches/loop.py model at tt); "
                            "do not edit")
    print(f"wrote {target} from {found[0]}")


if __name__ == "__main__":
    main()
