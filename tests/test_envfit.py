import numpy as np
import pytest

from measure import envfit
from measure.envelope import agreement, model_vapc_max
from measure.wrdata import MeasureError, read
from tests.synth import case, run_module, write_wrdata

GAIN, RATIO, COUPLING = 4.2, 1.6, 0.85
LEVELS = [-28, -26, -24, -22, -20, -18, -16, -15, -14, -12, -10, -8, -7, -6, -4, -2, -1, 0]


# DETECTOR

def detector_run(tau=40e-9, temp=27.0, levels=LEVELS):
    """Level plateaus of 0.4 us with 10 ns ramps, V_A through three equal poles."""
    step = 1e-9
    t = np.arange(0, 0.6e-6 + 0.4e-6 * len(levels), step)
    lvl = np.full_like(t, levels[0])
    for index, level in enumerate(levels[1:], start=1):
        start = 0.6e-6 + 0.4e-6 * (index - 1) + 0.4e-6
        lvl = np.where(t >= start, np.interp(t, [start, start + 10e-9],
                                             [levels[index - 1], level]), lvl)
    target = envfit.detector(lvl, GAIN, RATIO, COUPLING, temp)
    state = np.full(3, target[0])
    va = np.empty_like(t)
    for index, value in enumerate(target):
        state[0] += (value - state[0]) * step / tau
        state[1] += (state[0] - state[1]) * step / tau
        state[2] += (state[1] - state[2]) * step / tau
        va[index] = state[2]
    return {"time": t, "va": va, "lvl": lvl}


def test_detector_fit_recovers_gain_ratio_and_coupling():
    levels = np.array(LEVELS, dtype=float)
    va = envfit.detector(levels, GAIN, RATIO, COUPLING, 85.0)
    fitted, worst = envfit.fit_detector(levels, va, 85.0)
    assert fitted["gain"] == pytest.approx(GAIN, rel=0.01)
    assert fitted["ratio"] == pytest.approx(RATIO, rel=0.01)
    assert fitted["coupling"] == pytest.approx(COUPLING, rel=0.01)
    assert worst < 1e-4


def test_detector_fit_takes_levels_in_any_order():
    levels = np.array(LEVELS, dtype=float)
    va = envfit.detector(levels, GAIN, RATIO, COUPLING, -40.0)
    order = np.random.default_rng(7).permutation(len(levels))
    fitted, _ = envfit.fit_detector(levels[order][::-1], va[order][::-1], -40.0)
    assert fitted["gain"] == pytest.approx(GAIN, rel=0.01)
    assert fitted["ratio"] == pytest.approx(RATIO, rel=0.01)


def test_detector_fit_uses_the_run_temperature():
    levels = np.array(LEVELS, dtype=float)
    va = envfit.detector(levels, GAIN, RATIO, COUPLING, 85.0)
    fitted, _ = envfit.fit_detector(levels, va, 85.0)
    assert fitted["gain"] == pytest.approx(GAIN, rel=0.01)
    fitted, _ = envfit.fit_detector(levels, va, -40.0)
    assert fitted["gain"] != pytest.approx(GAIN, rel=0.1)


def test_detector_fit_refuses_a_falling_curve():
    levels = np.array(LEVELS, dtype=float)
    va = envfit.detector(levels, GAIN, RATIO, COUPLING, 27.0)
    with pytest.raises(MeasureError):
        envfit.fit_detector(levels, va[::-1], 27.0)
    with pytest.raises(MeasureError):
        envfit.fit_detector(levels[:3], va[:3], 27.0)


def test_ln_i0_small_and_large():
    assert envfit.ln_i0(0.0) == pytest.approx(0.0)
    assert envfit.ln_i0(0.01) == pytest.approx(0.01**2 / 4, rel=1e-3)
    x = 40.0
    assert envfit.ln_i0(x) == pytest.approx(x - 0.5 * np.log(2 * np.pi * x), abs=0.01)


def test_plateaus_and_pole_from_a_run():
    table = detector_run(tau=20e-9)
    found = envfit.plateaus(table)
    assert [round(level) for level, _, _ in found] == LEVELS
    means = [mean for _, mean, _ in found]
    expected = envfit.detector(np.array(LEVELS, dtype=float), GAIN, RATIO, COUPLING, 27.0)
    assert np.max(np.abs(np.array(means) - expected)) < 1e-4
    assert envfit.detector_pole(table, found) == pytest.approx(20e-9, rel=0.15)
    assert envfit.detector_pole(detector_run(tau=40e-9), found) == pytest.approx(40e-9, rel=0.1)


BLOCK_LEVELS = [-28, -24, -22, -16, -15, -14, -12, -8, -7, -2, -1]


