import argparse
import csv
import os
import sys

import numpy as np

from measure import envelope, loop, waveform
from measure.wrdata import MeasureError, note, read, run, supply

MODULE = "measure.bursts"

FRAME = 4.615e-3
SLOT = 577e-6
EDGE = 10e-9
FIRST = 100e-6  # start of the first TXEN edge
WAKE = 2e-6  # EN rises this long before each TXEN edge, the datasheet's wake time
VSET_LEAD = 2e-3  # VSET steps this long before the slot's TXEN edge
TAIL = 20e-6
TARGETS = (15, 17, 19, 21, 23, 25, 27, 29, 15)

BEFORE = 0.1e-6  # gate and V_APC are read this long before the TXEN edge and the EN edge
HIGH = 0.9  # share of VDD that counts as TXEN high at the end of a slot
COLUMNS = ("burst", "target_dbm", "edge_us", "wake_us", "settle_us", "excursion_db", "err_db",
           "gate_off_v", "gate_before_v", "vapc_before_v", "pedestal_v", "gate_margin_v")
RUN_COLUMNS = ["env", "vapc", "en", "txen", "vg"]


# SEQUENCE

def schedule(targets=TARGETS):
    """(start of the rising edge, start of the falling edge, target) of each slot."""
    return [(FIRST + index * FRAME, FIRST + index * FRAME + SLOT, target)
            for index, target in enumerate(targets)]


def microseconds(seconds):
    return f"{seconds * 1e6:.10g}u"


def pwl(name, nodes, start, groups):
    """A PWL source from the start value, with each group of points on a line of its own."""
    lines = [f"{name} {nodes} pwl(0 {start}"]
    lines += ["+ " + " ".join(f"{time} {value}" for time, value in group) for group in groups]
    return "\n".join(lines) + ")\n"


def sources(slots):
    """EN, TXEN and VSET sources of the burst deck, each driving its node through the
    bench's 1 kohm. EN falls with TXEN."""
    en = [[(microseconds(rise - WAKE), "0"), (microseconds(rise - WAKE + EDGE), "{vdd}"),
           (microseconds(fall), "{vdd}"), (microseconds(fall + EDGE), "0")]
          for rise, fall, _ in slots]
    txen = [[(microseconds(rise), "0"), (microseconds(rise + EDGE), "{vdd}"),
             (microseconds(fall), "{vdd}"), (microseconds(fall + EDGE), "0")]
            for rise, fall, _ in slots]
    vset = [[(microseconds(rise - VSET_LEAD), f"{{vset{previous}}}"),
             (microseconds(rise - VSET_LEAD + EDGE), f"{{vset{target}}}")]
            for (_, _, previous), (rise, _, target) in zip(slots, slots[1:])]
    targets = " ".join(str(target) for _, _, target in slots)
    return ("* EN, TXEN AND VSET SEQUENCE\n"
            f"* {len(slots)} slots of {SLOT * 1e6:g} us in {FRAME * 1e3:g} ms frames, "
            f"targets {targets} dBm, EN up {WAKE * 1e6:g} us before each slot\n"
            + pwl("ven", "en_s 0", "0", en)
            + pwl("vtxen", "txen_s 0", "0", txen)
            + pwl("vvset", "vset_s 0", f"{{vset{slots[0][2]}}}", vset))


def burst_deck(card, vdd, temp, sequence, stop):
    return ("Envelope model burst sequence\n"
            f".param vdd={vdd:g} tstop={stop:g}\n.temp {temp:g}\n"
            + envelope.includes(envelope.BENCHES / "lib" / "pa.sp",
                                envelope.BENCHES / "lib" / "vset.inc", sequence)
            + card + f".control\npre_osdi {envelope.OSDI}\n.endc\n"
            + envelope.includes(envelope.BENCHES / "envelope" / "burst_loop.inc") + ".end\n")


# MEASUREMENT

def pulses(table, name, vdd, count):
    """Rising and falling crossings of VDD/2, one pair per slot."""
    t, signal = table["time"], table[name]
    rising = waveform.crossings(t, signal, vdd / 2, +1)
    falling = waveform.crossings(t, signal, vdd / 2, -1)
    label = name.upper()
    if len(rising) != count or len(falling) != count:
        raise MeasureError(f"{label} rises {len(rising)} and falls {len(falling)} times, "
                           f"expected {count} slots")
    if np.any(falling <= rising) or np.any(rising[1:] <= falling[:-1]):
        raise MeasureError(f"{label} does not fall once after each rise")
    return rising, falling


def slots_in(table, vdd, count):
    """TXEN rising and falling crossings of VDD/2, one pair per slot, each inside an EN pulse;
    and the EN rising crossings."""
    rising, falling = pulses(table, "txen", vdd, count)
    en_rising, en_falling = pulses(table, "en", vdd, count)
    if np.any(en_rising >= rising) or np.any(en_falling < falling - EDGE):
        raise MeasureError("EN is not high over each TXEN pulse")
    return list(zip(rising, falling)), en_rising


