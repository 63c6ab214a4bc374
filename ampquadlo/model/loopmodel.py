# ==============================================================================
# loopmodel.py   edge-by-edge time-domain model of the loop
# ==============================================================================

import numpy as np
from numba import njit

NDIV = 32
HALF = NDIV // 2
EVENTS = 8

# ------------------------------------------------------------------------------
# Scalar parameters, by index
# ------------------------------------------------------------------------------

P_FREF      = 0     # reference frequency, Hz
P_R         = 1     # zero resistor, ohm
P_C1        = 2     # series capacitor, F
P_C2        = 3     # shunt capacitor of the filter alone, F
P_T_RESET   = 4     # overlap of UP and DN while the PFD resets, s
P_T_WINDOW  = 5     # first pulse edge to the window sample, s
P_T_DIV     = 6     # QVCO edge to div_out edge at the PFD input, s
P_I_LEAK    = 7     # current into vtune with the pump idle, A
P_C_VTF     = 8     # capacitor of the comparators' low-pass, loading vtune, F
P_V_PRESET  = 9     # preset tap voltage, V
P_R_PRESET  = 10    # preset source resistance, ohm
P_V_LOW     = 11    # window comparator trip points, V
P_V_HIGH    = 12
P_TAU_VTF   = 13    # low-pass in front of the window comparators, s
P_T_START   = 14    # QVCO start-up, s
P_WRONG     = 15    # relative frequency of the wrong (Q-leading) mode
P_ICP_SCALE = 16    # pump current of the icp code in use over that of the fitted code
SCALARS     = 17

# ------------------------------------------------------------------------------
# State, by index
# ------------------------------------------------------------------------------

S_T         = 0     # time of this cycle's reference edge at the PFD
S_V         = 1     # vtune
S_Z         = 2     # C1 node
S_PHI       = 3     # QVCO cycles counted since the divider left reset
S_UP        = 4     # UP pulse on
S_DN        = 5     # DN pulse on
S_RESET     = 6     # end of the pending reset, or inf
S_SAMPLE    = 7     # time of the pending window sample, or inf
S_WINDOW    = 8     # last window flag
S_VTF       = 9     # vtune after the comparators' low-pass
S_RUNNING   = 10    # time from which the QVCO oscillates, or inf
S_DIVOUT    = 11    # div_out level at the QVCO side
S_QUEUE     = 12    # EVENTS pending div_out edges at the PFD input: times, then levels
S_UP_T      = S_QUEUE + 2 * EVENTS    # start of this cycle's UP pulse
S_DN_T      = S_UP_T + 1              # start of this cycle's DN pulse
S_V_FIRST   = S_DN_T + 1              # vtune at the last divider edge that met an idle PFD
S_V_CYCLE   = S_DN_T + 2              # vtune at this cycle's first pulse edge
STATE       = S_DN_T + 3

MAX_STEP = 0.25e-9


def initial_state(vtune):
    state = np.zeros(STATE)
    state[S_V] = vtune
    state[S_Z] = vtune
    state[S_VTF] = vtune
    state[S_RESET] = np.inf
    state[S_SAMPLE] = np.inf
    state[S_RUNNING] = np.inf
    state[S_QUEUE:S_QUEUE + EVENTS] = np.inf
    return state


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@njit
def segment(x, xs, ys, k):
    return ys[k] + (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k]) * (x - xs[k])


@njit
def table(x, xs, ys):
    """Linear interpolation in a sampled curve, continued with the end slopes."""
    if x <= xs[0]:
        return segment(x, xs, ys, 0)
    if x >= xs[xs.size - 1]:
        return segment(x, xs, ys, xs.size - 2)
    return segment(x, xs, ys, np.searchsorted(xs, x) - 1)


