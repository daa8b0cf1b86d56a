import shutil
import subprocess
import sys

import matplotlib.image
import numpy as np
import pytest

from synth import ROOT, case, edge, power_to_env, write_wrdata
from test_drift import room, slope, trace
from tools import datasheet
from tools.datasheet import DatasheetError

EDGE = 2e-6
EN_EDGE = 0.5e-6
TAU = 1e-6
SUPPLIES = {"tt": 3.3, "slow": 3.0, "fast": 3.6}


def loop_table(target, vdd):
    """EN rises at 0.5 us and TXEN at 2 us; the PA climbs from 10 dB below target with a
    1 us time constant."""
    t = np.arange(0, 15e-6, 10e-9)
    power = np.where(t < EDGE, target - 20, target - 10 * np.exp(-(t - EDGE) / TAU))
    return {"time": t, "env": power_to_env(power), "vapc": np.full_like(t, 0.8),
            "txen": edge(t, EDGE - 5e-9, 0, vdd), "gate": np.full_like(t, 1.5),
            "en": edge(t, EN_EDGE - 5e-9, 0, vdd)}


def loop_run(folder):
    for target in datasheet.TARGETS_DBM:
        for corner, vdd in SUPPLIES.items():
            path = folder / f"loop{target}" / corner / "loop.txt"
            path.parent.mkdir(parents=True)
            write_wrdata(path, loop_table(target, vdd))
    return folder


def sweep_run(folder, shift_db=None):
    """detsweep files with cold and hot shifted by shift_db[tag] dB at every level."""
    shift_db = shift_db or {"m40": 0.3, "p27": 0.0, "p85": -0.2}
    levels = list(datasheet.SWEEP_DBM)
    for tag, shift in shift_db.items():
        path = folder / "detsweep" / "tt" / f"detsweep_{tag}.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_wrdata(path, trace(levels, lambda level: room(level) + shift * slope(level)))
    return folder


def test_corner_supplies():
    assert datasheet.corner_supplies() == SUPPLIES


def test_loop_curve_starts_at_the_txen_edge():
    time, power = datasheet.loop_curve(loop_table(23, 3.0), 3.0)
    assert np.interp(0.0, time, power) == pytest.approx(13, abs=0.05)
    assert np.interp(1.0, time, power) == pytest.approx(23 - 10 / np.e, abs=0.05)
    assert power[-1] == pytest.approx(23, abs=1e-3)
    assert time[0] == pytest.approx(-EDGE * 1e6, abs=0.01)


def test_en_edge_is_the_first_rise():
    table = loop_table(15, 3.3)
    assert datasheet.en_edge(table, 3.3) == pytest.approx(EN_EDGE, abs=1e-9)
    table["en"] = np.zeros_like(table["time"])
    with pytest.raises(DatasheetError, match="EN never rises"):
        datasheet.en_edge(table, 3.3)


def test_loop_curve_without_edge():
    table = loop_table(23, 3.3)
    table["txen"] = np.zeros_like(table["time"])
    with pytest.raises(DatasheetError, match="TXEN never rises"):
        datasheet.loop_curve(table, 3.3)


def test_read_loops(tmp_path):
    tables = datasheet.read_loops(loop_run(tmp_path))
    assert sorted(tables) == sorted((target, corner) for target in (15, 23, 29)
                                    for corner in ("tt", "slow", "fast"))


def test_missing_loop_file(tmp_path):
    loop_run(tmp_path)
    (tmp_path / "loop29" / "fast" / "loop.txt").unlink()
    with pytest.raises(DatasheetError, match="loop29/fast/loop.txt"):
        datasheet.read_loops(tmp_path)


def test_garbled_loop_file(tmp_path):
    loop_run(tmp_path)
    shutil.copy(case("loop_garbled.txt"), tmp_path / "loop15" / "slow" / "loop.txt")
    with pytest.raises(DatasheetError, match="loop15/slow/loop.txt:3"):
        datasheet.read_loops(tmp_path)


def test_sweep_means(tmp_path):
    means = datasheet.read_sweep(sweep_run(tmp_path))
    assert means["p27"][-16] == pytest.approx(room(-16), abs=1e-6)
    assert means["p27"][1] == pytest.approx(room(1), abs=1e-6)
    assert means["m40"][-7] == pytest.approx(room(-7) + 0.3 * slope(-7), abs=1e-6)


