import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import bursts
from measure.wrdata import MeasureError
from synth import case, edge, figures, power_to_env, run_module, write_wrdata

VDD = 3.3
STEP = 10e-9
FRAME = 40e-6
SLOT = 20e-6
FIRST = 2e-6
START_DBM = -20.0
TOOL = Path(__file__).resolve().parent.parent / "tools" / "bursts_record.py"

# Each burst settles with its own time constant to its own offset from the target.
TAUS = [0.3e-6, 0.5e-6, 0.7e-6, 0.9e-6, 1.1e-6, 0.4e-6, 0.6e-6, 0.8e-6, 1.0e-6]
OFFSETS = [0.2, -0.3, 0.1, 0.0, -0.1, 0.3, -0.2, 0.05, 0.4]
GATES = [1.60, 1.60, 1.61, 1.60, 1.59, 1.60, 1.60, 1.60, 1.62]
OFF_GATES = [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.004, 0.0, 0.0]
LEAD = 1e-6  # EN before TXEN
LEADS = [LEAD] * 9


def sequence(targets=bursts.TARGETS, taus=TAUS, offsets=OFFSETS, gates=GATES,
             off_gates=OFF_GATES, leads=LEADS):
    """Nine short slots in short frames, EN up a lead before each and down with TXEN,
    first-order PA output from each TXEN edge."""
    count = len(targets)
    t = np.arange(0, FIRST + count * FRAME, STEP)
    en = np.zeros_like(t)
    txen = np.zeros_like(t)
    power = np.full_like(t, -44.0)
    vapc = np.zeros_like(t)
    vg = np.zeros_like(t)
    for index, target in enumerate(targets):
        rise = FIRST + index * FRAME
        fall = rise + SLOT
        wake = rise - leads[index]
        en += edge(t, wake, 0.0, VDD) - edge(t, fall, 0.0, VDD)
        txen += edge(t, rise, 0.0, VDD) - edge(t, fall, 0.0, VDD)
        middle = rise + STEP / 2
        inside = (t > middle) & (t <= fall)
        final = target + offsets[index]
        power[inside] = final + (START_DBM - final) * np.exp(-(t[inside] - middle) / taus[index])
        vapc[inside] = 0.8 + 0.02 * index + 0.2 * (t[inside] - middle) / 1e-6
        vg[t > fall - FRAME + SLOT / 2] = off_gates[index]
        vg[t > wake] = gates[index]
        vg[inside] = 2.5
        vg[t > fall] = 0.0
    return {"time": t, "env": power_to_env(power), "vapc": vapc, "en": en, "txen": txen,
            "vg": vg}


def settle(target, offset, tau):
    final = target + offset
    return tau * math.log((final - START_DBM) / (1 + offset)) * 1e6


def test_each_burst_against_its_own_edge_and_target():
    results = bursts.measure(sequence(), bursts.TARGETS, VDD)
    assert [result["burst"] for result in results] == list(range(1, 10))
    for index, result in enumerate(results):
        target = bursts.TARGETS[index]
        assert result["target_dbm"] == target
        assert result["edge_us"] == pytest.approx((FIRST + index * FRAME) * 1e6 + 0.005, abs=1e-6)
        assert result["settle_us"] == pytest.approx(
            settle(target, OFFSETS[index], TAUS[index]), abs=5e-3)
        assert result["err_db"] == pytest.approx(OFFSETS[index], abs=1e-3)
        assert result["excursion_db"] == pytest.approx(max(0.0, OFFSETS[index]), abs=1e-3)
        assert result["gate_before_v"] == pytest.approx(GATES[index], abs=1e-9)
        assert result["gate_off_v"] == pytest.approx(OFF_GATES[index], abs=1e-9)
        assert result["wake_us"] == pytest.approx(LEAD * 1e6, abs=1e-6)
        assert result["vapc_before_v"] == 0.0
        assert result["pedestal_v"] == pytest.approx(0.9 + 0.02 * index, abs=1e-6)


def test_summary_figures():
    values = dict(bursts.summary(bursts.measure(sequence(), bursts.TARGETS, VDD)))
    assert values["burst5_settle_us"] == pytest.approx(settle(23, -0.1, 1.1e-6), abs=5e-3)
    assert values["worst_settle_us"] == values["burst5_settle_us"]
    assert values["worst_settle_burst"] == 5
    assert values["worst_err_db"] == pytest.approx(0.4, abs=1e-3)
    assert values["worst_err_burst"] == 9
    assert values["worst_excursion_burst"] == 9
    assert values["worst_gate_shift_v"] == pytest.approx(0.02, abs=1e-9)
    assert values["worst_gate_shift_burst"] == 9
    assert values["worst_gate_off_shift_v"] == pytest.approx(0.004, abs=1e-9)
    assert values["worst_gate_off_shift_burst"] == 7
    assert values["repeat_err_diff_db"] == pytest.approx(0.2, abs=1e-3)
    assert values["repeat_pedestal_diff_v"] == pytest.approx(0.16, abs=1e-6)


