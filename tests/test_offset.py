import math

import numpy as np
import pytest

from measure import offset
from measure.wrdata import MeasureError
from synth import case, figures, run_module, write_wrdata

PLATEAU = 0.3e-6
RAMP = 10e-9
LEVELS = [-19, -17, -15, -13, -11]
WIDE = [-21, -19, -17, -15, -13, -11, -9]
FLOOR = 0.05
SCALE = 0.075
VSET = 0.125


def square_law(level):
    """V_A of a square-law detector, 125 mV and 17.3 mV/dB at -15 dBm."""
    return FLOOR + SCALE * 10 ** ((level + 15) / 10)


def level_of(va):
    return -15 + 10 * math.log10((va - FLOOR) / SCALE)


def trace(levels=LEVELS, va_at=square_law, difference=0.0, vset=VSET, tau=15e-9, drifting=()):
    """Plateaus in the order given; V_A settles into each with time constant tau, and on the
    levels in drifting it keeps rising by 4 dB/us."""
    times, points = [], []
    for index, level in enumerate(levels):
        start = index * (PLATEAU + RAMP)
        times += [start, start + PLATEAU]
        points += [level, level]
    t = np.unique(np.concatenate((np.arange(0, times[-1], 1e-9), times)))
    lvl = np.interp(t, times, points)

    va = np.full_like(t, va_at(levels[0]))
    for index, level in enumerate(levels[1:], start=1):
        start = index * (PLATEAU + RAMP)
        before = va_at(levels[index - 1])
        after = t >= start
        va[after] = va_at(level) + (before - va_at(level)) * np.exp(-(t[after] - start) / tau)

    for index, level in enumerate(levels):
        if level in drifting:
            start = index * (PLATEAU + RAMP)
            inside = (t >= start) & (t <= start + PLATEAU)
            slope = (va_at(level + 0.01) - va_at(level - 0.01)) / 0.02
            va[inside] += slope * 4e6 * (t[inside] - start)

    inp = np.full_like(t, 0.78)
    return {"time": t, "lvl": lvl, "va": va, "inp": inp, "inn": inp + difference,
            "vset": np.full_like(t, vset)}


def result(table):
    return dict(offset.measure(table))


def test_nominal_curve_at_its_set_point():
    values = result(trace())
    assert values["err_db"] == pytest.approx(0.0, abs=2e-3)
    assert values["va_m15dbm_mv"] == pytest.approx(125.0, abs=0.05)
    assert values["slope_mv_per_db"] == pytest.approx(SCALE * math.log(10) / 10 * 1e3, rel=2e-3)
    assert values["int_offset_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("difference", [-0.020, -0.004, 0.006, 0.030])
def test_integrator_offset_moves_the_target_with_its_sign(difference):
    values = result(trace(difference=difference))
    assert values["int_offset_mv"] == pytest.approx(difference * 1e3, abs=1e-6)
    assert values["err_db"] == pytest.approx(level_of(VSET + difference) + 15, abs=0.02)


@pytest.mark.parametrize("shift", [-3.6, -1.3, 0.7, 2.9])
def test_detector_offset_between_plateaus(shift):
    # A detector shift of shift dB moves the loop's level the other way
    values = result(trace(va_at=lambda level: square_law(level + shift)))
    assert values["err_db"] == pytest.approx(-shift, abs=0.02)


@pytest.mark.parametrize("shift, miss", [(-1.7, 1.0), (-1.3, 0.0), (1.3, 0.0), (1.7, 1.0)])
def test_miss_counts_either_side(shift, miss):
    values = result(trace(va_at=lambda level: square_law(level + shift)))
    assert values["miss_1p5db"] == miss


def test_cubic_beats_a_straight_line_between_plateaus():
    # Linear interpolation misses this point by about 0.1 dB
    values = result(trace(vset=square_law(-16.0)))
    assert values["err_db"] == pytest.approx(-1.0, abs=0.01)


def test_plateaus_in_falling_order():
    falling = result(trace(levels=LEVELS[::-1], difference=0.004))
    rising = result(trace(levels=LEVELS, difference=0.004))
    assert falling["err_db"] == pytest.approx(rising["err_db"], abs=1e-3)


def test_target_above_the_plateaus_fails():
    with pytest.raises(MeasureError, match="outside"):
        offset.measure(trace(vset=square_law(-10.5)))


def test_target_below_the_plateaus_fails():
    with pytest.raises(MeasureError, match="outside"):
        offset.measure(trace(vset=square_law(-19.5)))


@pytest.mark.parametrize("shift", [-3.8, 3.8])
def test_error_near_the_ends_of_the_range(shift):
    values = result(trace(va_at=lambda level: square_law(level + shift)))
    assert values["err_db"] == pytest.approx(-shift, abs=0.03)


def test_wider_range_gives_the_same_error():
    narrow = result(trace(difference=0.004))
    wide = result(trace(levels=WIDE, difference=0.004))
    assert wide["err_db"] == pytest.approx(narrow["err_db"], abs=1e-6)


def test_falling_va_fails():
    def bent(level):
        return square_law(-15.5 if level == -13 else level)
    with pytest.raises(MeasureError, match="does not rise"):
        offset.measure(trace(va_at=bent))


def test_plateau_still_settling_fails():
    with pytest.raises(MeasureError, match="still moves"):
        offset.measure(trace(drifting=LEVELS))


def test_drifting_plateau_far_from_the_figures_is_ignored():
    values = result(trace(levels=WIDE, drifting=(-9,)))
    assert values["err_db"] == pytest.approx(0.0, abs=2e-3)


@pytest.mark.parametrize("drifting", [-19, -17, -13, -11])
def test_drifting_plateau_next_to_a_figure_fails(drifting):
    with pytest.raises(MeasureError, match=f"{drifting:+d} dBm still moves"):
        offset.measure(trace(drifting=(drifting,)))


def test_too_few_plateaus_fails():
    with pytest.raises(MeasureError, match="plateaus"):
        offset.measure(trace(levels=[-17, -15, -13]))


def test_moving_vset_fails():
    table = trace()
    table["vset"] = table["vset"] + 1e-3 * table["time"] / table["time"][-1]
    with pytest.raises(MeasureError, match="VSET"):
        offset.measure(table)


def test_command_line(tmp_path):
    path = write_wrdata(tmp_path / "offset15.txt", trace(difference=0.004))
    done = run_module("offset", "--file", path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"err_db", "miss_1p5db", "va_m15dbm_mv", "int_offset_mv",
                           "slope_mv_per_db"}
    assert values["int_offset_mv"] == pytest.approx(4.0, abs=1e-4)


@pytest.mark.parametrize("name", ["offset_garbled.txt", "offset_missing_column.txt",
                                  "empty.txt", "header_only.txt"])
def test_bad_input_fails(name):
    done = run_module("offset", "--file", case(name))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    done = run_module("offset", "--file", str(tmp_path / "absent.txt"))
    assert done.returncode != 0
    assert done.stdout == ""