def test_fit_skips_plateaus_entered_by_a_wide_step():
    table = detector_run(levels=BLOCK_LEVELS)
    found = envfit.plateaus(table)
    kept = [round(level) for level, _, _ in envfit.fit_plateaus(found)]
    assert kept == [-28, -22, -15, -14, -12, -7, -1]

    # A wide step's plateau 3 mV off the curve would tilt the fit.
    shifted = [(level, mean + (3e-3 if round(level) in (-16, -8, -2) else 0.0), reached)
               for level, mean, reached in found]
    kept = envfit.fit_plateaus(shifted)
    fitted, worst = envfit.fit_detector([level for level, _, _ in kept],
                                        [mean for _, mean, _ in kept], 27.0)
    assert fitted["gain"] == pytest.approx(GAIN, rel=0.01)
    assert worst < 2e-4


def test_pole_from_the_narrow_steps_alone():
    levels = [-28, -26, -20, -14, -8, -7, -1, 0]
    table = detector_run(tau=40e-9, levels=levels)
    found = envfit.plateaus(table)
    assert envfit.detector_pole(table, found) == pytest.approx(40e-9, rel=0.1)

    # The four wide steps rise 0.2 us late, as a slow detector would, and outnumber
    # the three narrow ones.
    t = table["time"]
    late = np.zeros_like(t, dtype=bool)
    for before, after in zip(found, found[1:]):
        if after[0] - before[0] > 2.5:
            late |= (t > after[2] - 0.02e-6) & (t < after[2] + 0.4e-6)
    slow = dict(table, va=np.where(late, np.roll(table["va"], 200), table["va"]))
    assert envfit.detector_pole(slow, found) == pytest.approx(40e-9, rel=0.1)


def test_plateaus_need_enough_levels():
    table = detector_run(levels=LEVELS[:4])
    with pytest.raises(MeasureError):
        envfit.plateaus(table)


# V_APC PATH

def path_run(rc=0.7e-6, pedestal=1.6, top=3.2, slope=0.82, limit=None, vdd=3.3, offset=0.0):
    t = np.arange(0, 5e-6, 2e-9)
    edge = 1e-6
    txen = np.where(t < edge, 0.0, vdd)
    va = np.full_like(t, 0.05)
    vp = np.where(t < edge, 0.80, 0.40)
    vn = np.where(t < edge, 0.80 + offset, 0.40)
    gate = np.minimum(pedestal + np.maximum(t - edge, 0) * (0.40 + offset - 0.05) / rc, top)
    vapc = 0.76 + slope * (gate - pedestal)
    if limit is not None:
        vapc = np.minimum(vapc, limit)
    vapc = np.where(t < edge, 0.0, vapc)
    return {"time": t, "txen": txen, "vapc": vapc, "gate": gate, "va": va, "vp": vp, "vn": vn}


def test_path_fit_known_answer():
    fitted, worst = envfit.fit_path(path_run(), 3.3)
    assert fitted["rc_int"] == pytest.approx(0.7e-6, rel=0.01)
    assert fitted["vg_pedestal"] == pytest.approx(1.6, abs=1e-3)
    assert fitted["vg_top"] == pytest.approx(3.2, abs=1e-3)
    assert fitted["apc_0"] == pytest.approx(0.76, abs=3e-3)
    assert fitted["apc_1"] == pytest.approx(0.82, rel=0.02)
    assert worst < 5e-3
    assert envfit.fit_path(path_run(rc=1.4e-6), 3.3)[0]["rc_int"] == pytest.approx(1.4e-6, rel=0.01)


@pytest.mark.parametrize("offset", [3e-3, -3e-3, 12e-3])
def test_path_fit_reads_the_op_amp_offset_with_its_sign(offset):
    fitted, _ = envfit.fit_path(path_run(offset=offset), 3.3)
    assert fitted["offset"] == pytest.approx(offset, abs=1e-5)
    assert fitted["rc_int"] == pytest.approx(0.7e-6, rel=0.01)


def test_path_fit_refuses_a_pedestal_loop_out_of_feedback():
    with pytest.raises(MeasureError):
        envfit.fit_path(path_run(offset=0.2), 3.3)
    with pytest.raises(MeasureError):
        envfit.fit_path(path_run(offset=-0.2), 3.3)


def test_path_fit_follows_a_limited_follower():
    fitted, _ = envfit.fit_path(path_run(limit=1.1), 3.0)
    assert fitted["vapc_max"] == pytest.approx(1.1, abs=1e-6)
    gate = np.array([1.6, 2.0, 3.0])
    transfer = envfit.follower(gate, fitted["vg_pedestal"], fitted["apc_0"], fitted["apc_1"],
                               fitted["apc_2"], fitted["apc_top"], fitted["apc_knee"],
                               fitted["apc_tail"])
    assert transfer[-1] == pytest.approx(1.1, abs=0.02)
    assert transfer[0] == pytest.approx(0.76, abs=0.02)


