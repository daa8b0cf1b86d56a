import math

import numpy as np
import pytest

from measure import wake
from measure.wrdata import MeasureError
from synth import case, edge, figures, run_module, settle, write_log, write_wrdata

VDD = 3.3
EN_START = 0.5e-6
EN_50 = EN_START + 5e-9  # 50% point of the 10 ns EN edge
READY = 1.6e-6
END = 8e-6

# Node: (shutdown value, final value, time constant after the EN edge)
NODES = {
    "va": (0.0, 0.13, 0.15e-6),
    "vp": (0.1275, 0.1275, 0.05e-6),
    "gate": (0.0, 1.9, 0.1e-6),
    "ped": (0.0, 0.77, 0.08e-6),
    "vbn": (0.0, 1.05, 0.05e-6),
    "vbp": (VDD, 2.2, 0.05e-6),
    "vb": (0.0, 1.5, 0.08e-6),
    "vbs": (0.0, 0.9, 0.05e-6),
    "vbg": (0.0, 2.0, 0.09e-6),
}


def exit_us(name, tau):
    """Time from EN to the last exit from the node's band, for a first-order approach."""
    initial, final, _ = NODES[name]
    return tau * math.log(abs(final - initial) / wake.BANDS[name]) * 1e6


def table(taus=None, ready=READY, end=END, step=5e-9):
    t = np.arange(0, end + step / 2, step)
    data = {"time": t, "en": edge(t, EN_START, 0.0, VDD), "vapc": np.zeros_like(t)}
    for name, (initial, final, tau) in NODES.items():
        tau = (taus or {}).get(name, tau)
        data[name] = settle(t, EN_50, initial, final, tau)
    data["er"] = settle(t, EN_50, 0.0, 0.7, 0.05e-6)
    data["ef"] = settle(t, EN_50, 0.0, 0.69, 0.05e-6)
    data["ready"] = edge(t, EN_50 + ready - 5e-9, 0.0, VDD)
    data["idd"] = np.full_like(t, 4.1e-4)
    return data


def test_default_va_last():
    result = dict(wake.measure(table(), VDD))
    assert result["wake_us"] == pytest.approx(exit_us("va", 0.15e-6), abs=2e-3)
    assert result["ready_us"] == pytest.approx(1.6, abs=1e-6)
    assert result["ready_margin_us"] == pytest.approx(1.6 - exit_us("va", 0.15e-6), abs=2e-3)


@pytest.mark.parametrize("name", list(NODES))
def test_each_node_with_its_own_band(name):
    tau = 0.3e-6
    result = dict(wake.measure(table({name: tau}), VDD))
    if name == "vp":
        # vp never moves, so it never leaves its band and va stays last
        assert result["wake_us"] == pytest.approx(exit_us("va", 0.15e-6), abs=2e-3)
    else:
        assert result["wake_us"] == pytest.approx(exit_us(name, tau), abs=2e-3)


def test_bands_differ():
    assert exit_us("vbg", 0.3e-6) == pytest.approx(0.3 * math.log(1000), rel=1e-9)
    assert exit_us("gate", 0.3e-6) == pytest.approx(0.3 * math.log(380), rel=1e-9)


def test_last_of_two_slow_nodes_in_both_orders():
    first = dict(wake.measure(table({"va": 0.3e-6, "vbn": 0.2e-6}), VDD))
    second = dict(wake.measure(table({"va": 0.2e-6, "vbn": 0.3e-6}), VDD))
    assert first["wake_us"] == pytest.approx(exit_us("va", 0.3e-6), abs=2e-3)
    assert second["wake_us"] == pytest.approx(exit_us("vbn", 0.3e-6), abs=2e-3)


def test_falling_node():
    result = dict(wake.measure(table({"vbp": 0.25e-6}), VDD))
    assert result["wake_us"] == pytest.approx(0.25 * math.log(1100), abs=2e-3)


