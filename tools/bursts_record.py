#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import bursts, waveform  # noqa: E402
from measure.wrdata import MeasureError, read  # noqa: E402

COMMAND = "make bursts"
RUNS = ROOT / "build" / "bursts" / "spec" / "bursts"
LOG = ROOT / "build" / "bursts.log"
RECORD = ROOT / "doc" / "bursts.md"
PLOT = ROOT / "doc" / "bursts.png"
GENERATED = ("doc/bursts.md", "doc/bursts.png")

SETTLE_LIMIT = 10.0  # us
SETTLE_STRETCH = 5.0  # us
EXCURSION_LIMIT = 1.0  # dB
ERROR_LIMIT = {15: 1.5}  # dB, 1.0 dB at every other target
RESTORED = 1e-3  # V, gate and V_APC before each edge against the first burst's
WINDOW = (-3e-6, 13e-6)  # plotted around each TXEN edge
WIDTH = 95
TIE = 5e-3  # us, settling times equal to the digits shown

CORNER_WORDS = {
    "tt": "tt, 3.3 V, 27 C",
    "slow": "ss, 3.0 V, -40 C, wcs resistors, capacitors and HBTs",
    "fast": "ff, 3.6 V, 85 C, bcs resistors, capacitors and HBTs",
}
FIT = (("gain", "adder gain times ideality", 1, "{:.3f}"),
       ("ratio", "reference to rectifier current", 1, "{:.3f}"),
       ("coupling", "emitter swing per volt at RFIN", 1, "{:.3f}"),
       ("tau_det", "detector pole, each of three (ns)", 1e9, "{:.1f}"),
       ("rc_int", "R_int C_int (us)", 1e6, "{:.3f}"),
       ("offset", "integrator op-amp offset (mV)", 1e3, "{:.2f}"),
       ("vg_pedestal", "gate with TXEN low (V)", 1, "{:.3f}"),
       ("vg_top", "top of the gate range (V)", 1, "{:.3f}"),
       ("t_ready", "EN to ready (us)", 1e6, "{:.3f}"),
       ("tau_wake", "gate up from VSS after EN (ns)", 1e9, "{:.1f}"),
       ("tau_return", "gate back to the pedestal with TXEN low (ns)", 1e9, "{:.1f}"),
       ("tau_off", "gate down to VSS after EN falls (ns)", 1e9, "{:.1f}"))

# MODE CURRENTS
# (mode, bench, figure, scale to mA), each read from the bench's run at tt
CURRENTS = (("transmit", "loop29", "idd_ma", 1.0),
            ("idle", "wake", "idle_ma", 1.0),
            ("shutdown", "shutdown", "idd_ua", 1e-3))
CURRENT_RUN = "build/signoff/sispac/spec"
LOGS = ("run.log", "post.log")


# RUN FOLDER

def load(corner):
    path = RUNS / corner / "bursts.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not rows or tuple(rows[0]) != bursts.COLUMNS:
        raise MeasureError(f"{path}: expected the columns {', '.join(bursts.COLUMNS)}")
    if len(rows) != len(bursts.TARGETS):
        raise MeasureError(f"{path}: {len(rows)} bursts, expected {len(bursts.TARGETS)}")
    try:
        return [{name: float(row[name]) for name in bursts.COLUMNS} for row in rows]
    except (TypeError, ValueError):
        raise MeasureError(f"{path}: a value is not a number") from None