@njit
def held(x, xs, ys):
    """Linear interpolation in a sampled curve, held at its end values beyond it."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[xs.size - 1]:
        return ys[ys.size - 1]
    return segment(x, xs, ys, np.searchsorted(xs, x) - 1)


def pulse_charge(i_up, i_dn, t_reset, offset):
    """Charge of one cycle's UP and DN pulses as the kernel times them, without the edge
    charge: the divider's pulse starts offset after the reference's, and both end t_reset
    after the later. Takes arrays of offsets too."""
    return (i_up * (t_reset + np.maximum(offset, 0.0))
            - i_dn * (t_reset + np.maximum(-offset, 0.0)))


@njit
def filter_response(v, z, current, dt, r, c1, c2):
    """Series R-C1 with shunt C2 driven by a constant current for dt, solved exactly.

    The charge C2 v + C1 z grows by I dt, and the difference d = v - z relaxes with
    tau = R C1 C2 / (C1 + C2) toward I tau / C2.
    """
    ctotal = c1 + c2
    charge = c2 * v + c1 * z + current * dt
    tau = r * c1 * c2 / ctotal
    d_final = current * tau / c2
    d = d_final + (v - z - d_final) * np.exp(-dt / tau)
    return (charge + c1 * d) / ctotal, (charge - c2 * d) / ctotal


@njit
def pump_current(v, up, dn, p, volts, i_up, i_dn):
    return p[P_ICP_SCALE] * (up * table(v, volts, i_up) - dn * table(v, volts, i_dn))


@njit
def queue_push(state, t, level):
    for k in range(EVENTS):
        if state[S_QUEUE + k] == np.inf:
            state[S_QUEUE + k] = t
            state[S_QUEUE + EVENTS + k] = level
            return
    raise RuntimeError("divider edge queue overflow")


@njit
def queue_first(state):
    """Index of the earliest pending divider edge, or -1."""
    best = -1
    for k in range(EVENTS):
        if state[S_QUEUE + k] < np.inf and (best < 0 or state[S_QUEUE + k] < state[S_QUEUE + best]):
            best = k
    return best


# ------------------------------------------------------------------------------
# PFD events
# ------------------------------------------------------------------------------

@njit
def pfd_edge(state, t, p, divider):
    """A rising edge at the PFD's reference (divider False) or divider input.

    The window flag is sampled a fixed time after the first pulse edge of a cycle,
    whichever input made it, so it is fresh every cycle whatever the offset.
    """
    idle = state[S_UP] == 0.0 and state[S_DN] == 0.0
    which = S_DN if divider else S_UP
    if state[which] == 1.0:
        return
    if idle and divider:
        state[S_V_FIRST] = state[S_V]
    state[which] = 1.0
    state[S_DN_T if divider else S_UP_T] = t
    if idle and state[S_SAMPLE] == np.inf:
        state[S_SAMPLE] = t + p[P_T_WINDOW]
    if state[S_UP] == 1.0 and state[S_DN] == 1.0 and state[S_RESET] == np.inf:
        state[S_RESET] = t + p[P_T_RESET]


# ------------------------------------------------------------------------------
# One reference period
# ------------------------------------------------------------------------------

@njit
def cycle(state, p, controls, volts, tune, cvar, i_up, i_dn, edge_offset, edge_charge,
          drift_time, drift_frequency, out_t, out_level):
    """Advance the loop by one reference period from the reference edge at state[S_T].

    controls: en, vco_en, cp_en, preset, div_rst_n, band, wrong_mode.
    Returns the number of div_out edges at the PFD input in this period, written to
    out_t (time after the reference edge) and out_level.
    """
    en, vco_en, cp_en, preset, div_rst_n = (controls[0], controls[1], controls[2],
                                            controls[3], controls[4])
    band = int(controls[5])
    wrong = controls[6]
    t0 = state[S_T]
    t1 = t0 + 1.0 / p[P_FREF]
    count = 0

    # QVCO and divider state at the edge
    if en == 0.0 or vco_en == 0.0:
        state[S_RUNNING] = np.inf
    elif state[S_RUNNING] == np.inf:
        state[S_RUNNING] = t0 + p[P_T_START]
    if div_rst_n == 0.0:
        state[S_PHI] = 0.0
        state[S_DIVOUT] = 0.0
        state[S_QUEUE:S_QUEUE + EVENTS] = np.inf
        if state[S_DN] == 1.0:
            state[S_DN] = 0.0

    # reference edge, and vtune at the pair's first pulse edge: the divider's where its
    # DN pulse is already on, else this one's
    if state[S_DN] == 1.0 and state[S_UP] == 0.0:
        state[S_V_CYCLE] = state[S_V_FIRST]
    else:
        state[S_V_CYCLE] = state[S_V]
    pfd_edge(state, t0, p, False)

    t = t0
    while t < t1:
        # next event
        t_next = min(t1, t + MAX_STEP, state[S_RESET], state[S_SAMPLE])
        first = queue_first(state)
        if first >= 0:
            t_next = min(t_next, state[S_QUEUE + first])
        dt = t_next - t

        if dt > 0.0:
            v = state[S_V]
            c2 = p[P_C2] + table(v, volts, cvar)
            current = p[P_I_LEAK] if en == 1.0 else 0.0
            current -= (v - state[S_VTF]) * p[P_C_VTF] / p[P_TAU_VTF]
            if cp_en == 1.0 and en == 1.0:
                current += pump_current(v, state[S_UP], state[S_DN], p, volts, i_up, i_dn)
            if preset == 1.0 and en == 1.0:
                current += (p[P_V_PRESET] - v) / p[P_R_PRESET]
            v_new, z_new = filter_response(v, state[S_Z], current, dt,
                                           p[P_R], p[P_C1], c2)

            # QVCO phase, trapezoidal in frequency
            if t >= state[S_RUNNING] and div_rst_n == 1.0:
                f0 = table(v, volts, tune[band]) + held(t - state[S_RUNNING], drift_time,
                                                        drift_frequency)
                f1 = table(v_new, volts, tune[band]) + held(t_next - state[S_RUNNING],
                                                            drift_time, drift_frequency)
                if wrong == 1.0:
                    f0 *= 1.0 + p[P_WRONG]
                    f1 *= 1.0 + p[P_WRONG]
                phi0 = state[S_PHI]
                phi1 = phi0 + 0.5 * (f0 + f1) * dt
                threshold = HALF * (np.floor(phi0 / HALF) + 1.0)
                while threshold <= phi1:
                    share = (threshold - phi0) / (phi1 - phi0)
                    level = 1.0 if (int(round(threshold / HALF)) % 2) == 1 else 0.0
                    queue_push(state, t + share * dt + p[P_T_DIV], level)
                    threshold += HALF
                state[S_PHI] = phi1

            state[S_V] = v_new
            state[S_Z] = z_new
            state[S_VTF] += (v_new - state[S_VTF]) * (1.0 - np.exp(-dt / p[P_TAU_VTF]))
            t = t_next

        # events due now
        first = queue_first(state)
        if first >= 0 and state[S_QUEUE + first] <= t:
            level = state[S_QUEUE + EVENTS + first]
            state[S_QUEUE + first] = np.inf
            if count < out_t.size:
                out_t[count] = t - t0
                out_level[count] = level
                count += 1
            if level == 1.0:
                pfd_edge(state, t, p, True)
        if state[S_RESET] <= t:
            state[S_UP] = 0.0
            state[S_DN] = 0.0
            state[S_RESET] = np.inf
            if cp_en == 1.0 and en == 1.0:
                charge = p[P_ICP_SCALE] * held(state[S_DN_T] - state[S_UP_T], edge_offset,
                                               edge_charge)
                state[S_V] += charge / (p[P_C2] + table(state[S_V], volts, cvar))
        if state[S_SAMPLE] <= t:
            busy = state[S_UP] == 1.0 or state[S_DN] == 1.0
            state[S_WINDOW] = 0.0 if busy else 1.0
            state[S_SAMPLE] = np.inf

    state[S_T] = t1
    return count


@njit
def run(state, p, controls, volts, tune, cvar, i_up, i_dn, edge_offset, edge_charge,
        drift_time, drift_frequency, cycles, vtune, ref_edges, div_edges):
    """A number of reference periods with fixed controls. Records vtune at each cycle's
    first pulse edge (the reference edge, or the divider edge where it comes first), the
    reference edge times, and the rising div_out edges at the PFD input; returns how many
    divider edges were recorded.

    vtune is read before either pulse of the pair has moved it, as the transistor run's
    reading from the means over whole clock periods before the reference edge is. Read
    at the reference edge, it held the part of a leading divider's DN pulse already
    pumped, 8.6 mV at fast at -85 ps (failure notes, 3.26)."""
    out_t = np.empty(EVENTS)
    out_level = np.empty(EVENTS)
    edges = 0
    for k in range(cycles):
        ref_edges[k] = state[S_T]
        count = cycle(state, p, controls, volts, tune, cvar, i_up, i_dn, edge_offset,
                      edge_charge, drift_time, drift_frequency, out_t, out_level)
        vtune[k] = state[S_V_CYCLE]
        for j in range(count):
            if out_level[j] == 1.0 and edges < div_edges.size:
                div_edges[edges] = ref_edges[k] + out_t[j]
                edges += 1
    return edges
