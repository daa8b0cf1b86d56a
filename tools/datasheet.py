import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt

from measure import drift, loop, waveform
from measure.wrdata import MeasureError, read

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
LIMITS = ROOT / "signoff" / "sispac.limits.toml"
LOOP_RUN = "build/signoff/sispac/spec"
SWEEP_OUT = "build/datasheet"
SWEEP_COMMAND = ["signoff", "sim", "sweeps/datasheet.toml", "detsweep", "--corner", "tt",
                 "--samples", "0", "--out", SWEEP_OUT]
TRANSFER_OUT = "build/datasheet_transfer"
TRANSFER_COMMAND = ["signoff", "sim", "sweeps/datasheet.toml", "transfer", "--corner", "tt",
                    "--samples", "0", "--out", TRANSFER_OUT]

TEMPERATURES = {"m40": -40, "p27": 27, "p85": 85}
SWEEP_DBM = range(-16, 2)
DRIFT_DBM = range(-15, 1)
DRIFT_LIMITS = {0: 0.5, -15: 1.5}  # dB
TARGETS_DBM = (15, 23, 29)
CORNERS = ("tt", "slow", "fast")

SIZE = (7.0, 4.5)  # inches at 100 dpi
DPI = 100
TEMPERATURE_COLOURS = {"m40": "tab:blue", "p27": "tab:green", "p85": "tab:red"}
TARGET_COLOURS = {15: "tab:blue", 23: "tab:green", 29: "tab:red"}
CORNER_STYLES = {"tt": "-", "slow": "--", "fast": ":"}
WAKE_TARGET_DBM = 15


class DatasheetError(Exception):
    pass


# INPUTS

def corner_supplies(path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def read_loops(run):
    """Loop tables by (target, corner) from a sign-off run's spec folder."""
    if not Path(run).is_dir():
        raise DatasheetError(f"no sign-off run at {run} (give the spec folder of a finished "
                             f"run of signoff/sispac.toml)")
    tables = {}
    problems = []
    for target in TARGETS_DBM:
        for corner in CORNERS:
            path = Path(run) / f"loop{target}" / corner / "loop.txt"
            try:
                tables[target, corner] = read(str(path.resolve()), "time",
                                              ["env", "vapc", "txen", "gate", "en"])
            except MeasureError as error:
                problems.append(str(error))
    if problems:
        raise DatasheetError(f"loop data in {run} is missing or unreadable:\n  "
                             + "\n  ".join(problems))
    return tables


def read_sweep(run):
    """Plateau means of V_A by temperature tag and level, from a detsweep run at tt."""
    means = {}
    for tag in TEMPERATURES:
        path = str((Path(run) / "detsweep" / "tt" / f"detsweep_{tag}.txt").resolve())
        try:
            means[tag] = drift.plateau_means(read(path, "time", ["va", "lvl"]), path,
                                             levels=SWEEP_DBM)
        except MeasureError as error:
            raise DatasheetError(str(error)) from None
    return means


def run_signoff(command, name, out):
    print("datasheet: " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise DatasheetError(f"the {name} exited with {result.returncode}")
    return str(ROOT / out / "spec")


def run_sweep():
    return run_signoff(SWEEP_COMMAND, "detector sweep", SWEEP_OUT)


def run_transfer():
    return run_signoff(TRANSFER_COMMAND, "model transfer run", TRANSFER_OUT)


def read_transfer(run):
    """The model's settled PA output in dBm by target, from a transfer run at tt."""
    path = Path(run) / "transfer" / "tt" / "transfer.csv"
    try:
        lines = path.read_text().split()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != "target_dbm,model_dbm":
        raise DatasheetError(f"{path}: header is not target_dbm,model_dbm")
    points = {}
    for line in lines[1:]:
        fields = line.split(",")
        try:
            target, output = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}: unreadable line {line!r}") from None
        if len(fields) != 2 or target in points:
            raise DatasheetError(f"{path}: unreadable or repeated line {line!r}")
        points[target] = output
    if len(points) < 2:
        raise DatasheetError(f"{path}: fewer than two targets")
    return points


# CURVES

def drift_curves(means):
    """Drift referred to input in dB at -40 and 85 C, by level, against the 27 C curve."""
    try:
        return {tag: [drift.referred_to_input(means[tag], means["p27"], level)
                      for level in DRIFT_DBM]
                for tag in ("m40", "p85")}
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def loop_curve(table, vdd):
    """Time from the TXEN edge in us and PA output in dBm."""
    try:
        edge = loop.txen_edge(table["time"], table["txen"], vdd)
        power = waveform.envelope_dbm(table["env"])
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    return (table["time"] - edge) * 1e6, power


def en_edge(table, vdd):
    """Time of the first EN rising edge through VDD/2."""
    rising = waveform.crossings(table["time"], table["en"], vdd / 2, +1)
    if len(rising) == 0:
        raise DatasheetError(f"EN never rises through VDD/2 = {vdd / 2:.3g} V")
    return rising[0]


def settled_output(table, target, vdd):
    """Transistor loop's settled PA output in dBm, as the loop benches measure it."""
    try:
        return target + dict(loop.measure(table, target, vdd))["pout_err_db"]
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


# PLOTS

def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85")
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"datasheet: wrote {path}")


