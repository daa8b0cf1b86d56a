import numpy as np
import pytest

from measure import offset_point
from measure.wrdata import MeasureError
from synth import case, figures, run_module, write_wrdata

VSET = 0.127
LENGTH = 1.2e-6


def trace(va_end=0.131, difference=0.0, vset=VSET, tau=0.1e-6, level=-15.0, drift=0.0):
    """V_A rising into va_end with time constant tau, then drift in V/s on top."""
    t = np.arange(0, LENGTH + 0.5e-9, 1e-9)
    va = va_end - (va_end - 0.058) * np.exp(-t / tau) + drift * t
    inp = np.full_like(t, 0.758)
    return {"time": t, "lvl": np.full_like(t, level), "va": va, "inp": inp,
            "inn": inp + difference, "vset": np.full_like(t, vset)}


def result(table):
    return dict(offset_point.measure(table))


def test_settled_point():
    values = result(trace())
    assert values["va_m15dbm_mv"] == pytest.approx(131.0, abs=1e-3)
    assert values["int_offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["offset_mv"] == pytest.approx(4.0, abs=1e-3)


@pytest.mark.parametrize("va_end, difference, expected", [
    (0.1290, -0.0020, 4.0), (0.1290, 0.0020, 0.0), (0.1250, 0.0015, -3.5), (0.1310, -0.0005, 4.5)])
def test_integrator_difference_enters_with_its_sign(va_end, difference, expected):
    values = result(trace(va_end=va_end, difference=difference))
    assert values["int_offset_mv"] == pytest.approx(difference * 1e3, abs=1e-6)
    assert values["offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_vset_is_the_reference():
    low = result(trace(vset=0.120))
    high = result(trace(vset=0.130))
    assert low["offset_mv"] - high["offset_mv"] == pytest.approx(10.0, abs=1e-6)


def test_still_settling_fails():
    with pytest.raises(MeasureError, match="still moves"):
        offset_point.measure(trace(tau=0.3e-6))


@pytest.mark.parametrize("drift", [-2e3, 2e3])
def test_drift_of_either_sign_fails(drift):
    with pytest.raises(MeasureError, match="still moves"):
        offset_point.measure(trace(drift=drift))


def test_other_level_fails():
    with pytest.raises(MeasureError, match="RF level"):
        offset_point.measure(trace(level=-13.0))


def test_moving_vset_fails():
    table = trace()
    table["vset"] = table["vset"] + 1e-3 * table["time"] / LENGTH
    with pytest.raises(MeasureError, match="VSET"):
        offset_point.measure(table)


def test_short_run_fails():
    table = {name: values[:150] for name, values in trace().items()}
    with pytest.raises(MeasureError, match="too short"):
        offset_point.measure(table)


def test_command_line(tmp_path):
    path = write_wrdata(tmp_path / "offset_point.txt", trace(difference=0.001))
    done = run_module("offset_point", "--file", path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(values) == {"va_m15dbm_mv", "int_offset_mv", "offset_mv"}
    assert values["offset_mv"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("name", ["offset_garbled.txt", "offset_missing_column.txt",
                                  "empty.txt", "header_only.txt"])
def test_bad_input_fails(name):
    done = run_module("offset_point", "--file", case(name))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    done = run_module("offset_point", "--file", str(tmp_path / "absent.txt"))
    assert done.returncode != 0
    assert done.stdout == ""
