import math

import numpy as np
import pytest

from measure import loop
from measure.wrdata import MeasureError
from synth import case, edge, figures, power_to_env, run_module, write_wrdata

VDD = 3.3
EDGE = 1e-6
EDGE_50 = EDGE + 5e-9  # 50% point of the 10 ns TXEN edge


def table(t, power, vdd=VDD, vapc=None, gate=None):
    txen = edge(t, EDGE, 0.0, vdd)
    if vapc is None:
        vapc = np.where(t > EDGE_50, 0.8 + 0.2 * (t - EDGE_50) / 1e-6, 0.0)
    if gate is None:
        gate = np.where(t > EDGE_50, 2.6, 0.0)
    return {"time": t, "env": power_to_env(power), "vapc": vapc, "txen": txen, "gate": gate}


def first_order(target, start, tau, end=15e-6, step=5e-9):
    t = np.arange(0, end + step / 2, step)
    rise = np.exp(-np.clip(t - EDGE_50, 0, None) / tau)
    power = np.where(t > EDGE_50, target + (start - target) * rise, -44.0)
    return t, power


def knots(points, end=15e-6):
    """Piecewise-linear PA output through (time after the edge, dBm) points."""
    t = np.unique(np.concatenate((np.arange(0, end + 1e-9, 10e-9),
                                  [EDGE_50 + x for x, _ in points])))
    power = np.interp(t - EDGE_50, [x for x, _ in points], [p for _, p in points])
    return t, np.where(t > EDGE_50, power, -44.0)


def test_first_order_settle():
    t, power = first_order(23.0, 5.0, 1e-6)
    result = dict(loop.measure(table(t, power), 23.0, VDD))
    assert result["settle_us"] == pytest.approx(math.log(18), abs=2e-3)
    assert result["pout_err_db"] == pytest.approx(0.0, abs=1e-3)
    assert result["excursion_db"] == 0.0


def test_settle_scales_with_time_constant():
    t, power = first_order(15.0, 5.0, 2e-6)
    result = dict(loop.measure(table(t, power), 15.0, VDD))
    assert result["settle_us"] == pytest.approx(2 * math.log(10), abs=2e-3)


def test_last_entry_after_overshoot():
    # Rises through the band, peaks 1.6 dB high, falls back in and holds +0.3 dB.
    t, power = knots([(0, 5.0), (2e-6, 24.6), (4e-6, 23.3), (14e-6, 23.3)])
    result = dict(loop.measure(table(t, power), 23.0, VDD))
    assert result["settle_us"] == pytest.approx(2 + 2 * 0.6 / 1.3, abs=1e-3)
    assert result["excursion_db"] == pytest.approx(1.6, abs=1e-6)
    assert result["pout_err_db"] == pytest.approx(0.3, abs=1e-6)


def test_error_below_target_is_negative():
    t, power = knots([(0, 5.0), (3e-6, 28.5), (14e-6, 28.5)])
    result = dict(loop.measure(table(t, power), 29.0, VDD))
    assert result["pout_err_db"] == pytest.approx(-0.5, abs=1e-6)
    assert result["excursion_db"] == 0.0
    assert result["settle_us"] == pytest.approx(3 * 23.0 / 23.5, abs=1e-3)


def test_final_mean_is_time_weighted():
    # 1000 samples over the first 0.1 us of the window and ten over the rest:
    # a plain sample mean would read about 0.5 dB.
    end = 15e-6
    t = np.concatenate((np.arange(0, end - 1e-6, 10e-9),
                        np.linspace(end - 1e-6, end - 0.9e-6, 1000)[:-1],
                        np.linspace(end - 0.9e-6, end, 10)))
    power = np.interp(t, [0, EDGE_50, 3e-6, end - 1e-6, end - 0.9e-6, end],
                      [-44.0, 5.0, 23.0, 24.0, 23.0, 23.0])
    result = dict(loop.measure(table(t, power), 23.0, VDD))
    assert result["pout_err_db"] == pytest.approx(0.05, abs=1e-6)


