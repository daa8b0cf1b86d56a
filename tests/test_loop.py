import math

import numpy as np
import pytest

from measure import loop
from measure.wrdata import MeasureError, read
from synth import case, edge, figures, power_to_env, run_module, write_wrdata

VDD = 3.3
EDGE = 1e-6
EDGE_50 = EDGE + 5e-9  # 50% point of the 10 ns TXEN edge


def table(t, power, vdd=VDD, vapc=None, gate=None, en=None):
    txen = edge(t, EDGE, 0.0, vdd)
    if vapc is None:
        vapc = np.where(t > EDGE_50, 0.8 + 0.2 * (t - EDGE_50) / 1e-6, 0.0)
    if gate is None:
        gate = np.where(t > EDGE_50, 2.6, 0.0)
    if en is None:
        en = np.full_like(t, vdd)
    return {"time": t, "env": power_to_env(power), "vapc": vapc, "txen": txen, "gate": gate,
            "en": en}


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
    # First-order settle from 5 to 23 dBm with a 1 us RC, written by ngspice. EN falls at
    # 8.005 us, V_APC then decays with 100 ns and the PA output bumps 0.25 dB before it falls.
    done = run_module("loop", "--target", "23", "--vdd", "3.3",
                      "--file", case("loop_enoff_rc.txt"))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["settle_us"] == pytest.approx(math.log(18), rel=2e-3)
    assert result["pout_err_db"] == pytest.approx(-18 * (math.exp(-5.995) - math.exp(-6.995)),
                                                  abs=1e-3)
    assert result["pedestal_v"] == pytest.approx(0.8 + 0.3 * (1 - math.exp(-0.5)), abs=1e-4)
    vapc_at_fall = 0.8 + 0.3 * (1 - math.exp(-7))
    assert result["enoff_vapc_us"] == pytest.approx(0.1 * math.log(vapc_at_fall / 0.05),
                                                    abs=2e-3)
    assert result["enoff_rise_db"] == pytest.approx(0.25, abs=1e-3)


def test_en_column_is_required():
    done = run_module("loop", "--target", "23", "--vdd", "3.3", "--file", case("loop_rc.txt"))
    assert done.returncode != 0
    assert "missing column en" in done.stderr
    assert done.stdout == ""


def test_table_without_en_as_before():
    # The model and burst benches pass tables of their own, without EN.
    data = read(case("loop_rc.txt"), "time", ["env", "vapc", "txen", "gate"])
    result = dict(loop.measure(data, 23.0, VDD))
    assert result["settle_us"] == pytest.approx(math.log(18), rel=2e-3)
    assert result["pout_err_db"] == pytest.approx(-18 * (math.exp(-5.995) - math.exp(-6.995)),
                                                  abs=1e-3)
    assert "enoff_vapc_us" not in result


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


# EN

FALL = 12e-6
FALL_50 = FALL + 5e-9  # 50% point of the 10 ns EN edge


def en_falling(t, fall=FALL):
    return VDD - edge(t, fall, 0.0, VDD)


def vapc_decay(t, tau, start=0.9, fall=FALL_50):
    """V_APC at start until the EN fall, then an exponential decay with tau."""
    return np.where(t < EDGE_50, 0.0,
                    np.where(t < fall, start, start * np.exp(-np.clip(t - fall, 0, None) / tau)))


def switched_off(t, power, fall=FALL, tau=0.2e-6, floor=-40.0):
    """PA output that falls exponentially in dB to floor from 20 ns after the EN edge starts,
    a sample of the 10 ns grid, so the value at the fall is not interpolated into the decay."""
    start = fall + 20e-9
    at_start = np.interp(start, t, power)
    return np.where(t < start, power,
                    floor + (at_start - floor) * np.exp(-np.clip(t - start, 0, None) / tau))