def test_unsettled_burst_is_noted(capsys):
    offsets = list(OFFSETS)
    offsets[3] = -1.5
    results = bursts.measure(sequence(offsets=offsets), bursts.TARGETS, VDD)
    assert results[3]["unsettled"]
    assert "burst 4 at 21 dBm ends its slot outside" in capsys.readouterr().err


# WORST BURST

def result(number, **values):
    base = {"burst": number, "target_dbm": 23, "settle_us": 1.0, "excursion_db": 0.0,
            "err_db": 0.0, "gate_off_v": 0.0, "gate_before_v": 1.6, "vapc_before_v": 0.0,
            "pedestal_v": 0.8}
    base.update(values)
    return base


@pytest.mark.parametrize("name, low, high", [
    ("settle_us", 1.2, 3.4), ("excursion_db", 0.1, 0.6), ("err_db", 0.2, -0.7),
    ("vapc_before_v", 0.0, 0.003),
])
def test_worst_burst_in_both_orders(name, low, high):
    for numbers in ((1, 2), (2, 1)):
        results = sorted([result(numbers[0], **{name: low}), result(numbers[1], **{name: high})],
                         key=lambda item: item["burst"])
        values = dict(bursts.summary(results))
        stem = name.rsplit("_", 1)[0]
        assert values[f"worst_{name}"] == high
        assert values[f"worst_{stem}_burst"] == numbers[1]


def test_worst_shutdown_gate_in_both_orders():
    for shifts, burst in (((0.002, -0.005), 3), ((-0.005, 0.002), 2)):
        results = [result(1), result(2, gate_off_v=shifts[0]), result(3, gate_off_v=shifts[1])]
        values = dict(bursts.summary(results))
        assert values["worst_gate_off_shift_v"] == -0.005
        assert values["worst_gate_off_shift_burst"] == burst


def test_worst_takes_the_larger_magnitude():
    assert bursts.worst([0.3, -0.5]) == 1
    assert bursts.worst([-0.5, 0.3]) == 0
    assert bursts.worst([0.2, 0.2]) == 0


# TXEN EDGES

def test_missing_slot_fails():
    with pytest.raises(MeasureError, match="expected 9 slots"):
        bursts.measure(sequence(targets=bursts.TARGETS[:8]), bursts.TARGETS, VDD)


def test_inverted_txen_fails():
    data = sequence()
    data["txen"] = VDD - data["txen"]
    with pytest.raises(MeasureError, match="does not fall once after each rise"):
        bursts.measure(data, bursts.TARGETS, VDD)


def test_en_that_falls_inside_a_slot_fails():
    data = sequence()
    slot = (data["time"] > FIRST + 2 * FRAME + 5e-6) & (data["time"] < FIRST + 2 * FRAME + 6e-6)
    data["en"][slot] = 0.0
    with pytest.raises(MeasureError, match="EN rises 10 and falls 10 times"):
        bursts.measure(data, bursts.TARGETS, VDD)


def test_en_after_txen_fails():
    data = sequence(leads=[LEAD] * 4 + [-0.5e-6] + [LEAD] * 4)
    with pytest.raises(MeasureError, match="EN is not high over each TXEN pulse"):
        bursts.measure(data, bursts.TARGETS, VDD)


def test_slot_that_never_reaches_high_fails():
    data = sequence()
    slot = (data["time"] > FIRST + 2 * FRAME) & (data["time"] < FIRST + 3 * FRAME)
    data["txen"][slot] = np.minimum(data["txen"][slot], 0.8 * VDD)
    with pytest.raises(MeasureError, match="never reaches 90%"):
        bursts.measure(data, bursts.TARGETS, VDD)


# DECK SEQUENCE

def test_sources_follow_the_frames():
    text = bursts.sources(bursts.schedule())
    en, rest = text.split("vtxen")
    txen, vset = rest.split("vvset")
    en_times = [float(value) * 1e-6 for value in re.findall(r"([\d.]+)u", en)]
    times = [float(value) * 1e-6 for value in re.findall(r"([\d.]+)u", txen)]
    assert len(times) == 4 * 9
    rises, falls = np.array(times[0::4]), np.array(times[2::4])
    assert np.allclose(np.diff(rises), 4.615e-3, rtol=0, atol=1e-12)
    assert np.allclose(falls - rises, 577e-6, rtol=0, atol=1e-12)
    assert np.allclose(np.array(times[1::4]) - rises, 10e-9, rtol=0, atol=1e-15)
    assert len(en_times) == 4 * 9
    assert np.allclose(rises - np.array(en_times[0::4]), 2e-6, rtol=0, atol=1e-12)
    assert np.allclose(np.array(en_times[2::4]), falls, rtol=0, atol=1e-12)
    assert "ven en_s 0 pwl(0 0" in en

    steps = [float(value) * 1e-6 for value in re.findall(r"([\d.]+)u \{vset\d+\} \S+u", vset)]
    assert len(steps) == 8
    for step, fall, rise in zip(steps, falls[:-1], rises[1:]):
        assert fall + 1e-3 < step < rise - 1e-3
    assert re.findall(r"^\+ .* \{vset(\d+)\}\)?$", vset, re.MULTILINE) == \
        ["17", "19", "21", "23", "25", "27", "29", "15"]
    assert "pwl(0 {vset15}" in vset