def burst(table, start, wake, rise, fall, target, vdd):
    """Loop figures of the slot that rises at rise, from data between start and the slot's end."""
    t = table["time"]
    high = np.nonzero((table["txen"] >= HIGH * vdd) & (t > rise) & (t <= fall))[0]
    if len(high) == 0:
        raise MeasureError(f"TXEN never reaches {HIGH:.0%} of VDD in the slot at "
                           f"{rise * 1e6:.6g} us")
    first = np.searchsorted(t, start)
    last = high[-1] + 1
    part = {"time": t[first:last], "env": table["env"][first:last],
            "vapc": table["vapc"][first:last], "txen": table["txen"][first:last],
            "gate": table["vg"][first:last]}
    figures = dict(loop.measure(part, target, vdd))
    final = waveform.envelope_dbm(part["env"][-1:])[0]
    return {
        "target_dbm": target,
        "edge_us": rise * 1e6,
        "wake_us": (rise - wake) * 1e6,
        "settle_us": figures["settle_us"],
        "excursion_db": figures["excursion_db"],
        "err_db": figures["pout_err_db"],
        "gate_off_v": waveform.value_at(t, table["vg"], wake - BEFORE),
        "gate_before_v": waveform.value_at(t, table["vg"], rise - BEFORE),
        "vapc_before_v": waveform.value_at(t, table["vapc"], rise - BEFORE),
        "pedestal_v": figures["pedestal_v"],
        "gate_margin_v": figures["gate_margin_v"],
        "unsettled": abs(final - target) > loop.BAND_DB,
        "end_gate_v": part["gate"][-1],
        "end_vapc_v": part["vapc"][-1],
    }


def measure(table, targets, vdd, stage=None):
    """One result per burst; with the fitted stage, a note for each burst that ends limited."""
    edges, wakes = slots_in(table, vdd, len(targets))
    results = []
    for index, ((rise, fall), wake, target) in enumerate(zip(edges, wakes, targets)):
        start = table["time"][0] if index == 0 else (edges[index - 1][1] + wake) / 2
        result = burst(table, start, wake, rise, fall, target, vdd)
        result["burst"] = index + 1
        if result["unsettled"]:
            note(MODULE, f"burst {index + 1} at {target} dBm ends its slot outside "
                         f"+-{loop.BAND_DB:g} dB, its settling time is a lower bound")
        if stage is not None and envelope.limited(stage, result["end_gate_v"],
                                                  result["end_vapc_v"]):
            note(MODULE, f"burst {index + 1} at {target} dBm ends limited (gate "
                         f"{result['end_gate_v']:.3f} V, V_APC {result['end_vapc_v']:.3f} V)")
        results.append(result)
    return results


def worst(values):
    """Index of the value farthest from zero, the earliest of equals."""
    return int(np.argmax(np.abs(np.asarray(values, dtype=float))))


def summary(results):
    """Per-burst figures, then the worst burst of each and the repeat of the first target."""
    figures = []
    for result in results:
        label = f"burst{result['burst']}"
        figures += [(f"{label}_settle_us", result["settle_us"]),
                    (f"{label}_excursion_db", result["excursion_db"]),
                    (f"{label}_err_db", result["err_db"]),
                    (f"{label}_gate_off_v", result["gate_off_v"]),
                    (f"{label}_gate_before_v", result["gate_before_v"]),
                    (f"{label}_vapc_before_v", result["vapc_before_v"]),
                    (f"{label}_pedestal_v", result["pedestal_v"])]

    # The first burst starts from the operating point in shutdown, so its gates are the
    # shutdown level and the pedestal that every later off-time and wake must restore.
    shifts = [result["gate_before_v"] - results[0]["gate_before_v"] for result in results]
    off_shifts = [result["gate_off_v"] - results[0]["gate_off_v"] for result in results]
    for name, values in (("settle_us", [result["settle_us"] for result in results]),
                         ("excursion_db", [result["excursion_db"] for result in results]),
                         ("err_db", [result["err_db"] for result in results]),
                         ("gate_shift_v", shifts),
                         ("gate_off_shift_v", off_shifts),
                         ("vapc_before_v", [result["vapc_before_v"] for result in results])):
        index = worst(values)
        figures += [(f"worst_{name}", values[index]),
                    (f"worst_{name.rsplit('_', 1)[0]}_burst", float(results[index]["burst"]))]

    repeats = [result for result in results[1:] if result["target_dbm"] == results[0]["target_dbm"]]
    if repeats:
        first, again = results[0], repeats[-1]
        figures += [("repeat_settle_diff_us", again["settle_us"] - first["settle_us"]),
                    ("repeat_err_diff_db", again["err_db"] - first["err_db"]),
                    ("repeat_pedestal_diff_v", again["pedestal_v"] - first["pedestal_v"])]
    return figures


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for result in results:
            writer.writerow([result["burst"], result["target_dbm"]]
                            + [f"{result[name]:.9g}" for name in COLUMNS[2:]])


# BENCH

def bursts_bench(jobs):
    model = envelope.fitted_model(jobs)
    folder, vdd = model.folder, model.vdd

    slots = schedule()
    sequence = folder / "sequence.inc"
    sequence.write_text(sources(slots))
    stop = slots[-1][1] + TAIL
    files = envelope.simulate(folder, {
        "bursts": (burst_deck(model.card, vdd, model.temp, sequence, stop), "bursts.txt")}, 1)

    table = read(files["bursts"], "time", RUN_COLUMNS)
    results = measure(table, TARGETS, vdd, model.stage)
    write_csv(folder / "bursts.csv", results)
    return model.figures + summary(results)


def file_figures(path, vdd):
    table = read(path, "time", RUN_COLUMNS)
    return summary(measure(table, TARGETS, supply(vdd)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--file", help="measure this burst run instead of simulating; "
                                       "relative paths are under SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="supply in V for --file (default: SIGNOFF_VDD)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("BURSTS_JOBS", "1")),
                        help="ngspice block runs at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        print(f"{MODULE}: error: --jobs must be at least 1", file=sys.stderr)
        sys.exit(1)
    if args.file:
        run(MODULE, lambda: file_figures(args.file, args.vdd))
    else:
        run(MODULE, lambda: bursts_bench(args.jobs))


if __name__ == "__main__":
    main()