def plot_detector_transfer(means, path):
    fig, axes = figure()
    levels = list(SWEEP_DBM)
    for tag, celsius in TEMPERATURES.items():
        axes.plot(levels, [means[tag][level] for level in levels], "o-", markersize=3,
                  color=TEMPERATURE_COLOURS[tag], label=f"{celsius} C")
    axes.set_xlabel("RFIN level (dBm)")
    axes.set_ylabel("V_A (V)")
    axes.set_title("Detector and adder output, extracted core, tt")
    axes.legend()
    save(fig, path)


def plot_detector_drift(means, path):
    curves = drift_curves(means)
    fig, axes = figure()
    levels = list(DRIFT_DBM)
    for tag, values in curves.items():
        axes.plot(levels, values, "o-", markersize=3, color=TEMPERATURE_COLOURS[tag],
                  label=f"{TEMPERATURES[tag]} C")
    for level, limit in DRIFT_LIMITS.items():
        axes.errorbar(level, 0, yerr=limit, fmt="none", ecolor="0.4", capsize=6)
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlabel("RFIN level (dBm)")
    axes.set_ylabel("drift referred to input (dB)")
    axes.set_title("Detector drift against 27 C, extracted core, tt (bars: limits)")
    axes.legend()
    save(fig, path)


def plot_loop_transients(tables, supplies, path):
    fig, axes = figure()
    for (target, corner), table in sorted(tables.items()):
        time, power = loop_curve(table, supplies[corner])
        axes.plot(time, power, CORNER_STYLES[corner], color=TARGET_COLOURS[target],
                  linewidth=1, label=f"{target} dBm, {corner}")
    for target in TARGETS_DBM:
        axes.axhspan(target - 1, target + 1, color=TARGET_COLOURS[target], alpha=0.08)
    axes.set_xlim(-0.5, None)
    axes.set_ylim(0, 32)
    axes.set_xlabel("time from the TXEN edge (us)")
    axes.set_ylabel("PA output (dBm)")
    axes.set_title("Closed loop, extracted core (bands: target +-1 dB)")
    axes.legend(ncol=3, fontsize=7, loc="lower right")
    save(fig, path)


