# ==============================================================================
# test_characterise.py   vtune load from a charge step
# ==============================================================================

import numpy as np
import pytest

from ampquadlo.measurement import characterise

R = 6e3
VC1 = 0.45
CENTRE = 32.76e-9
CHARGE = 30e-15


def node(capacitance, charge=CHARGE, push=3e-3, ripple=2e-3, step=2e-12):
    """A node fed through R from VC1, decaying from an earlier push, with a trapezoid
    current pulse of the given charge centred on CENTRE and a 5.2 GHz ripple on top."""
    t = np.arange(20e-9, 43e-9, step)
    width, edge = 480e-12, 20e-12
    current = charge / (width + edge)
    start = CENTRE - edge - width / 2
    pulse = np.interp(t, [start, start + edge, start + edge + width, start + 2 * edge + width],
                      [0, current, current, 0], left=0, right=0)
    v = np.empty_like(t)
    v[0] = VC1 + push
    for k in range(1, t.size):
        v[k] = v[k - 1] + step * (pulse[k - 1] - (v[k - 1] - VC1) / R) / capacitance
    return t, v + ripple * np.sin(2 * np.pi * 5.2e9 * t)


@pytest.mark.parametrize("capacitance", [1.2e-12, 2.4e-12])
def test_known_charge_into_known_capacitance(capacitance):
    t, v = node(capacitance)
    found, tau = characterise.step_capacitance(t, v, CENTRE, CHARGE, characterise.STEP_BEFORE,
                                               characterise.STEP_AFTER)
    assert found == pytest.approx(capacitance, rel=0.01)
    assert tau == pytest.approx(R * capacitance, rel=0.02)


def test_stated_charge_scales_the_answer():
    t, v = node(2.4e-12)
    found, _ = characterise.step_capacitance(t, v, CENTRE, 2 * CHARGE,
                                             characterise.STEP_BEFORE, characterise.STEP_AFTER)
    assert found == pytest.approx(4.8e-12, rel=0.01)


def test_step_down_or_short_waveform_fails():
    t, v = node(2.4e-12, charge=-CHARGE)
    with pytest.raises(ValueError, match="not up"):
        characterise.step_capacitance(t, v, CENTRE, CHARGE, characterise.STEP_BEFORE,
                                      characterise.STEP_AFTER)
    t, v = node(2.4e-12)
    short = t < CENTRE + 5e-9
    with pytest.raises(ValueError, match="cover"):
        characterise.step_capacitance(t[short], v[short], CENTRE, CHARGE,
                                      characterise.STEP_BEFORE, characterise.STEP_AFTER)
    with pytest.raises(ValueError):
        characterise.step_capacitance(t, np.full_like(t, np.nan), CENTRE, CHARGE,
                                      characterise.STEP_BEFORE, characterise.STEP_AFTER)
