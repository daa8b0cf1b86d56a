import numpy as np
import pytest

from measure import drift
from measure.wrdata import MeasureError
from synth import figures, run_module, write_wrdata

PLATEAU = 0.4e-6
RAMP = 10e-9
SWEEP = [-17, -16, -15, -14, -13, -2, -1, 0, 1, 2]


def room(level):
    """Adder output at 27 C: slope 0.06 + 0.002 L V/dB, so 60 mV/dB at 0 dBm and 30 at -15."""
    return 0.6 + 0.06 * level + 0.001 * level**2


def slope(level):
    return 0.06 + 0.002 * level


def trace(levels, va_at, plateau=PLATEAU, tau=20e-9):
    """lvl and va for plateaus in order; va settles into each one with time constant tau."""
    times, lvl_points = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        start = index * (plateau + RAMP)
        times += [start, start + plateau]
        lvl_points += [level, level]
    t = np.unique(np.concatenate((np.arange(0, times[-1], 1e-9), times)))
    lvl = np.interp(t, times, lvl_points)

    va = np.full_like(t, va_at(levels[0]))
    for index, level in enumerate(levels[1:], start=1):
        start = index * (plateau + RAMP)
        previous = va_at(levels[index - 1])
        after = t >= start
        va[after] = va_at(level) + (previous - va_at(level)) * np.exp(-(t[after] - start) / tau)
    return {"time": t, "va": va, "lvl": lvl}


def hot_or_cold(shift):
    """A temperature whose drift is shift[L] dB at the two points, and whose own slope differs."""
    def va_at(level):
        if level in shift:
            return room(level) + shift[level] * slope(level)
        return 1.3 * room(level)
    return va_at


def tables(cold, hot, levels=SWEEP):
    return {"m40": ("m40", trace(levels, hot_or_cold(cold))),
            "p27": ("p27", trace(levels, room)),
            "p85": ("p85", trace(levels, hot_or_cold(hot)))}


def test_hot_worse_at_0dbm_cold_worse_at_m15dbm():
    result = dict(drift.measure(tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5})))
    assert result["drift_0dbm_db"] == pytest.approx(-0.4, abs=2e-3)
    assert result["drift_m15dbm_db"] == pytest.approx(-1.2, abs=2e-3)
    assert result["drift_0dbm_m40_db"] == pytest.approx(0.3, abs=2e-3)
    assert result["drift_0dbm_p85_db"] == pytest.approx(-0.4, abs=2e-3)
    assert result["drift_m15dbm_m40_db"] == pytest.approx(-1.2, abs=2e-3)
    assert result["drift_m15dbm_p85_db"] == pytest.approx(0.5, abs=2e-3)


def test_cold_worse_at_0dbm_hot_worse_at_m15dbm():
    result = dict(drift.measure(tables(cold={0: -0.45, -15: 0.1}, hot={0: 0.2, -15: 0.9})))
    assert result["drift_0dbm_db"] == pytest.approx(-0.45, abs=2e-3)
    assert result["drift_m15dbm_db"] == pytest.approx(0.9, abs=2e-3)


def test_positive_worst_keeps_its_sign():
    result = dict(drift.measure(tables(cold={0: 0.35, -15: -0.2}, hot={0: -0.1, -15: 1.1})))
    assert result["drift_0dbm_db"] == pytest.approx(0.35, abs=2e-3)
    assert result["drift_m15dbm_db"] == pytest.approx(1.1, abs=2e-3)


def test_crossing_a_needed_level_on_a_ramp():
    # The last ramp passes exactly through -16, -14 and 0 dBm on single samples.
    levels = SWEEP + [-18]
    result = dict(drift.measure(tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5},
                                       levels=levels)))
    assert result["drift_0dbm_db"] == pytest.approx(-0.4, abs=2e-3)


def test_missing_plateau():
    levels = [level for level in SWEEP if level != -14]
    with pytest.raises(MeasureError, match="-14 dBm"):
        drift.measure(tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5}, levels=levels))


def test_cold_and_hot_need_only_the_two_points():
    data = tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5})
    short = [-16, -15, -1, 0]
    data["m40"] = ("m40", trace(short, hot_or_cold({0: 0.3, -15: -1.2})))
    data["p85"] = ("p85", trace(short, hot_or_cold({0: -0.4, -15: 0.5})))
    result = dict(drift.measure(data))
    assert result["drift_0dbm_db"] == pytest.approx(-0.4, abs=2e-3)
    assert result["drift_m15dbm_db"] == pytest.approx(-1.2, abs=2e-3)


def test_room_needs_its_slope_plateaus():
    data = tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5})
    data["p27"] = ("p27", trace([-16, -15, -14, -1, 0], room))
    with pytest.raises(MeasureError, match="p27: no plateau .* at \\+1 dBm"):
        drift.measure(data)


def test_mean_over_the_end_of_a_long_lead_in():
    # The -16 dBm lead-in lasts 0.8 us and is 30 mV high until 0.5 us: only its last
    # 0.2 us count, so the room slope at -15 dBm is unchanged.
    data = tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5})
    levels = [-16, -15, -14, -1, 0, 1]
    table = trace(levels, room)
    lead = 0.4e-6
    early = table["time"] < lead
    t = np.concatenate((table["time"][early], table["time"] + lead))
    va = np.concatenate((table["va"][early], table["va"]))
    lvl = np.concatenate((table["lvl"][early], table["lvl"]))
    va = va + np.where(t < 0.5e-6, 0.03, 0.0)
    data["p27"] = ("p27", {"time": t, "va": va, "lvl": lvl})
    result = dict(drift.measure(data))
    assert result["drift_m15dbm_db"] == pytest.approx(-1.2, abs=2e-3)


def test_repeated_plateau():
    levels = SWEEP + [-15]
    with pytest.raises(MeasureError, match="2 plateaus at -15 dBm"):
        drift.measure(tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5}, levels=levels))


def test_plateaus_too_short():
    data = tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5})
    data["p27"] = ("p27", trace(SWEEP, room, plateau=0.05e-6))
    with pytest.raises(MeasureError, match="no plateau"):
        drift.measure(data)


def test_flat_detector():
    data = tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5})
    data["p27"] = ("p27", trace(SWEEP, lambda level: 0.5))
    with pytest.raises(MeasureError, match="not positive"):
        drift.measure(data)


def test_cli_reads_three_files(tmp_path):
    for temp, (_, table) in tables(cold={0: 0.3, -15: -1.2}, hot={0: -0.4, -15: 0.5}).items():
        write_wrdata(tmp_path / f"drift_{temp}.txt", table)
    done = run_module("drift", env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["drift_0dbm_db"] == pytest.approx(-0.4, abs=2e-3)
    assert result["drift_m15dbm_db"] == pytest.approx(-1.2, abs=2e-3)
