import argparse
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from measure import envfit, loop
from measure.wrdata import MeasureError, note, read, run, signoff_environment

MODULE = "measure.envelope"
ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "sispac_env.osdi"
BENCHES = ROOT / "benches"

TARGETS = (15, 23, 29)
MODEL_STOP = 15e-6
# TXEN rises at 0.5 us. The 15 dBm loop enters its band by 4.2 us at the fast corner and
# 5.9 us in the worst mismatch sample, and the last 1 us is the averaging window.
TRANSISTOR_STOP = {15: 7.5e-6, 23: 4e-6, 29: 4e-6}
LIMIT_MARGIN = 0.01  # V
FOLLOWER_PARAMETERS = ("apc_0", "apc_1", "apc_2", "apc_top", "apc_knee", "apc_tail")
WAKE_PARAMETERS = ("t_ready", "tau_wake", "tau_return", "tau_off")
LOG_TAIL = 15


def environment():
    values = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                  "SIGNOFF_VDD", "SIGNOFF_TEMP"))
    try:
        vdd = float(values["SIGNOFF_VDD"])
        temp = float(values["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return Path(values["SIGNOFF_DIR"]), values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], vdd, temp


# DECKS

def includes(*paths):
    return "".join(f".include {path}\n" for path in paths)


def detector_deck(header, netlist):
    return ("Detector block run\n" + includes(header, netlist, BENCHES / "lib" / "pa.sp")
            + includes(BENCHES / "envelope" / "detector.inc") + ".end\n")


def path_deck(header, netlist):
    return ("V_APC path block run\n"
            + includes(header, netlist, ROOT / "cells" / "sispac.spice")
            + includes(BENCHES / "envelope" / "vapc_path.inc") + ".end\n")


def wake_deck(header, netlist):
    return ("Wake block run\n"
            + includes(header, netlist, ROOT / "cells" / "sispac.spice")
            + includes(BENCHES / "envelope" / "wake.inc") + ".end\n")


def transistor_deck(header, netlist, target, stop):
    return (f"Transistor loop, {target} dBm target\n"
            + includes(header, netlist, ROOT / "cells" / "sispac.spice",
                       BENCHES / "lib" / "pa.sp", BENCHES / "lib" / "vset.inc")
            + f".param vtarget={{vset{target}}} tstop={stop:g}\n"
            + includes(BENCHES / "lib" / "dut.inc",
                       BENCHES / "envelope" / "transistor_loop.inc") + ".end\n")


def model_card(params, vdd):
    values = " ".join(f"{name}={value:.8g}" for name, value in params.items())
    return f".model sispac_env_fit sispac_env {values} vdd={vdd:g}\n"


def model_deck(card, vdd, temp, target, stop):
    return (f"Envelope model loop, {target} dBm target\n"
            f".param vdd={vdd:g} tstop={stop:g}\n.temp {temp:g}\n"
            + includes(BENCHES / "lib" / "pa.sp", BENCHES / "lib" / "vset.inc")
            + f".param vtarget={{vset{target}}}\n" + card
            + f".control\npre_osdi {OSDI}\n.endc\n"
            + includes(BENCHES / "envelope" / "model_loop.inc") + ".end\n")


# RUNS

def simulate(folder, runs, jobs):
    """Run {name: (deck, output)} in folders of their own, jobs at a time."""
    pending = list(runs.items())
    active = {}
    failed = []
    while pending or active:
        while pending and len(active) < jobs:
            name, (deck, output) = pending.pop(0)
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            (place / "run.sp").write_text(deck)
            target = place / output
            if target.exists():
                target.unlink()
            log = open(place / "run.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place,
                                       stdout=log, stderr=subprocess.STDOUT)
            active[name] = (process, log, target)
        time.sleep(0.2)
        for name in list(active):
            process, log, target = active[name]
            if process.poll() is None:
                continue
            log.close()
            del active[name]
            if process.returncode != 0 or not target.is_file():
                tail = (folder / name / "run.log").read_text(errors="replace").splitlines()
                failed.append(f"{name}: ngspice exit {process.returncode}, "
                              f"{'no' if not target.is_file() else ''} {target.name}\n    "
                              + "\n    ".join(tail[-LOG_TAIL:]))
    if failed:
        raise MeasureError("simulation failed\n  " + "\n  ".join(failed))
    return {name: folder / name / output for name, (_, output) in runs.items()}


# FIT

def path_fit(file, vdd):
    """Integrator and follower of the model from the V_APC path run, and their figures."""
    path = read(file, "time", ["txen", "vapc", "gate", "va", "vp", "vn"])
    stage, follower_error = envfit.fit_path(path, vdd)
    figures = [
        ("fit_rc_int_us", stage["rc_int"] * 1e6),
        ("fit_offset_mv", stage["offset"] * 1e3),
        ("fit_vg_pedestal_v", stage["vg_pedestal"]),
        ("fit_vg_top_v", stage["vg_top"]),
        ("fit_vapc_max_v", stage["vapc_max"]),
        ("fit_follower_err_mv", follower_error * 1e3),
    ]
    return stage, figures


def wake_fit(file, vdd, stage):
    """Ready delay and the gate's rates from the wake run, and their figures."""
    table = read(file, "time", ["en", "txen", "vset", "vapc", "gate", "va", "vp", "ready"])
    wake = envfit.fit_wake(table, vdd)
    figures = [
        ("fit_t_ready_us", wake["t_ready"] * 1e6),
        ("fit_tau_wake_ns", wake["tau_wake"] * 1e9),
        ("fit_tau_return_ns", wake["tau_return"] * 1e9),
        ("fit_tau_off_ns", wake["tau_off"] * 1e9),
        ("fit_wake_pedestal_diff_mv", (wake["pedestal"] - stage["vg_pedestal"]) * 1e3),
        ("fit_wake_vp_kick_mv", wake["vp_kick"] * 1e3),
        ("fit_wake_vp_left_mv", wake["vp_left"] * 1e3),
        ("fit_wake_va_left_mv", wake["va_left"] * 1e3),
    ]
    return wake, figures


def model_vapc_max(stage):
    """The model's V_APC with its integrator at the top of its range."""
    return float(envfit.follower(stage["vg_top"], stage["vg_pedestal"],
                                 *(stage[name] for name in FOLLOWER_PARAMETERS)))


def fit(files, vdd, temp):
    detector = read(files["detector"], "time", ["va", "lvl"])
    found = envfit.plateaus(detector, str(files["detector"]))
    kept = envfit.fit_plateaus(found)
    gains, detector_error = envfit.fit_detector([level for level, _, _ in kept],
                                                [mean for _, mean, _ in kept], temp)
    tau = envfit.detector_pole(detector, found)
    stage, path_figures = path_fit(files["path"], vdd)
    wake, wake_figures = wake_fit(files["wake"], vdd, stage)

    params = dict(gains)
    params["tau_det"] = tau
    params.update({name: stage[name] for name in
                   ("rc_int", "offset", "vg_pedestal", "vg_top") + FOLLOWER_PARAMETERS})
    params.update({name: wake[name] for name in WAKE_PARAMETERS})
    figures = [
        ("fit_gain", gains["gain"]),
        ("fit_ratio", gains["ratio"]),
        ("fit_coupling", gains["coupling"]),
        ("fit_detector_err_mv", detector_error * 1e3),
        ("fit_tau_det_ns", tau * 1e9),
    ] + path_figures + wake_figures
    return params, stage, figures


def limited(stage, gate, apc):
    """Whether a loop that ends at this gate and V_APC sits at the fitted top of its range."""
    return gate >= stage["vg_top"] - LIMIT_MARGIN or apc >= stage["vapc_max"] - LIMIT_MARGIN


def loop_figures(path, target, vdd, stage=None):
    """The loop bench's figures; with the fitted stage, a note when the loop is limited."""
    table = read(path, "time", ["env", "vapc", "txen", "gate"])
    figures = dict(loop.measure(table, target, vdd))
    if stage is not None:
        end_gate, end_apc = table["gate"][-1], table["vapc"][-1]
        if limited(stage, end_gate, end_apc):
            note(MODULE, f"model loop at {target} dBm ends limited (gate {end_gate:.3f} V, "
                         f"V_APC {end_apc:.3f} V); its settled error is that of a limited loop")
    return figures


def agreement(model_errors, transistor_errors):
    """Largest model-to-transistor difference of the settled error, and each difference."""
    if len(model_errors) != len(transistor_errors) or not model_errors:
        raise MeasureError("model and transistor loops do not pair up")
    differences = [model - transistors
                   for model, transistors in zip(model_errors, transistor_errors)]
    return max(abs(difference) for difference in differences), differences


# BENCHES

@dataclass
class Fitted:
    folder: Path
    header: str
    netlist: str
    vdd: float
    temp: float
    stage: dict
    figures: list
    card: str
    files: dict


def fitted_model(jobs, transistor_runs=None):
    """Block runs at the bench's corner, the fit and the model card, written to the run
    folder. Transistor runs given as {name: (deck, output)} share the pool and go first."""
    folder, header, netlist, vdd, temp = environment()
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing; compile the model with 'make model'")

    runs = dict(transistor_runs(header, netlist)) if transistor_runs else {}
    runs["detector"] = (detector_deck(header, netlist), "detector.txt")
    runs["path"] = (path_deck(header, netlist), "vapc_path.txt")
    runs["wake"] = (wake_deck(header, netlist), "wake.txt")
    files = simulate(folder, runs, jobs)
    params, stage, figures = fit(files, vdd, temp)
    card = model_card(params, vdd)
    (folder / "sispac_env_fit.inc").write_text(card)
    return Fitted(folder, header, netlist, vdd, temp, stage, figures, card, files)


def model_loops(model, stops, jobs):
    """Model loops given as {target: run length}."""
    return simulate(model.folder, {
        f"model{target}": (model_deck(model.card, model.vdd, model.temp, target, stop),
                           "model_loop.txt") for target, stop in stops.items()}, jobs)


def path_bench(jobs):
    """The V_APC path run alone, and the model's V_APC range fitted to it."""
    folder, header, netlist, vdd, _ = environment()
    files = simulate(folder, {"path": (path_deck(header, netlist), "vapc_path.txt")}, jobs)
    stage, figures = path_fit(files["path"], vdd)
    return [("model_vapc_max_v", model_vapc_max(stage))] + figures


def model_bench(jobs):
    def transistor_runs(header, netlist):
        return {f"transistor{target}": (transistor_deck(header, netlist, target,
                                                        TRANSISTOR_STOP[target]),
                                        "transistor_loop.txt") for target in TARGETS}

    fitted = fitted_model(jobs, transistor_runs)
    vdd, figures = fitted.vdd, fitted.figures
    loops = model_loops(fitted, TRANSISTOR_STOP, jobs)
    model = {target: loop_figures(loops[f"model{target}"], target, vdd, fitted.stage)
             for target in TARGETS}
    transistors = {target: loop_figures(fitted.files[f"transistor{target}"], target, vdd)
                   for target in TARGETS}
    agree, differences = agreement([model[target]["pout_err_db"] for target in TARGETS],
                                   [transistors[target]["pout_err_db"] for target in TARGETS])
    figures.insert(0, ("agree_db", agree))
    for target, difference in zip(TARGETS, differences):
        figures += [(f"model_err_{target}dbm_db", model[target]["pout_err_db"]),
                    (f"transistor_err_{target}dbm_db", transistors[target]["pout_err_db"]),
                    (f"agree_{target}dbm_db", difference),
                    (f"model_settle_{target}dbm_us", model[target]["settle_us"]),
                    (f"transistor_settle_{target}dbm_us", transistors[target]["settle_us"]),
                    (f"model_excursion_{target}dbm_db", model[target]["excursion_db"]),
                    (f"model_pedestal_{target}dbm_v", model[target]["pedestal_v"])]
    first, second = model[15], transistors[15]
    figures += [("settle_diff_us", first["settle_us"] - second["settle_us"]),
                ("model_pedestal_v", first["pedestal_v"]),
                ("transistor_pedestal_v", second["pedestal_v"]),
                ("pedestal_diff_v", first["pedestal_v"] - second["pedestal_v"])]
    return figures


def table_targets():
    """Targets in dBm that the VSET table holds."""
    text = (BENCHES / "lib" / "vset.inc").read_text()
    targets = sorted(int(value) for value in re.findall(r"\bvset(\d+)\s*=", text))
    if len(targets) < 2:
        raise MeasureError("the VSET table holds fewer than two targets")
    return targets


def transfer_bench(jobs):
    model = fitted_model(jobs)
    targets = table_targets()
    loops = model_loops(model, {target: MODEL_STOP for target in targets}, jobs)
    figures = model.figures
    rows = ["target_dbm,model_dbm"]
    for target in targets:
        error = loop_figures(loops[f"model{target}"], target, model.vdd,
                             model.stage)["pout_err_db"]
        figures.append((f"model_out_{target}dbm_dbm", target + error))
        rows.append(f"{target},{target + error:.5f}")
    (model.folder / "transfer.csv").write_text("\n".join(rows) + "\n")
    return figures


def cpu_seconds(folder, name, deck, output):
    """CPU time of one ngspice run, alone, from the children's resource usage."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate(folder, {name: (deck, output)}, 1)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def speed_bench(jobs):
    fitted = fitted_model(jobs)

    # ONE 15 US LOOP AT 23 DBM EACH
    model = cpu_seconds(fitted.folder, "model23",
                        model_deck(fitted.card, fitted.vdd, fitted.temp, 23, MODEL_STOP),
                        "model_loop.txt")
    transistors = cpu_seconds(fitted.folder, "transistor23",
                              transistor_deck(fitted.header, fitted.netlist, 23, MODEL_STOP),
                              "transistor_loop.txt")
    if model <= 0:
        raise MeasureError("the model run used no measurable CPU time")
    return [("model_cpu_s", model), ("transistor_cpu_s", transistors),
            ("speed_ratio", transistors / model)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--path", action="store_true",
                        help="the V_APC path run alone and the model's V_APC range")
    parser.add_argument("--transfer", action="store_true",
                        help="the model's settled output at every target of the VSET table")
    parser.add_argument("--speed", action="store_true",
                        help="time one 15 us loop at 23 dBm by the model and the transistors")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("ENVELOPE_JOBS", "3")),
                        help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"{MODULE}: error: --jobs must be at least 1", file=sys.stderr)
        sys.exit(1)
    bench = (speed_bench if args.speed else transfer_bench if args.transfer
             else path_bench if args.path else model_bench)
    run(MODULE, lambda: bench(args.jobs))


if __name__ == "__main__":
    main()