def test_en_rising_before_or_with_txen_changes_nothing():
    t, power = first_order(23.0, 5.0, 1e-6)
    plain = dict(loop.measure(table(t, power), 23.0, VDD))
    for start in (0.2e-6, EDGE):
        woken = dict(loop.measure(table(t, power, en=edge(t, start, 0.0, VDD)), 23.0, VDD))
        assert woken == plain


def test_en_fall_ends_the_final_window():
    # +0.3 dB until the fall, then off: the window before the fall reads 0.3 dB.
    t, power = knots([(0, 5.0), (3e-6, 23.3), (14e-6, 23.3)])
    data = table(t, switched_off(t, power), vapc=vapc_decay(t, 0.2e-6), en=en_falling(t))
    result = dict(loop.measure(data, 23.0, VDD))
    assert result["pout_err_db"] == pytest.approx(0.3, abs=1e-6)
    assert result["settle_us"] == pytest.approx(3 * 17.0 / 18.3, abs=1e-3)
    assert result["excursion_db"] == pytest.approx(0.3, abs=1e-6)
    assert result["enoff_vapc_us"] == pytest.approx(0.2 * math.log(0.9 / 0.05), abs=1e-3)
    assert result["enoff_rise_db"] == 0.0


def test_window_moves_with_the_fall():
    # The level steps from 23.2 to 23.6 dB at 10 us: a fall at 10.505 us reads 0.495 us of
    # the first level and 0.505 us of the second, and a fall at 12.005 us the second alone.
    t, power = knots([(0, 5.0), (3e-6, 23.2), (8.99e-6, 23.2), (9e-6, 23.6), (14e-6, 23.6)])
    for fall, error in ((10.5e-6, 0.2 * 0.495 + 0.6 * 0.505), (12e-6, 0.6)):
        data = table(t, switched_off(t, power, fall),
                     vapc=vapc_decay(t, 0.2e-6, fall=fall + 5e-9), en=en_falling(t, fall))
        result = dict(loop.measure(data, 23.0, VDD))
        assert result["pout_err_db"] == pytest.approx(error, abs=2e-3)


def test_excursion_after_the_fall_is_left_out():
    # A 1.5 dB bump after the fall counts as a rise at switch-off, not as loop excursion.
    t, power = knots([(0, 5.0), (3e-6, 23.0), (14e-6, 23.0)])
    start = FALL + 20e-9
    bumped = power + np.where((t > start) & (t < start + 0.2e-6),
                              1.5 * np.sin(np.pi * (t - start) / 0.2e-6), 0.0)
    data = table(t, bumped, vapc=vapc_decay(t, 0.1e-6), en=en_falling(t))
    result = dict(loop.measure(data, 23.0, VDD))
    assert result["excursion_db"] == pytest.approx(0.0, abs=1e-6)
    assert result["settle_us"] == pytest.approx(3 * 17.0 / 18.0, abs=1e-3)
    assert result["enoff_rise_db"] == pytest.approx(1.5, abs=1e-3)


def test_settling_is_judged_up_to_the_fall():
    # In the band before the fall and 40 dB down after it: settled, not a lower bound.
    t, power = knots([(0, 5.0), (2e-6, 22.5), (14e-6, 22.5)])
    data = table(t, switched_off(t, power), vapc=vapc_decay(t, 0.2e-6), en=en_falling(t))
    result = dict(loop.measure(data, 23.0, VDD))
    assert result["settle_us"] == pytest.approx(2 * 17.0 / 17.5, abs=1e-3)
    assert result["pout_err_db"] == pytest.approx(-0.5, abs=1e-6)


def test_not_settled_at_the_fall(tmp_path):
    t, power = knots([(0, 5.0), (3e-6, 24.5), (14e-6, 24.5)])
    data = table(t, switched_off(t, power), vapc=vapc_decay(t, 0.2e-6), en=en_falling(t))
    path = write_wrdata(tmp_path / "loop.txt", data)
    done = run_module("loop", "--target", "23", "--vdd", "3.3", "--file", path)
    assert done.returncode == 0, done.stderr
    assert "at the EN fall" in done.stderr
    assert figures(done.stdout)["settle_us"] == pytest.approx((FALL_50 - EDGE_50) * 1e6, abs=1e-3)