def test_pedestal_and_gate_are_taken_after_the_edge():
    t, power = first_order(23.0, 5.0, 1e-6)
    gate = np.where(t < EDGE, 3.2, 2.6)  # high before TXEN, ignored
    result = dict(loop.measure(table(t, power, gate=gate), 23.0, VDD))
    assert result["pedestal_v"] == pytest.approx(0.9, abs=1e-6)
    assert result["gate_margin_v"] == pytest.approx(0.7, abs=1e-6)


def test_never_settles_gives_a_lower_bound(tmp_path):
    t, power = knots([(0, 5.0), (3e-6, 24.5), (14e-6, 24.5)])
    path = write_wrdata(tmp_path / "loop.txt", table(t, power))
    done = run_module("loop", "--target", "23", "--vdd", "3.3", "--file", path)
    assert done.returncode == 0
    assert "lower bound" in done.stderr
    assert figures(done.stdout)["settle_us"] == pytest.approx((t[-1] - EDGE_50) * 1e6, abs=1e-5)


def test_ngspice_case():
    # First-order settle from 5 to 23 dBm with a 1 us RC, written by ngspice.
    done = run_module("loop", "--target", "23", "--vdd", "3.3", "--file", case("loop_rc.txt"))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["settle_us"] == pytest.approx(math.log(18), rel=2e-3)
    assert result["pout_err_db"] == pytest.approx(-18 * (math.exp(-5.995) - math.exp(-6.995)),
                                                  abs=1e-3)
    assert result["pedestal_v"] == pytest.approx(0.8 + 0.3 * (1 - math.exp(-0.5)), abs=1e-4)


def test_vdd_from_signoff(tmp_path):
    t, power = first_order(23.0, 5.0, 1e-6)
    write_wrdata(tmp_path / "loop.txt", table(t, power, vdd=3.0))
    done = run_module("loop", "--target", "23",
                      env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.0"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["gate_margin_v"] == pytest.approx(0.4, abs=1e-6)


def test_vdd_is_required(tmp_path):
    t, power = first_order(23.0, 5.0, 1e-6)
    write_wrdata(tmp_path / "loop.txt", table(t, power))
    done = run_module("loop", "--target", "23", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert "VDD" in done.stderr
    assert done.stdout == ""


# TXEN AND RUN LENGTH

def test_no_txen_edge():
    t, power = first_order(23.0, 5.0, 1e-6)
    data = table(t, power)
    data["txen"] = np.zeros_like(t)
    with pytest.raises(MeasureError, match="never rises"):
        loop.measure(data, 23.0, VDD)


def test_txen_high_from_the_start():
    t, power = first_order(23.0, 5.0, 1e-6)
    data = table(t, power)
    data["txen"] = np.full_like(t, VDD)
    with pytest.raises(MeasureError, match="never rises"):
        loop.measure(data, 23.0, VDD)


def test_txen_falls_again():
    t, power = first_order(23.0, 5.0, 1e-6)
    data = table(t, power)
    data["txen"] = data["txen"] - edge(t, 10e-6, 0.0, VDD)
    with pytest.raises(MeasureError, match="falls again"):
        loop.measure(data, 23.0, VDD)


def test_txen_below_supply():
    t, power = first_order(23.0, 5.0, 1e-6)
    with pytest.raises(MeasureError, match="below 90%"):
        loop.measure(table(t, power, vdd=1.8), 23.0, VDD)


def test_run_too_short():
    t, power = first_order(23.0, 5.0, 1e-6, end=1.8e-6)
    with pytest.raises(MeasureError, match="too short"):
        loop.measure(table(t, power), 23.0, VDD)


def test_envelope_not_positive():
    t, power = first_order(23.0, 5.0, 1e-6)
    data = table(t, power)
    data["env"][t > 5e-6] = 0.0
    with pytest.raises(MeasureError, match="zero or negative"):
        loop.measure(data, 23.0, VDD)