# COMMAND LINE

def test_file_run_prints_every_burst(tmp_path):
    path = write_wrdata(tmp_path / "bursts.txt", sequence())
    done = run_module("bursts", "--file", path, "--vdd", "3.3")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["burst3_settle_us"] == pytest.approx(settle(19, 0.1, 0.7e-6), abs=5e-3)
    assert values["burst9_pedestal_v"] == pytest.approx(1.06, abs=1e-5)
    assert len([name for name in values if name.startswith("burst")]) == 9 * 7


@pytest.mark.parametrize("bad, message", [
    ("does_not_exist.txt", "cannot read"), ("empty.txt", "empty file"),
    ("loop_garbled.txt", "is not a finite number"),
])
def test_bad_file_fails(bad, message):
    done = run_module("bursts", "--file", case(bad), "--vdd", "3.3")
    assert done.returncode != 0
    assert message in done.stderr
    assert " = " not in done.stdout


def test_garbled_burst_run_fails(tmp_path):
    path = write_wrdata(tmp_path / "bursts.txt", sequence())
    lines = open(path).read().split("\n")
    lines[5000] = lines[5000].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines))
    done = run_module("bursts", "--file", path, "--vdd", "3.3")
    assert done.returncode != 0
    assert "bursts.txt:5001:" in done.stderr
    assert done.stdout == ""


def test_missing_column_fails(tmp_path):
    data = sequence()
    del data["vg"]
    path = write_wrdata(tmp_path / "bursts.txt", data)
    done = run_module("bursts", "--file", path, "--vdd", "3.3")
    assert done.returncode != 0
    assert "missing column vg" in done.stderr


def test_bench_needs_signoff():
    done = run_module("bursts")
    assert done.returncode != 0
    assert "is not set; run this through signoff" in done.stderr


# RECORD