def fitted(corner):
    path = RUNS / corner / "sispac_env_fit.inc"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", text))
    missing = [name for name, *_ in FIT if name not in values] + \
              [name for name in ("vdd",) if name not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return {name: float(value) for name, value in values.items()}


def times(log):
    """Wall seconds and CPU minutes of the shell's children, from the make target's log."""
    try:
        text = log.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from None
    wall = re.search(r"Wall time: (\d+) s", text)
    cpu = re.search(r"CPU time of the shell and its children:\n.*\n(\d+)m([\d.]+)s (\d+)m([\d.]+)s",
                    text)
    if not wall or not cpu:
        raise MeasureError(f"{log}: no wall or CPU time")
    user = int(cpu.group(1)) * 60 + float(cpu.group(2))
    system = int(cpu.group(3)) * 60 + float(cpu.group(4))
    return int(wall.group(1)), (user + system) / 60


def figure_in(folder, name):
    """The value that a bench run's logs (the deck's run.log and the post script's post.log)
    print as 'name = number', the same each time it is printed, and the log it came from."""
    logs = [folder / log for log in LOGS if (folder / log).is_file()]
    if not logs:
        raise MeasureError(f"cannot read {folder / LOGS[0]}: no run log in {folder}")
    found = []
    for path in logs:
        text = path.read_text(errors="replace")
        found += [(value, path) for value in
                  re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)]
    if not found:
        raise MeasureError(f"{folder}: no line '{name} = number' in {', '.join(LOGS)}")
    try:
        values = {float(value) for value, _ in found}
    except ValueError:
        raise MeasureError(f"{folder}: {name} is not a number") from None
    if len(values) != 1 or not all(np.isfinite(value) for value in values):
        raise MeasureError(f"{folder}: {name} reads {', '.join(value for value, _ in found)}")
    return values.pop(), found[0][1]


def mode_currents(run):
    """Supply current in mA of each mode and the log it came from, from a run's spec folder."""
    currents = {}
    for mode, bench, name, scale in CURRENTS:
        folder = Path(run) / bench / "tt"
        value, path = figure_in(folder, name)
        value *= scale
        # The shutdown current may print as zero at five decimals of a microampere.
        if value < 0 or (value == 0 and mode != "shutdown"):
            raise MeasureError(f"{path}: {name} is {value:g}, not a current")
        currents[mode] = (value, path)
    ordered = [currents[mode][0] for mode in ("shutdown", "idle", "transmit")]
    if ordered != sorted(ordered) or len(set(ordered)) != len(ordered):
        raise MeasureError("expected shutdown, idle and transmit currents in rising order")
    return currents


def frame_average(currents):
    """Average supply current over a frame in mA with EN cycled and with EN held high, and
    the time in each mode."""
    durations = {"transmit": bursts.SLOT, "idle": bursts.WAKE,
                 "shutdown": bursts.FRAME - bursts.SLOT - bursts.WAKE}
    cycled = sum(currents[mode][0] * durations[mode] for mode in durations) / bursts.FRAME
    held = (currents["transmit"][0] * bursts.SLOT
            + currents["idle"][0] * (bursts.FRAME - bursts.SLOT)) / bursts.FRAME
    return cycled, held, durations


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout
    changed = [line[3:] for line in status.splitlines() if line[3:] not in GENERATED]
    return head, changed


# VERDICT

def exceptions(corner, rows):
    first = rows[0]
    found = []
    for row in rows:
        label = f"burst {int(row['burst'])} ({int(row['target_dbm'])} dBm) at {corner}"
        limit = ERROR_LIMIT.get(int(row["target_dbm"]), 1.0)
        if abs(row["gate_off_v"] - first["gate_off_v"]) > RESTORED:
            found.append(f"{label} wakes from a gate of {row['gate_off_v']:.3f} V")
        if abs(row["gate_before_v"] - first["gate_before_v"]) > RESTORED:
            found.append(f"{label} starts from a gate of {row['gate_before_v']:.3f} V")
        if abs(row["vapc_before_v"]) > RESTORED:
            found.append(f"{label} has V_APC at {row['vapc_before_v']:.3f} V before TXEN")
        if row["excursion_db"] > EXCURSION_LIMIT:
            found.append(f"{label} rises {row['excursion_db']:.2f} dB above its target")
        if row["settle_us"] > SETTLE_LIMIT:
            found.append(f"{label} settles in {row['settle_us']:.2f} us")
        if abs(row["err_db"]) > limit:
            found.append(f"{label} holds {row['err_db']:+.2f} dB from its target")
    return found


def same(first, other):
    return all(abs(first[name] - other[name]) < tolerance for name, tolerance in
               (("settle_us", TIE), ("excursion_db", 5e-4), ("err_db", 5e-4),
                ("gate_off_v", 5e-4), ("gate_before_v", 5e-4), ("vapc_before_v", 5e-4), ("pedestal_v", 5e-4)))


