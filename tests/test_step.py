import math

import numpy as np
import pytest

from measure import step
from measure.wrdata import MeasureError
from synth import edge, power_to_env

STEP = 8e-6
STEP_50 = STEP + 5e-9
BEFORE = 25.0


def second_order(t, size, zeta, natural_hz=1e6):
    """Unit-step response of a second-order low-pass, scaled to size dB."""
    x = np.clip(t - STEP_50, 0, None)
    omega = 2 * math.pi * natural_hz
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta**2)
        decay = np.exp(-zeta * omega * x)
        ratio = zeta / math.sqrt(1 - zeta**2)
        response = 1 - decay * (np.cos(damped * x) + ratio * np.sin(damped * x))
    else:
        response = 1 - (1 + omega * x) * np.exp(-omega * x)
    return size * response


def table(size, zeta, vset_step=None, end=15e-6):
    t = np.arange(0, end + 1e-12, 2e-9)
    # The loop comes up from TXEN well before the window that sets P_before.
    power = np.where(t < STEP - 1.5e-6, BEFORE + 3.0, BEFORE) + second_order(t, size, zeta)
    if vset_step is None:
        vset_step = math.copysign(0.08, size)
    vset = edge(t, STEP, 0.58, 0.58 + vset_step)
    return {"time": t, "env": power_to_env(power), "vset": vset}


def overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


@pytest.mark.parametrize("size", [1.0, -1.0])
def test_underdamped_step(size):
    result = dict(step.measure(table(size, 0.5)))
    assert result["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.1)
    assert result["step_db"] == pytest.approx(size, abs=1e-3)


def test_overshoot_is_a_share_of_the_step():
    result = dict(step.measure(table(0.5, 0.3)))
    assert result["overshoot_pct"] == pytest.approx(overshoot(0.3), abs=0.1)
    assert result["step_db"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("size", [1.0, -1.0])
def test_no_overshoot(size):
    result = dict(step.measure(table(size, 1.0)))
    assert result["overshoot_pct"] == 0.0


def test_no_vset_step():
    with pytest.raises(MeasureError, match="no VSET step"):
        step.measure(table(1.0, 0.5, vset_step=0.0))


def test_output_against_the_step():
    with pytest.raises(MeasureError, match="no usable step"):
        step.measure(table(-1.0, 0.5, vset_step=0.08))


def test_step_too_late():
    data = table(1.0, 0.5, end=STEP + 0.5e-6)
    with pytest.raises(MeasureError, match="both sides"):
        step.measure(data)