def test_path_fit_needs_a_ramp_and_a_rising_txen():
    table = path_run()
    flat = dict(table, gate=np.full_like(table["gate"], 1.6))
    with pytest.raises(MeasureError):
        envfit.fit_path(flat, 3.3)
    low = dict(table, txen=np.zeros_like(table["txen"]))
    with pytest.raises(MeasureError):
        envfit.fit_path(low, 3.3)
    backwards = dict(table, vp=np.full_like(table["vp"], 0.0), vn=np.full_like(table["vn"], 0.0))
    with pytest.raises(MeasureError):
        envfit.fit_path(backwards, 3.3)


# FILES AND WORST CASE

def test_agreement_takes_the_larger_difference_in_either_order():
    assert agreement([0.1, -0.3], [0.0, 0.0])[0] == pytest.approx(0.3)
    assert agreement([-0.3, 0.1], [0.0, 0.0])[0] == pytest.approx(0.3)
    assert agreement([0.2, 0.2], [0.1, 0.5])[0] == pytest.approx(0.3)
    assert agreement([0.2], [0.5])[1] == [pytest.approx(-0.3)]
    with pytest.raises(MeasureError):
        agreement([0.1, 0.2], [0.1])


def test_detector_run_file_round_trip(tmp_path):
    table = detector_run()
    path = write_wrdata(tmp_path / "detector.txt", table)
    found = envfit.plateaus(read(path, "time", ["va", "lvl"]))
    assert len(found) == len(LEVELS)


def test_garbled_or_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read(str(tmp_path / "absent.txt"), "time", ["va", "lvl"])
    with pytest.raises(MeasureError):
        read(case("envelope_garbled.txt"), "time", ["va", "lvl"])


def test_command_fails_outside_signoff():
    result = run_module("envelope")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def stage_with_top(vg_top):
    return {"vg_pedestal": 1.5, "vg_top": vg_top, "apc_0": 0.8, "apc_1": 1.0, "apc_2": 0.0,
            "apc_top": 2.0, "apc_knee": 1e-3, "apc_tail": 0.0}


def test_model_vapc_max_follows_the_gate_below_the_bend():
    assert model_vapc_max(stage_with_top(2.0)) == pytest.approx(1.3, abs=1e-6)
    assert model_vapc_max(stage_with_top(1.7)) == pytest.approx(1.0, abs=1e-6)


def test_model_vapc_max_stops_at_the_bend():
    assert model_vapc_max(stage_with_top(3.0)) == pytest.approx(2.0, abs=2e-3)


def test_path_command_fails_outside_signoff():
    result = run_module("envelope", "--path")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# WAKE

def wake_run(t_ready=1.6e-6, tau_wake=0.12e-6, tau_return=40e-9, tau_off=10e-9, vdd=3.3,
             pedestal=1.58, kick=0.15, kick_tau=0.05e-6, va_tail=0.0):
    """EN up at 0.5 us and down at 5.5 us, TXEN up from 2.5 to 4 us, first-order gate."""
    t = np.arange(0, 6e-6, 1e-9)
    en_rise, en_fall, txen_rise, txen_fall = 0.5e-6, 5.5e-6, 2.5e-6, 4e-6
    ready_rise, ready_fall = en_rise + t_ready, en_fall + 20e-9

    def pulse(rise, fall):
        return vdd * (np.clip((t - rise) / 1e-9 + 0.5, 0, 1) - np.clip((t - fall) / 1e-9 + 0.5, 0, 1))

    gate = np.zeros_like(t)
    woken = (t >= en_rise) & (t < txen_rise)
    gate[woken] = pedestal * (1 - np.exp(-(t[woken] - en_rise) / tau_wake))
    ramp = (t >= txen_rise) & (t < txen_fall)
    gate[ramp] = pedestal + 0.5e6 * (t[ramp] - txen_rise)
    top = pedestal + 0.5e6 * (txen_fall - txen_rise)
    back = (t >= txen_fall) & (t < en_fall)
    gate[back] = pedestal + (top - pedestal) * np.exp(-(t[back] - txen_fall) / tau_return)
    off = t >= en_fall
    gate[off] = pedestal * np.exp(-(t[off] - en_fall) / tau_off)
    vset = np.full_like(t, 0.40)
    vp = vset + np.where(t >= en_rise, kick * np.exp(-(t - en_rise) / kick_tau), 0.0)
    va = 0.045 + np.where(t >= en_rise, va_tail * np.exp(-(t - en_rise) / 1e-6), 0.0)
    vapc = np.where(ramp, 0.8, 0.0)
    return {"time": t, "en": pulse(en_rise, en_fall), "txen": pulse(txen_rise, txen_fall),
            "vset": vset, "vapc": vapc, "gate": gate, "va": va, "vp": vp,
            "ready": pulse(ready_rise, ready_fall)}


