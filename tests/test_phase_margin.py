import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import phase_margin
from measure.wrdata import MeasureError
from synth import case, figures, run_module, write_wrdata


def ratio(f, gain, poles):
    value = np.full(np.shape(f), gain, dtype=complex)
    for pole in poles:
        value = value / (1 + 1j * np.asarray(f) / pole)
    return value


def analytic(gain, poles):
    crossover = brentq(lambda f: abs(ratio(f, gain, poles)) - 1, 1.0, 1e10)
    return crossover, 180 + math.degrees(np.angle(ratio(crossover, gain, poles)))


def table(gain, poles, start=10.0, stop=1e9, per_decade=20):
    f = np.logspace(math.log10(start), math.log10(stop),
                    int(round(per_decade * math.log10(stop / start))) + 1)
    value = ratio(f, gain, poles)
    return {"frequency": f, "tre": value.real, "tim": value.imag}


@pytest.mark.parametrize("name", ["ac_two_pole.txt", "ac_two_pole_scale.txt",
                                  "ac_two_pole_noss.txt"])
def test_ngspice_two_pole(name):
    # Gain 1000 with poles at 1 kHz and 2 MHz, swept by ngspice at 20 points a decade.
    done = run_module("phase_margin", case(name))
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    crossover, margin = analytic(1000, [1e3, 2e6])
    assert result["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert result["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_two_pole_low_margin():
    crossover, margin = analytic(1e4, [100.0, 300e3])
    result = dict(phase_margin.measure(table(1e4, [100.0, 300e3])))
    assert margin < 45
    assert result["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert result["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=2e-3)
    lowest = 20 * math.log10(abs(ratio(10.0, 1e4, [100.0, 300e3])))
    assert result["dc_gain_db"] == pytest.approx(lowest, abs=1e-3)


def test_phase_past_180_reads_negative():
    crossover, margin = analytic(1e4, [1e3, 50e3, 100e3])
    margin -= 360 * (margin > 0)
    result = dict(phase_margin.measure(table(1e4, [1e3, 50e3, 100e3], per_decade=50)))
    assert margin < 0
    assert result["pm_deg"] == pytest.approx(margin, abs=0.2)


def integrator_loop(f, rc=1.06e-6):
    """Op-amp gain times the high-pass feedback factor of R_int and C_int."""
    high_pass = 2j * math.pi * np.asarray(f) * rc
    return ratio(f, 1e4, [1e3, 30e6]) * high_pass / (1 + high_pass)


def test_integrator_leads_at_low_frequency():
    # T leads by up to 90 deg at the bottom of the sweep, so it is not real there.
    f = np.logspace(3, 9, 301)
    value = integrator_loop(f)
    result = dict(phase_margin.measure({"frequency": f, "tre": value.real, "tim": value.imag}))
    crossover = brentq(lambda x: abs(integrator_loop(x)) - 1, 1e6, 1e9)
    margin = 180 + math.degrees(np.angle(integrator_loop(crossover)))
    assert result["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.05)


def test_negative_return_ratio():
    data = table(1000, [1e3, 2e6])
    data["tre"], data["tim"] = -data["tre"], -data["tim"]
    with pytest.raises(MeasureError, match="positive real"):
        phase_margin.measure(data)


def test_gain_below_one():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin.measure(table(0.5, [1e3]))


def test_no_crossover():
    with pytest.raises(MeasureError, match="no crossover"):
        phase_margin.measure(table(1000, [1e3, 2e6], stop=100e3))


def test_complex_vector_instead_of_parts():
    done = run_module("phase_margin", case("ac_two_pole_complex.txt"))
    assert done.returncode != 0
    assert "missing column tre, tim" in done.stderr


def test_phase_lead_at_crossover_fails():
    # A right-half-plane pole pair turns the phase upwards before crossover.
    f = np.logspace(3, 9, 301)
    value = 1e4 / (1 + 1j * f / 1e3) / (1 - 1j * f / 2e5) ** 2
    with pytest.raises(MeasureError, match="not a stable loop"):
        phase_margin.measure({"frequency": f, "tre": value.real, "tim": value.imag})


def points_run(tmp_path, *points):
    args = []
    for name, gain, poles in points:
        args.append(f"{name}={write_wrdata(tmp_path / f'{name}.txt', table(gain, poles))}")
    return run_module("phase_margin", *args)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_margin_of_several_points(tmp_path, order):
    low = ("low", 1e4, [100.0, 300e3])
    high = ("high", 1000, [1e3, 2e6])
    done = points_run(tmp_path, *[low, high][::order])
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    low_crossover, low_margin = analytic(1e4, [100.0, 300e3])
    _, high_margin = analytic(1000, [1e3, 2e6])
    assert low_margin < high_margin - 20
    assert result["pm_deg"] == pytest.approx(low_margin, abs=0.1)
    assert result["pm_low_deg"] == pytest.approx(low_margin, abs=0.1)
    assert result["pm_high_deg"] == pytest.approx(high_margin, abs=0.05)
    assert result["ugf_low_mhz"] == pytest.approx(low_crossover / 1e6, rel=2e-3)
    assert result["dc_gain_high_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("bad, message", [("does_not_exist.txt", "cannot read"),
                                          ("ac_garbled.txt", "txt:3: ")])
def test_bad_point_fails_all(tmp_path, bad, message):
    good = write_wrdata(tmp_path / "good.txt", table(1000, [1e3, 2e6]))
    done = run_module("phase_margin", f"good={good}", f"bad={case(bad)}")
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""


def test_point_without_crossover_is_named(tmp_path):
    good = write_wrdata(tmp_path / "good.txt", table(1000, [1e3, 2e6]))
    flat = write_wrdata(tmp_path / "flat.txt", table(1000, [1e3, 2e6], stop=100e3))
    done = run_module("phase_margin", f"good={good}", f"flat={flat}")
    assert done.returncode != 0
    assert "flat.txt: no crossover" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("args", [["a.txt", "b.txt"], ["one=a.txt", "one=b.txt"],
                                  ["One=a.txt", "two=b.txt"]])
def test_points_need_distinct_names(args):
    done = run_module("phase_margin", *args)
    assert done.returncode != 0
    assert done.stdout == ""