def record_tool():
    spec = importlib.util.spec_from_file_location("bursts_record", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_record_reads_each_corner(tmp_path, monkeypatch):
    tool = record_tool()
    monkeypatch.setattr(tool, "RUNS", tmp_path)
    (tmp_path / "tt").mkdir()
    results = bursts.measure(sequence(), bursts.TARGETS, VDD)
    bursts.write_csv(tmp_path / "tt" / "bursts.csv", results)
    rows = tool.load("tt")
    assert [row["burst"] for row in rows] == list(range(1, 10))
    assert rows[8]["err_db"] == pytest.approx(0.4, abs=1e-3)
    assert tool.exceptions("tt", rows) == [
        "burst 3 (19 dBm) at tt starts from a gate of 1.610 V",
        "burst 5 (23 dBm) at tt starts from a gate of 1.590 V",
        "burst 7 (27 dBm) at tt wakes from a gate of 0.004 V",
        "burst 9 (15 dBm) at tt starts from a gate of 1.620 V"]


def test_record_fails_on_a_missing_or_garbled_corner(tmp_path, monkeypatch):
    tool = record_tool()
    monkeypatch.setattr(tool, "RUNS", tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        tool.load("slow")
    (tmp_path / "fast").mkdir()
    bursts.write_csv(tmp_path / "fast" / "bursts.csv",
                     bursts.measure(sequence(), bursts.TARGETS, VDD))
    text = (tmp_path / "fast" / "bursts.csv").read_text().replace("0.9", "O.9", 1)
    (tmp_path / "fast" / "bursts.csv").write_text(text)
    with pytest.raises(MeasureError, match="not a number"):
        tool.load("fast")


def test_record_reads_the_run_times(tmp_path):
    log = tmp_path / "bursts.log"
    log.write_text("Wall time: 133 s\nCPU time of the shell and its children:\n"
                   "0m0.000000s 0m0.000000s\n5m48.170000s 0m20.520000s\n")
    wall, cpu = record_tool().times(log)
    assert wall == 133
    assert cpu == pytest.approx((348.17 + 20.52) / 60, abs=1e-6)
    log.write_text("Wall time: 133 s\n")
    with pytest.raises(MeasureError, match="no wall or CPU time"):
        record_tool().times(log)


# MODE CURRENTS

def current_logs(folder, transmit="idd_ma = 0.6", idle="idle_ma = 0.4", shutdown="idd_ua = 0.5"):
    """Run logs of loop29 and wake and the post script's log of shutdown at tt. The figures
    are test values, not runs."""
    for bench, line, log in (("loop29", transmit, "run.log"), ("wake", idle, "run.log"),
                             ("shutdown", shutdown, "post.log")):
        if line is None:
            continue
        (folder / bench / "tt").mkdir(parents=True)
        (folder / bench / "tt" / log).write_text(
            "Doing analysis at TEMP = 27.000000\nidle_idd = 4.1e-04 from= 7.5e-06 to= 8e-06\n"
            f"{line}\nNote: Simulation executed from .control section\n")


def test_frame_average_from_each_mode(tmp_path):
    tool = record_tool()
    current_logs(tmp_path)
    currents = tool.mode_currents(tmp_path)
    assert currents["transmit"][0] == pytest.approx(0.6)
    assert currents["idle"][0] == pytest.approx(0.4)
    assert currents["shutdown"][0] == pytest.approx(0.5e-3)
    cycled, held, durations = tool.frame_average(currents)
    assert durations["shutdown"] == pytest.approx(4.615e-3 - 577e-6 - 2e-6)
    assert cycled == pytest.approx((0.6 * 577 + 0.4 * 2 + 0.5e-3 * 4036) / 4615)
    assert held == pytest.approx((0.6 * 577 + 0.4 * 4038) / 4615)


def test_mode_currents_in_the_wrong_order_fail(tmp_path):
    current_logs(tmp_path, transmit="idd_ma = 0.4", idle="idle_ma = 0.6")
    with pytest.raises(MeasureError, match="rising order"):
        record_tool().mode_currents(tmp_path)


@pytest.mark.parametrize("line, message", [
    ("idle_idd = 0.4", "no line 'idle_ma = number'"),
    ("idle_ma = O.4", "not a number"),
    ("idle_ma = 0.4\nidle_ma = 0.5", "reads 0.4, 0.5"),
    ("idle_ma = 0.4\nidle_ma = 0.4", None),
    ("idle_ma = -0.4", "not a current"),
])
def test_bad_mode_current_fails(tmp_path, line, message):
    current_logs(tmp_path, idle=line)
    if message is None:
        assert record_tool().mode_currents(tmp_path)["idle"][0] == pytest.approx(0.4)
        return
    with pytest.raises(MeasureError, match=message):
        record_tool().mode_currents(tmp_path)


def test_figure_in_the_post_log_must_agree_with_the_run_log(tmp_path):
    current_logs(tmp_path)
    (tmp_path / "loop29" / "tt" / "post.log").write_text("idd_ma = 0.7\n")
    with pytest.raises(MeasureError, match="reads 0.6, 0.7"):
        record_tool().mode_currents(tmp_path)


def test_missing_transmit_run_fails(tmp_path):
    current_logs(tmp_path, transmit=None)
    with pytest.raises(MeasureError, match="no run log"):
        record_tool().mode_currents(tmp_path)
    (tmp_path / "loop29" / "tt").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no run log"):
        record_tool().mode_currents(tmp_path)


def test_missing_shutdown_run_fails(tmp_path):
    current_logs(tmp_path, shutdown=None)
    with pytest.raises(MeasureError):
        record_tool().mode_currents(tmp_path)


def test_shutdown_current_below_print_resolution(tmp_path):
    tool = record_tool()
    current_logs(tmp_path, shutdown="idd_ua = 0.00000")
    currents = tool.mode_currents(tmp_path)
    assert currents["shutdown"][0] == 0.0
    cycled, _, _ = tool.frame_average(currents)
    assert cycled == pytest.approx((0.6 * 577 + 0.4 * 2) / 4615)


def test_record_text_gives_the_frame_average(tmp_path):
    tool = record_tool()
    current_logs(tmp_path)
    currents = tool.mode_currents(tmp_path)
    rows = [{name: float(value) for name, value in row.items() if name in bursts.COLUMNS}
            for row in bursts.measure(sequence(gates=[1.6] * 9, off_gates=[0.0] * 9),
                                      bursts.TARGETS, VDD)]
    fits = {"tt": {name: 1e-6 for name, *_ in tool.FIT}}
    text = tool.record(["tt"], {"tt": rows}, fits, (60, 1.5), "abc1234", [], currents,
                       "a test run")
    cycled = (0.6 * 577 + 0.4 * 2 + 0.5e-3 * 4036) / 4615
    assert f"| low | {cycled * 1e3:.1f} uA |" in text
    assert "| shutdown | 0.500 uA | 4036 us | shutdown.idd_ua," in text
    assert "from a test run" in text
    assert "Every burst at every corner behaved like the first." in text
