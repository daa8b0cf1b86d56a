import math

import numpy as np
import pytest

from measure import detstep
from measure.wrdata import MeasureError

UP = 1.0e-6
DOWN = 2.5e-6
END = 4.0e-6
LOW_VA = 0.1
HIGH_VA = 0.6
CARRIER = 1.8e9


def table(tau_up, tau_down, ripple=0.05, step=25e-12, high=HIGH_VA, lvl_high=-1.0):
    """va follows each lvl step 5 ns after the ramp starts, with its own time constant."""
    t = np.arange(0, END + step / 2, step)
    lvl = (-16.0 + (lvl_high + 16.0) * np.clip((t - UP) / 10e-9, 0, 1)
           - (lvl_high + 16.0) * np.clip((t - DOWN) / 10e-9, 0, 1))
    va = np.full_like(t, LOW_VA)
    rising = (t >= UP + 5e-9) & (t < DOWN + 5e-9)
    va[rising] = high + (LOW_VA - high) * np.exp(-(t[rising] - UP - 5e-9) / tau_up)
    at_down = high + (LOW_VA - high) * math.exp(-(DOWN - UP) / tau_up)
    falling = t >= DOWN + 5e-9
    va[falling] = LOW_VA + (at_down - LOW_VA) * np.exp(-(t[falling] - DOWN - 5e-9) / tau_down)
    va += ripple * np.sin(2 * math.pi * CARRIER * t)
    return {"time": t, "va": va, "lvl": lvl}


def ten_ninety(tau):
    return tau * math.log(9) * 1e6


def test_down_step_slower():
    result = dict(detstep.measure(table(40e-9, 120e-9)))
    assert result["t1090_up_us"] == pytest.approx(ten_ninety(40e-9), rel=0.01)
    assert result["t1090_down_us"] == pytest.approx(ten_ninety(120e-9), rel=0.01)
    assert result["t1090_us"] == result["t1090_down_us"]


def test_up_step_slower():
    result = dict(detstep.measure(table(150e-9, 60e-9)))
    assert result["t1090_up_us"] == pytest.approx(ten_ninety(150e-9), rel=0.01)
    assert result["t1090_down_us"] == pytest.approx(ten_ninety(60e-9), rel=0.01)
    assert result["t1090_us"] == result["t1090_up_us"]


def test_ripple_is_rejected():
    # Carrier ripple of a fifth of the step, which would move the raw 10% and
    # 90% crossings by tens of ns.
    result = dict(detstep.measure(table(80e-9, 80e-9, ripple=0.1)))
    assert result["t1090_up_us"] == pytest.approx(ten_ninety(80e-9), rel=0.01)
    assert result["t1090_down_us"] == pytest.approx(ten_ninety(80e-9), rel=0.01)


def test_no_level_step():
    data = table(40e-9, 120e-9)
    data["lvl"] = np.full_like(data["time"], -16.0)
    with pytest.raises(MeasureError, match="no step"):
        detstep.measure(data)


def test_up_step_only():
    data = table(40e-9, 120e-9)
    data["lvl"] = np.maximum.accumulate(data["lvl"])
    with pytest.raises(MeasureError, match="one step up then one down"):
        detstep.measure(data)


def test_detector_does_not_respond():
    with pytest.raises(MeasureError, match="moves only"):
        detstep.measure(table(40e-9, 120e-9, ripple=0.0, high=LOW_VA))

