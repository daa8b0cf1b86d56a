import numpy as np
import pytest

from measure import shutdown
from measure.wrdata import MeasureError
from synth import case, edge, figures, run_module, write_log, write_wrdata

VDD = 3.3
TXEN_RISE = 1e-6
IBIAS_STEP = 2e-6
TXEN_FALL = 3e-6
END = 4e-6
STATES = ["ibias_txlow", "ibias_txhigh", "noibias_txhigh", "noibias_txlow"]


def table(currents=(0.2e-6, 0.5e-6, 0.3e-6, 0.1e-6), step=2e-9, end=END,
          txen_rise=TXEN_RISE, ibias_step=IBIAS_STEP, txen_fall=TXEN_FALL):
    """Each state's own supply current, with a 10 uA spike on every edge that the windows
    must leave out."""
    t = np.arange(0, end + step / 2, step)
    txen = edge(t, txen_rise, 0.0, VDD) - edge(t, txen_fall, 0.0, VDD)
    ibias = edge(t, ibias_step, 10.22e-6, 0.27e-6)
    idd = np.select([t < txen_rise, t < ibias_step, t < txen_fall], currents[:3], currents[3])
    for start in (txen_rise, ibias_step, txen_fall):
        idd = idd + np.where((t >= start) & (t <= start + 10e-9), 10e-6, 0.0)
        idd = idd + 2e-6 * np.exp(-np.clip(t - start, 0, None) / 20e-9) * (t > start)
    vapc = 2e-3 * np.sin(2 * np.pi * t / 1e-6) - 1e-3 * edge(t, txen_rise, 0.0, 1.0)
    return {"time": t, "en": np.zeros_like(t), "txen": txen, "vapc": vapc, "idd": idd,
            "ibias": ibias}


def test_state_currents():
    result = dict(shutdown.measure(table(), VDD))
    for name, value in zip(STATES, (0.2, 0.5, 0.3, 0.1)):
        assert result[f"idd_{name}_ua"] == pytest.approx(value, abs=1e-6)
    assert result["idd_ua"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("worst", range(4))
def test_largest_state_wins(worst):
    currents = [0.1e-6, 0.2e-6, 0.3e-6, 0.4e-6]
    currents[worst], currents[3] = currents[3], currents[worst]
    result = dict(shutdown.measure(table(tuple(currents)), VDD))
    assert result["idd_ua"] == pytest.approx(0.4, abs=1e-6)
    assert result[f"idd_{STATES[worst]}_ua"] == pytest.approx(0.4, abs=1e-6)


def test_negative_vapc_counts():
    # Swings +-2 mV and sits 1 mV lower after TXEN rises, so it reaches -3 mV.
    result = dict(shutdown.measure(table(), VDD))
    assert result["vapc_mv"] == pytest.approx(3.0, abs=1e-3)


def test_window_ends_before_the_next_edge():
    # Each edge starts a 10 ns spike of 10 uA. A window that ran up to the edge's midpoint
    # would take in 5 ns of it, 0.125 uA.
    result = dict(shutdown.measure(table(currents=(0.0, 0.0, 0.0, 0.0)), VDD))
    assert result["idd_ua"] == pytest.approx(0.0, abs=1e-6)


# SEQUENCE

def test_en_high_fails():
    data = table()
    data["en"] = edge(data["time"], 2.5e-6, 0.0, VDD)
    with pytest.raises(MeasureError, match="must stay low"):
        shutdown.measure(data, VDD)


def test_txen_never_rises():
    data = table()
    data["txen"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="one TXEN rise, found 0"):
        shutdown.measure(data, VDD)


def test_txen_pulses_twice():
    data = table()
    data["txen"] = data["txen"] + edge(data["time"], 3.5e-6, 0.0, VDD)
    with pytest.raises(MeasureError, match="one TXEN rise, found 2"):
        shutdown.measure(data, VDD)


def test_ibias_never_steps():
    data = table()
    data["ibias"] = np.full_like(data["time"], 10.22e-6)
    with pytest.raises(MeasureError, match="one IBIAS step down, found 0"):
        shutdown.measure(data, VDD)


def test_ibias_rises():
    data = table()
    data["ibias"] = data["ibias"][::-1]
    with pytest.raises(MeasureError, match="IBIAS rises"):
        shutdown.measure(data, VDD)


def test_events_out_of_order():
    with pytest.raises(MeasureError, match="out of order"):
        shutdown.measure(table(txen_rise=2e-6, ibias_step=1e-6), VDD)


def test_ibias_too_small():
    data = table()
    data["ibias"] = edge(data["time"], IBIAS_STEP, 6e-6, 0.27e-6)
    with pytest.raises(MeasureError, match="IBIAS reads 6 uA in state ibias_txlow"):
        shutdown.measure(data, VDD)


def test_state_too_short():
    with pytest.raises(MeasureError, match="state noibias_txhigh lasts 0.3 us, too short"):
        shutdown.measure(table(txen_fall=2.3e-6), VDD)


def test_last_state_too_short():
    with pytest.raises(MeasureError, match="state noibias_txlow .* too short"):
        shutdown.measure(table(end=3.4e-6), VDD)


# COMMAND LINE

def test_command_line(tmp_path):
    write_wrdata(tmp_path / "shutdown.txt", table())
    write_log(tmp_path)
    done = run_module("shutdown", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["idd_ua", *[f"idd_{name}_ua" for name in STATES], "vapc_mv"]
    assert result["idd_ua"] == pytest.approx(0.5, abs=1e-5)
    assert "idd_ibias_txhigh_ua" in done.stderr


def test_failed_operating_point_fails(tmp_path):
    write_wrdata(tmp_path / "shutdown.txt", table())
    write_log(tmp_path, "Warning: source stepping failed\n")
    done = run_module("shutdown", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert done.returncode != 0
    assert "source stepping failed" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("name, message", [("shutdown_garbled.txt", "txt:3: "),
                                           ("shutdown_missing_column.txt", "missing column idd")])
def test_bad_file_fails(name, message, tmp_path):
    write_log(tmp_path)
    done = run_module("shutdown", "--vdd", "3.3", "--file", case(name),
                      env={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert message in done.stderr
    assert done.stdout == ""