def test_wake_after_ready_gives_a_negative_margin():
    result = dict(wake.measure(table({"va": 0.4e-6}), VDD))
    assert result["wake_us"] == pytest.approx(0.4 * math.log(130), abs=2e-3)
    assert result["ready_margin_us"] == pytest.approx(1.6 - 0.4 * math.log(130), abs=2e-3)
    assert result["ready_margin_us"] < 0


def test_ready_delay_scales():
    result = dict(wake.measure(table(ready=3.2e-6), VDD))
    assert result["ready_us"] == pytest.approx(3.2, abs=1e-6)


def test_final_value_is_the_mean_of_the_last_half_microsecond():
    # A 3 mV step at 7.7 us moves the mean by 1.8 mV, and the end sits 1.2 mV from it.
    data = table()
    data["va"] = data["va"] + np.where(data["time"] > 7.7e-6, 3e-3, 0.0)
    with pytest.raises(MeasureError, match="va is outside"):
        wake.measure(data, VDD)


def test_node_still_moving_at_the_end():
    data = table()
    data["vb"] = data["vb"] + 5e-3 * np.clip((data["time"] - 7.5e-6) / 0.5e-6, 0, 1)
    with pytest.raises(MeasureError, match="vb is outside .* at the end of the run"):
        wake.measure(data, VDD)


# EDGES AND RUN LENGTH

def test_en_never_rises():
    data = table()
    data["en"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="EN never rises"):
        wake.measure(data, VDD)


def test_en_falls_again():
    data = table()
    data["en"] = data["en"] - edge(data["time"], 6e-6, 0.0, VDD)
    with pytest.raises(MeasureError, match="EN falls again"):
        wake.measure(data, VDD)


def test_ready_never_rises():
    data = table()
    data["ready"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="ready never rises"):
        wake.measure(data, VDD)


def test_ready_high_before_en():
    data = table()
    data["ready"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasureError, match="ready never rises"):
        wake.measure(data, VDD)


def test_ready_falls_again():
    data = table()
    data["ready"] = data["ready"] - edge(data["time"], 5e-6, 0.0, VDD)
    with pytest.raises(MeasureError, match="ready falls again"):
        wake.measure(data, VDD)


def test_run_too_short_after_ready():
    with pytest.raises(MeasureError, match="too short"):
        wake.measure(table(ready=3.2e-6, end=4.0e-6), VDD)


# COMMAND LINE

def test_command_line(tmp_path):
    write_wrdata(tmp_path / "wake.txt", table())
    write_log(tmp_path)
    done = run_module("wake", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["wake_us"] == pytest.approx(exit_us("va", 0.15e-6), abs=2e-3)
    assert "va settles last" in done.stderr


def test_vdd_from_signoff_sets_the_edges(tmp_path):
    # EN and ready swing to 3.0 V; read against 3.6 V they would never rise.
    data = table()
    data["en"] *= 3.0 / VDD
    data["ready"] *= 3.0 / VDD
    write_wrdata(tmp_path / "wake.txt", data)
    write_log(tmp_path)
    done = run_module("wake", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.0"})
    assert done.returncode == 0, done.stderr
    done = run_module("wake", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "6.6"})
    assert done.returncode != 0
    assert "EN never rises" in done.stderr


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed",
                                  "Warning: source stepping failed",
                                  "Note: Transient op started"])
def test_failed_operating_point_fails(line, tmp_path):
    write_wrdata(tmp_path / "wake.txt", table())
    write_log(tmp_path, line + "\n")
    done = run_module("wake", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode != 0
    assert line in done.stderr
    assert done.stdout == ""


def test_missing_log_fails(tmp_path):
    write_wrdata(tmp_path / "wake.txt", table())
    done = run_module("wake", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode != 0
    assert "run.log" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name, message", [("wake_garbled.txt", "txt:3: "),
                                           ("wake_missing_column.txt", "missing column vbg")])
def test_bad_file_fails(name, message, tmp_path):
    write_log(tmp_path)
    done = run_module("wake", "--vdd", "3.3", "--file", case(name),
                      env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