def slow_bursts(results):
    return [f"burst {int(row['burst'])} at {corner} ({row['settle_us']:.2f} us)"
            for corner, rows in results.items() for row in rows
            if row["settle_us"] > SETTLE_STRETCH]


# RECORD

def volts(value):
    """Three decimals, with no minus sign on a value that shows as zero."""
    return f"{round(value, 3) + 0.0:.3f} V"


def burst_table(rows):
    lines = ["| burst | target | EN lead | settling | excursion | error | gate off | gate before "
             "| V_APC before | pedestal |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {int(row['burst'])} | {int(row['target_dbm'])} dBm "
                     f"| {row['wake_us']:.2f} us "
                     f"| {row['settle_us']:.2f} us | {row['excursion_db']:.3f} dB "
                     f"| {row['err_db']:+.3f} dB | {volts(row['gate_off_v'])} "
                     f"| {volts(row['gate_before_v'])} "
                     f"| {volts(row['vapc_before_v'])} | {row['pedestal_v']:.3f} V |")
    return "\n".join(lines)


def fit_table(corners, fits):
    lines = ["| parameter | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    for name, words, scale, style in FIT:
        lines.append(f"| {words} | "
                     + " | ".join(style.format(fits[corner][name] * scale) for corner in corners)
                     + " |")
    return "\n".join(lines)


def current_table(currents, durations, cycled, held):
    lines = ["| mode | supply current | time in a frame | source |", "|---|---|---|---|"]
    for mode, bench, name, _ in CURRENTS:
        value, path = currents[mode]
        if value < 0.01:
            shown = f"{value * 1e3:.3f} uA"
        else:
            shown = f"{value:.3f} mA"
        lines.append(f"| {mode} | {shown} | {durations[mode] * 1e6:g} us "
                     f"| {bench}.{name}, {relative(path)} |")
    lines += ["", "| EN in the off-time | frame average |", "|---|---|",
              f"| low | {cycled * 1e3:.1f} uA |",
              f"| held high | {held * 1e3:.1f} uA |"]
    return "\n".join(lines)


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def record(corners, results, fits, run_times, head, changed, currents, currents_run):
    wall, cpu = run_times
    source = f"commit {head}" + (" with uncommitted changes to " + ", ".join(changed)
                                 if changed else "")
    found = [item for corner in corners for item in exceptions(corner, results[corner])]
    slow = slow_bursts(results)
    slowest = max(row["settle_us"] for corner in corners for row in results[corner])
    tied = [f"burst {int(row['burst'])} ({int(row['target_dbm'])} dBm) at {corner}"
            for corner in corners for row in results[corner]
            if row["settle_us"] > slowest - TIE]
    repeated = all(same(results[corner][0], results[corner][-1]) for corner in corners)
    cycled, held, durations = frame_average(currents)

    text = ["# Burst sequence", ""]
    text += [
        "SISPAC is shut down between GSM slots. EN is low in the off-time, which holds V_APC at "
        "0 V, turns every bias off and pulls the integrator output to VSS. EN rises one "
        f"datasheet wake time ({bursts.WAKE * 1e6:g} us) before each TXEN edge, and the circuit "
        "qualifies TXEN only once its ready delay has run out, so each slot should start from "
        "the same state whatever the target of the slot before it. The burst run checks this "
        "on the envelope model over nine bursts. Eight 4.615 ms frames carry one 577 us slot "
        "each, with the target stepping from 15 to 29 dBm in 2 dB steps, and a ninth slot "
        "returns to 15 dBm. EN and TXEN have 10 ns edges and fall together at the end of the "
        "slot. VSET steps to the next entry of the VSET table 2 ms before the next slot. Each "
        "of the three drives its pin through 1 kohm as in the loop benches.",
        "",
        "Every burst figure below comes from the envelope model, not from the transistors. At "
        "each corner the bench first runs the detector, V_APC path and wake blocks on the "
        "transistors (detector core extracted from its layout) and fits the model's parameters "
        "to them, as the model bench does, and then runs the whole sequence once through the "
        "fitted model and the bench PA. The wake run gives the ready delay and the rates at "
        "which the gate rises from VSS to the pedestal after EN, returns to the pedestal after "
        "TXEN falls and drops to VSS after EN falls.",
        "",
        "## Supply current over a frame",
        "",
        "The average supply current over a frame is the current of each mode weighted by its "
        "time in the frame. The mode currents are transistor figures at tt (3.3 V, 27 C) from "
        f"{currents_run}, read from the run logs named below. The transmit and idle figures "
        "include the 10 uA that the benches feed into IBIAS from VDD. With EN held high the "
        "circuit idles through the whole off-time.",
        "",
        current_table(currents, durations, cycled, held),
        "",
    ]
    text += [
        "## Run",
        "",
        f"The record and its plot were generated by tools/bursts_record.py from the `{COMMAND}` "
        f"run of {source} (`signoff sim sweeps/bursts.toml bursts --corner "
        f"{','.join(corners)} --samples 0 -j 3`). Do not edit them by hand. The run took "
        f"{wall / 60:.1f} minutes of wall time and {cpu:.1f} CPU minutes, with the corners run "
        "in parallel. The transient has a 20 ns maximum step over the whole 37.6 ms sequence.",
        "",
        "| corner | devices, supply, temperature |",
        "|---|---|",
    ]
    text += [f"| {corner} | {CORNER_WORDS.get(corner, corner)} |" for corner in corners]
    text += ["", "The fitted parameters at each corner:", "", fit_table(corners, fits), ""]

    text += ["## Bursts", "",
             "The EN lead runs from the EN edge to the TXEN edge. Settling runs from the TXEN "
             "edge to the last entry into the target +-1 dB. Excursion is the highest PA output "
             "above the target in the slot. The error is the mean PA output over the last 1 us "
             "of the slot minus the target. The gate off is read 0.1 us before the EN edge, gate "
             "and V_APC before are read 0.1 us before the TXEN edge, and the pedestal is V_APC "
             "0.5 us after it.", ""]
    for corner in corners:
        text += [f"### {corner}", "", burst_table(results[corner]), ""]

    text += ["## Findings", ""]
    if found:
        text += ["Not every burst behaved like the first:", ""]
        text += [f"- {item}" for item in found]
        text += [""]
    else:
        text += [
            "Every burst at every corner behaved like the first. The gate was at the first "
            f"burst's shutdown level before each EN edge and back at its pedestal within "
            f"{RESTORED * 1e3:.0f} mV before each TXEN edge, V_APC was 0 V before each TXEN "
            "edge, no burst rose more than 1 dB above its target, and every burst settled "
            "within the specification's 10 us and held its target within the limit of the "
            "closed-loop accuracy rows (+-1.5 dB at 15 dBm, +-1.0 dB above).", ""]
    if slow:
        text += ["The stretch aim of 5 us was missed by " + ", ".join(slow) + ".", ""]
    else:
        text += [f"Every burst also met the 5 us stretch aim. The slowest "
                 f"{'were' if len(tied) > 1 else 'was'} {' and '.join(tied)}, "
                 f"in {slowest:.2f} us.", ""]
    if repeated and bursts.TARGETS[-1] == bursts.TARGETS[0]:
        text += ["The last burst, back at the first target after the 29 dBm burst, repeated "
                 "the first burst's figures to the digits shown at every corner.", ""]
    text += [
        "![PA output, V_APC and gate over the nine slots at tt](bursts.png)",
        "",
        "The plot shows the nine slots at tt side by side, from 3 us before to 13 us after "
        "each TXEN edge, so the EN edge and the gate's rise from VSS are in view. The off-time "
        "and the rest of each 577 us slot are cut out. The shaded bands are each target +-1 dB, "
        "and PA output below 5 dBm (with TXEN low it is near -44 dBm) lies off the scale.",
        "",
        "## Not run",
        "",
        "- The burst sequence on the transistors. The transistor loops remain single slots of "
        "4 to 15 us, and the circuit's wake and shutdown are checked by the wake block run "
        "alone.",
        "- The model's supply current. The frame average is computed from the transistor "
        "figures above, not simulated over the sequence.",
        "- Mismatch samples and the crossings. The run covers the three CI corners only.",
        "- Target steps down within the sequence other than the return from 29 to 15 dBm.",
        "",
    ]
    return "\n".join(wrap(line) for line in text)


def wrap(line):
    if line.startswith(("|", "#", "!")) or len(line) <= WIDTH:
        return line
    indent = "  " if line.startswith("- ") else ""
    return textwrap.fill(line, WIDTH, subsequent_indent=indent, break_on_hyphens=False)


# PLOT

def plot(corner, vdd):
    table = read(str(RUNS / corner / "bursts" / "bursts.txt"), "time", bursts.RUN_COLUMNS)
    edges, _ = bursts.slots_in(table, vdd, len(bursts.TARGETS))
    width = WINDOW[1] - WINDOW[0]
    gap = 0.15 * width

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    t = table["time"]
    for index, ((rise, _), target) in enumerate(zip(edges, bursts.TARGETS)):
        keep = (t >= rise + WINDOW[0]) & (t <= rise + WINDOW[1])
        offset = index * (width + gap) - WINDOW[0]
        x = (t[keep] - rise + offset) * 1e6
        left, right = (offset + WINDOW[0]) * 1e6, (offset + WINDOW[1]) * 1e6
        upper.fill_between([offset * 1e6, right], target - 1, target + 1,
                           color="tab:green", alpha=0.2, linewidth=0)
        upper.plot(x, waveform.envelope_dbm(table["env"][keep]), color="tab:blue", linewidth=1)
        lower.plot(x, table["vg"][keep], color="0.5", linewidth=1,
                   label="gate" if index == 0 else None)
        lower.plot(x, table["vapc"][keep], color="tab:red", linewidth=1,
                   label="V_APC" if index == 0 else None)
        for axis in (upper, lower):
            axis.axvline(left - gap * 0.5e6, color="0.7", linewidth=0.5)

    ticks = [index * (width + gap) * 1e6 - WINDOW[0] * 1e6 for index in range(len(edges))]
    lower.set_xticks(ticks, [f"{target}" for target in bursts.TARGETS])
    lower.set_xlabel("target of each slot (dBm), TXEN edge at the tick")
    upper.set_ylabel("PA output (dBm)")
    upper.set_ylim(5, 32)
    lower.set_ylabel("volts")
    lower.set_ylim(-0.1, max(2.0, float(np.max(table["vg"])) + 0.1))
    lower.legend(loc="upper right", fontsize=8)
    upper.set_title(f"Envelope model, nine slots at {corner}, off-time cut out", fontsize=10)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(prog="bursts_record")
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--plot", default="tt", help="corner of the plot")
    parser.add_argument("--currents", default=os.environ.get("SIGNOFF_RUN", CURRENT_RUN),
                        help="spec folder of the sign-off run whose loop29, wake and shutdown "
                             "logs at tt give the mode currents (default: SIGNOFF_RUN, else "
                             f"{CURRENT_RUN})")
    parser.add_argument("--currents-run", default=os.environ.get("CURRENTS_RUN"),
                        help="words naming that run in the record, such as its command and "
                             "commit (default: CURRENTS_RUN, else the folder)")
    args = parser.parse_args()
    corners = args.corners.split(",")
    try:
        if args.plot not in corners:
            raise MeasureError(f"the plot's corner {args.plot} was not run")
        results = {corner: load(corner) for corner in corners}
        fits = {corner: fitted(corner) for corner in corners}
        currents = mode_currents(ROOT / args.currents)
        text = record(corners, results, fits, times(LOG), *commit(), currents,
                      args.currents_run or f"the sign-off run in {args.currents}")
        plot(args.plot, fits[args.plot]["vdd"])
    except MeasureError as error:
        sys.exit(f"bursts_record: {error}")
    RECORD.write_text(text)
    print(f"bursts_record: wrote {RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