@pytest.mark.parametrize("rates", [(0.12e-6, 40e-9, 10e-9), (40e-9, 0.12e-6, 25e-9)])
def test_wake_fit_known_answer(rates):
    tau_wake, tau_return, tau_off = rates
    fitted = envfit.fit_wake(wake_run(tau_wake=tau_wake, tau_return=tau_return,
                                      tau_off=tau_off), 3.3)
    assert fitted["t_ready"] == pytest.approx(1.6e-6, abs=2e-9)
    assert fitted["tau_wake"] == pytest.approx(tau_wake, rel=0.03)
    assert fitted["tau_return"] == pytest.approx(tau_return, rel=0.03)
    assert fitted["tau_off"] == pytest.approx(tau_off, rel=0.05)
    assert fitted["pedestal"] == pytest.approx(1.58, abs=1e-4)
    assert fitted["vp_kick"] == pytest.approx(0.15, abs=2e-3)
    assert fitted["vp_left"] < 1e-4
    assert envfit.fit_wake(wake_run(t_ready=1.2e-6), 3.0)["t_ready"] == pytest.approx(
        1.2e-6, abs=2e-9)


def test_relaxation_time_either_way_and_with_a_delay():
    t = np.linspace(0, 2e-6, 2001)
    falling = 0.5 + 1.0 * np.exp(-t / 0.1e-6)
    assert envfit.relaxation_time(t, falling, 0.0, 2e-6, 0.5) == pytest.approx(0.1e-6, rel=0.01)
    rising = 1.5 - falling
    assert envfit.relaxation_time(t, rising, 0.0, 2e-6, 1.0) == pytest.approx(0.1e-6, rel=0.01)

    # A dead time before the rise counts in full.
    late = np.where(t < 0.05e-6, 0.0, 1 - np.exp(-(t - 0.05e-6) / 0.1e-6))
    assert envfit.relaxation_time(t, late, 0.0, 2e-6, 1.0) == pytest.approx(0.15e-6, rel=0.01)


def test_relaxation_time_refuses_a_short_window_or_no_step():
    t = np.linspace(0, 2e-6, 2001)
    slow = 1 - np.exp(-t / 0.5e-6)
    with pytest.raises(MeasureError, match="window"):
        envfit.relaxation_time(t, slow, 0.0, 2e-6, 1.0)
    with pytest.raises(MeasureError, match="no relaxation"):
        envfit.relaxation_time(t, np.full_like(t, 1.0), 0.0, 2e-6, 1.0)


def test_wake_fit_refuses_what_the_model_does_not_carry():
    with pytest.raises(MeasureError, match="V_P is still"):
        envfit.fit_wake(wake_run(kick_tau=1e-6), 3.3)
    with pytest.raises(MeasureError, match="V_A is still"):
        envfit.fit_wake(wake_run(va_tail=0.05), 3.3)
    table = wake_run()
    table["vapc"] = table["vapc"] + 0.01
    with pytest.raises(MeasureError, match="V_APC reaches"):
        envfit.fit_wake(table, 3.3)


def test_wake_fit_refuses_edges_out_of_order():
    late = wake_run(t_ready=2.2e-6)
    with pytest.raises(MeasureError, match="in that order"):
        envfit.fit_wake(late, 3.3)
    table = wake_run()
    table["ready"] = 3.3 - table["ready"]
    with pytest.raises(MeasureError, match="ready"):
        envfit.fit_wake(table, 3.3)
    table = wake_run()
    table["en"] = np.full_like(table["en"], 3.3)
    with pytest.raises(MeasureError, match="EN rises 0"):
        envfit.fit_wake(table, 3.3)


def test_wake_run_file_with_a_missing_or_garbled_column_fails(tmp_path):
    table = wake_run()
    path = write_wrdata(tmp_path / "wake.txt", {name: table[name] for name in table
                                                if name != "ready"})
    with pytest.raises(MeasureError, match="ready"):
        read(path, "time", ["en", "txen", "vset", "vapc", "gate", "va", "vp", "ready"])
    path = write_wrdata(tmp_path / "wake.txt", table)
    lines = open(path).read().split("\n")
    lines[100] = lines[100].replace("e", "#", 1)
    open(path, "w").write("\n".join(lines))
    with pytest.raises(MeasureError):
        read(path, "time", ["en", "txen", "vset", "vapc", "gate", "va", "vp", "ready"])
