import math

import numpy as np
import pytest

from measure import rf_shutdown
from measure.wrdata import MeasureError
from synth import case, edge, figures, run_module, write_log, write_wrdata

VDD = 3.3
CARRIER = 1.8e9
STEP = 1 / CARRIER / 12  # puts a sample on every peak
END = 1e-6


def table(vb=0.0, er=0.25, ef=0.02, vbx=0.0, xe=0.0, rfin=0.27, end=END):
    """Nodes as DC plus a carrier in phase with RFIN: vb a value, er and ef amplitudes."""
    t = np.arange(0, end + STEP / 2, STEP)
    carrier = np.sin(2 * math.pi * CARRIER * t)
    return {"time": t, "en": np.zeros_like(t), "rfin": rfin * carrier,
            "vapc": np.full_like(t, 4e-8), "vb": np.full_like(t, vb), "er": er * carrier,
            "ef": ef * carrier, "vbx": np.full_like(t, vbx), "xe": np.full_like(t, xe),
            "idd": np.where(t < 0.5e-6, 1e-6, 3e-8)}


def test_matched_peak():
    assert rf_shutdown.matched_peak(-1.0) == pytest.approx(0.28184, abs=1e-5)
    assert rf_shutdown.matched_peak(-7.0) == pytest.approx(0.28184 / 2, rel=3e-3)


def test_rectifier_swing():
    result = dict(rf_shutdown.measure(table(), VDD, -1.0))
    assert result["vce_max_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["fwd_max_v"] == pytest.approx(0.25, abs=1e-9)
    assert result["rfin_peak_v"] == pytest.approx(0.27, abs=1e-9)
    assert result["idd_rf_ua"] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("nodes, vce, forward, junction", [
    (dict(vb=0.05, er=0.25), 0.30, 0.30, "rectifier base-emitter"),
    (dict(vb=0.05, er=0.1, ef=0.3), 0.35, 0.35, "reference base-emitter"),
    (dict(vb=-0.1, er=0.3), 0.2, 0.3, "drain on er"),
    (dict(vb=-0.1, er=0.1, ef=0.32), 0.22, 0.32, "drain on ef"),
    (dict(vb=-0.4, er=0.1), 0.0, 0.4, "drain and collector on vb"),
    (dict(vbx=0.9, xe=0.2), 0.7, 0.25, "rectifier base-emitter"),
])
def test_each_junction_can_be_the_worst(nodes, vce, forward, junction, capsys):
    result = dict(rf_shutdown.measure(table(**nodes), VDD, -1.0))
    assert result["vce_max_v"] == pytest.approx(vce, abs=1e-9)
    assert result["fwd_max_v"] == pytest.approx(forward, abs=1e-9)
    assert f"forward bias on the {junction}" in capsys.readouterr().err


def test_first_cycles_are_left_out():
    data = table()
    t = data["time"]
    data["er"] = data["er"] - np.where(np.abs(t - 5e-9) < STEP / 2, 0.5, 0.0)
    result = dict(rf_shutdown.measure(data, VDD, -1.0))
    assert result["fwd_max_v"] == pytest.approx(0.25, abs=1e-9)
    data["er"] = data["er"] - np.where(np.abs(t - 30e-9) < STEP / 2, 0.5, 0.0)
    result = dict(rf_shutdown.measure(data, VDD, -1.0))
    assert result["fwd_max_v"] == pytest.approx(0.5, abs=0.02)


def test_negative_vapc_counts():
    data = table()
    data["vapc"] = -5e-3 * np.sin(2 * math.pi * CARRIER * data["time"]) - 1e-3
    result = dict(rf_shutdown.measure(data, VDD, -1.0))
    assert result["vapc_mv"] == pytest.approx(6.0, abs=1e-6)


def test_no_carrier():
    with pytest.raises(MeasureError, match="RFIN peaks at 100 mV"):
        rf_shutdown.measure(table(rfin=0.1), VDD, -1.0)


def test_carrier_level_follows_dbm():
    rf_shutdown.measure(table(rfin=0.1), VDD, -7.0)
    with pytest.raises(MeasureError, match="below half"):
        rf_shutdown.measure(table(rfin=0.1), VDD, -3.0)


def test_en_high_fails():
    data = table()
    data["en"] = edge(data["time"], 0.6e-6, 0.0, VDD)
    with pytest.raises(MeasureError, match="must stay low"):
        rf_shutdown.measure(data, VDD, -1.0)


def test_run_too_short():
    with pytest.raises(MeasureError, match="too short"):
        rf_shutdown.measure(table(end=0.5e-6), VDD, -1.0)


# COMMAND LINE

def test_command_line(tmp_path):
    write_wrdata(tmp_path / "rf_shutdown.txt", table(vb=0.05))
    write_log(tmp_path)
    done = run_module("rf_shutdown", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["vce_max_v"] == pytest.approx(0.3, abs=1e-5)
    assert result["fwd_max_v"] == pytest.approx(0.3, abs=1e-5)


def test_failed_operating_point_fails(tmp_path):
    write_wrdata(tmp_path / "rf_shutdown.txt", table())
    write_log(tmp_path, "Note: Transient op started\n")
    done = run_module("rf_shutdown", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode != 0
    assert "Transient op started" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name, message", [("rf_shutdown_garbled.txt", "txt:3: "),
                                           ("rf_shutdown_missing_column.txt",
                                            "missing column xe")])
def test_bad_file_fails(name, message, tmp_path):
    write_log(tmp_path)
    done = run_module("rf_shutdown", "--vdd", "3.3", "--file", case(name),
                      env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