def test_missing_sweep_file(tmp_path):
    sweep_run(tmp_path)
    (tmp_path / "detsweep" / "tt" / "detsweep_p85.txt").unlink()
    with pytest.raises(DatasheetError, match="detsweep_p85.txt"):
        datasheet.read_sweep(tmp_path)


def test_drift_curves_keep_size_and_sign(tmp_path):
    curves = datasheet.drift_curves(datasheet.read_sweep(sweep_run(tmp_path)))
    assert list(curves) == ["m40", "p85"]
    assert len(curves["m40"]) == len(datasheet.DRIFT_DBM)
    assert curves["m40"] == pytest.approx([0.3] * len(datasheet.DRIFT_DBM), abs=2e-3)
    assert curves["p85"] == pytest.approx([-0.2] * len(datasheet.DRIFT_DBM), abs=2e-3)


def test_plots_are_700_by_450(tmp_path):
    means = datasheet.read_sweep(sweep_run(tmp_path / "sweep"))
    tables = datasheet.read_loops(loop_run(tmp_path / "loop"))
    datasheet.plot_detector_transfer(means, tmp_path / "transfer.png")
    datasheet.plot_detector_drift(means, tmp_path / "drift.png")
    datasheet.plot_loop_transients(tables, SUPPLIES, tmp_path / "loop.png")
    model = {15: 15.1, 23: 23.0, 29: 28.9}
    datasheet.plot_closed_loop(model, tables, SUPPLIES, tmp_path / "closed.png")
    datasheet.plot_wake_burst(tables, SUPPLIES, tmp_path / "wake.png")
    for name in ("transfer", "drift", "loop", "closed", "wake"):
        assert matplotlib.image.imread(tmp_path / f"{name}.png").shape[:2] == (450, 700)


def run_tool(*args):
    return subprocess.run([sys.executable, "-m", "tools.datasheet", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_names_its_runs(tmp_path):
    loops = loop_run(tmp_path / "loop")
    sweep = sweep_run(tmp_path / "sweep")
    transfer = transfer_run(tmp_path / "transfer", "target_dbm,model_dbm\n15,15.1\n29,28.9\n")
    done = run_tool(loops, "--sweep", sweep, "--transfer", transfer, "--doc", tmp_path)
    assert done.returncode == 0, done.stderr
    assert f"loop data from {loops}" in done.stdout
    assert f"detector sweep from {sweep}" in done.stdout
    assert f"model transfer from {transfer}" in done.stdout
    for name in ("detector_transfer", "detector_drift", "loop_transients", "closed_loop",
                 "wake_burst"):
        assert (tmp_path / f"{name}.png").exists()


def test_no_run_folder(tmp_path):
    with pytest.raises(DatasheetError, match="no sign-off run"):
        datasheet.read_loops(tmp_path / "none")


def test_command_fails_without_loop_data(tmp_path):
    (tmp_path / "empty").mkdir()
    done = run_tool(tmp_path / "empty", "--sweep", sweep_run(tmp_path / "sweep"),
                    "--doc", tmp_path)
    assert done.returncode != 0
    assert "missing or unreadable" in done.stderr
    assert "loop15/tt/loop.txt" in done.stderr
    assert not list(tmp_path.glob("*.png"))


def transfer_run(folder, text):
    path = folder / "transfer" / "tt" / "transfer.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder


def test_read_transfer_known_answer(tmp_path):
    run = transfer_run(tmp_path, "target_dbm,model_dbm\n15,15.2\n29,28.7\n")
    assert datasheet.read_transfer(run) == {15: pytest.approx(15.2), 29: pytest.approx(28.7)}


@pytest.mark.parametrize("text", ["", "target,model\n15,15\n23,23\n",
                                  "target_dbm,model_dbm\n15,15\n15,15.1\n",
                                  "target_dbm,model_dbm\n15,nan?\n23,23\n",
                                  "target_dbm,model_dbm\n15,15\n"])
def test_read_transfer_refuses_garbled_files(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.read_transfer(transfer_run(tmp_path, text))


def test_read_transfer_missing_run(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_transfer(tmp_path)


def test_settled_output_is_the_loop_benches_figure():
    assert datasheet.settled_output(loop_table(23, 3.3), 23, 3.3) == pytest.approx(23, abs=1e-3)
    low = loop_table(29, 3.0)
    low["env"] = low["env"] * 10 ** (-0.5 / 20)
    assert datasheet.settled_output(low, 29, 3.0) == pytest.approx(28.5, abs=1e-3)