def test_vapc_off_time_scales_with_decay():
    t, power = first_order(29.0, 5.0, 0.5e-6)
    times = []
    for tau in (0.1e-6, 0.2e-6):
        data = table(t, switched_off(t, power), vapc=vapc_decay(t, tau, start=1.4),
                     en=en_falling(t))
        times.append(dict(loop.measure(data, 29.0, VDD))["enoff_vapc_us"])
    assert times[0] == pytest.approx(0.1 * math.log(28), abs=1e-3)
    assert times[1] == pytest.approx(0.2 * math.log(28), abs=1e-3)


def test_vapc_off_takes_the_last_time_above():
    # Below 50 mV at 0.2 us, back to 80 mV at 0.5 us and below for good at 0.8 us.
    t, power = first_order(29.0, 5.0, 0.5e-6)
    vapc = np.interp(t - FALL_50, [-20e-6, 0, 0.2e-6, 0.3e-6, 0.5e-6, 0.8e-6, 0.9e-6, 10e-6],
                     [1.4, 1.4, 0.05, 0.03, 0.08, 0.05, 0.01, 0.01])
    vapc = np.where(t < EDGE_50, 0.0, vapc)
    data = table(t, switched_off(t, power), vapc=vapc, en=en_falling(t))
    result = dict(loop.measure(data, 29.0, VDD))
    assert result["enoff_vapc_us"] == pytest.approx(0.8, abs=1e-3)


def test_vapc_stays_up():
    t, power = first_order(29.0, 5.0, 0.5e-6)
    data = table(t, power, vapc=vapc_decay(t, 10e-6, start=1.4), en=en_falling(t))
    with pytest.raises(MeasureError, match="never below 50 mV"):
        loop.measure(data, 29.0, VDD)


def test_power_rising_after_the_fall():
    # The PA output climbs 0.4 dB in 50 ns after the fall and holds it before it switches off.
    t, power = first_order(29.0, 5.0, 0.5e-6)
    off = switched_off(t, power, fall=FALL + 0.1e-6)
    climb = 0.4 * np.clip((t - FALL - 20e-9) / 50e-9, 0, 1) * (t < FALL + 0.12e-6)
    data = table(t, off + climb, vapc=vapc_decay(t, 0.2e-6), en=en_falling(t))
    result = dict(loop.measure(data, 29.0, VDD))
    assert result["enoff_rise_db"] == pytest.approx(0.4, abs=1e-3)


def test_en_falls_too_soon():
    t, power = first_order(23.0, 5.0, 1e-6)
    data = table(t, power, vapc=vapc_decay(t, 0.2e-6, fall=1.8e-6), en=en_falling(t, 1.8e-6))
    with pytest.raises(MeasureError, match="EN falls .* too short"):
        loop.measure(data, 23.0, VDD)


def test_en_rises_again():
    t, power = first_order(23.0, 5.0, 1e-6)
    en = en_falling(t) + edge(t, 13e-6, 0.0, VDD)
    data = table(t, power, vapc=vapc_decay(t, 0.2e-6), en=en)
    with pytest.raises(MeasureError, match="EN rises again"):
        loop.measure(data, 23.0, VDD)


def test_en_low_throughout():
    t, power = first_order(23.0, 5.0, 1e-6)
    with pytest.raises(MeasureError, match="EN is never high"):
        loop.measure(table(t, power, en=np.zeros_like(t)), 23.0, VDD)


def test_en_falls_before_txen():
    t, power = first_order(23.0, 5.0, 1e-6)
    with pytest.raises(MeasureError, match="EN is never high"):
        loop.measure(table(t, power, en=en_falling(t, 0.5e-6)), 23.0, VDD)