def plot_wake_burst(tables, supplies, path, target=WAKE_TARGET_DBM):
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        table = tables[target, corner]
        start = en_edge(table, supplies[corner])
        time = (table["time"] - start) * 1e6
        upper.plot(time, table["vapc"], CORNER_STYLES[corner], color="tab:blue", linewidth=1,
                   label=corner)
        lower.plot(time, waveform.envelope_dbm(table["env"]), CORNER_STYLES[corner],
                   color="tab:blue", linewidth=1, label=corner)
    lower.axhspan(target - 1, target + 1, color="tab:blue", alpha=0.08)
    for axes in (upper, lower):
        axes.grid(True, color="0.85")
    upper.set_ylabel("V_APC (V)")
    lower.set_ylabel("PA output (dBm)")
    lower.set_ylim(-10, target + 5)
    lower.set_xlabel("time from the EN edge (us)")
    upper.set_title(f"Wake-up from shutdown, then TXEN at 2 us, {target} dBm, extracted core")
    upper.legend(fontsize=8)
    save(fig, path)


def plot_closed_loop(model, tables, supplies, path):
    fig, axes = figure()
    targets = sorted(model)
    axes.plot(targets, [model[target] - target for target in targets], "-", color="tab:blue",
              label="envelope model, tt")
    for corner, marker in (("tt", "o"), ("slow", "v"), ("fast", "^")):
        axes.plot(TARGETS_DBM, [settled_output(tables[target, corner], target, supplies[corner])
                                - target for target in TARGETS_DBM],
                  marker, color="black" if corner == "tt" else "0.5", linestyle="none",
                  label=f"transistors, {corner}")
    axes.plot([15, 15], [-1.5, 1.5], color="0.4", linewidth=3, alpha=0.4)
    axes.plot([23, 23, None, 29, 29], [-1, 1, None, -1, 1], color="0.4", linewidth=3, alpha=0.4)
    axes.axhline(0, color="0.4", linewidth=0.8)
    axes.set_xlabel("target (dBm)")
    axes.set_ylabel("settled PA output minus target (dB)")
    axes.set_title("Closed-loop accuracy, extracted core (bars: limits)")
    axes.legend(fontsize=8)
    save(fig, path)


# MAIN

PLOTS = ("detector_transfer", "detector_drift", "loop_transients", "closed_loop", "wake_burst")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.datasheet")
    parser.add_argument("run", nargs="?", default=LOOP_RUN,
                        help=f"spec folder of a sign-off run with the loop data (default {LOOP_RUN})")
    parser.add_argument("--sweep", metavar="FOLDER",
                        help="spec folder of a finished detsweep run, in place of a new one")
    parser.add_argument("--transfer", metavar="FOLDER",
                        help="spec folder of a finished model transfer run, in place of a new one")
    parser.add_argument("--plots", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--doc", default=str(DOC), help="folder for the PNGs")
    args = parser.parse_args(argv)
    doc = Path(args.doc)

    try:
        # Loop data is checked first, so that a missing run fails before the sweep is started.
        if {"loop_transients", "closed_loop", "wake_burst"} & set(args.plots):
            tables = read_loops(args.run)
            print(f"datasheet: loop data from {args.run}")

        if {"detector_transfer", "detector_drift"} & set(args.plots):
            sweep = args.sweep or run_sweep()
            means = read_sweep(sweep)
            print(f"datasheet: detector sweep from {sweep}")

        if "closed_loop" in args.plots:
            transfer = args.transfer or run_transfer()
            model = read_transfer(transfer)
            print(f"datasheet: model transfer from {transfer}")

        if "detector_transfer" in args.plots:
            plot_detector_transfer(means, doc / "detector_transfer.png")
        if "detector_drift" in args.plots:
            plot_detector_drift(means, doc / "detector_drift.png")
        if "loop_transients" in args.plots:
            plot_loop_transients(tables, corner_supplies(), doc / "loop_transients.png")
        if "wake_burst" in args.plots:
            plot_wake_burst(tables, corner_supplies(), doc / "wake_burst.png")
        if "closed_loop" in args.plots:
            plot_closed_loop(model, tables, corner_supplies(), doc / "closed_loop.png")
    except DatasheetError as error:
        sys.exit(f"datasheet: error: {error}")


if __name__ == "__main__":
    main()
