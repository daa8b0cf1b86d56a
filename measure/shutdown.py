import argparse

import numpy as np

from measure import oplog, waveform
from measure.wrdata import MeasureError, note, read, run, supply

MODULE = "measure.shutdown"
WINDOW = 0.4e-6  # settled end of each state
GUARD = 50e-9  # keeps the window clear of the next edge
EN_LOW = 0.1  # share of VDD
IBIAS_STEP = 5e-6
IBIAS_ON = 9e-6
IBIAS_OFF = 1e-6


def single(times, label):
    if len(times) != 1:
        raise MeasureError(f"expected one {label}, found {len(times)}")
    return times[0]


def events(t, txen, ibias, vdd):
    """TXEN rise, IBIAS fall and TXEN fall, which must come once each and in that order."""
    txen_rise = single(waveform.crossings(t, txen, vdd / 2, +1), "TXEN rise")
    txen_fall = single(waveform.crossings(t, txen, vdd / 2, -1), "TXEN fall")
    if len(waveform.crossings(t, ibias, IBIAS_STEP, +1)):
        raise MeasureError("IBIAS rises through 5 uA, expected only a step down")
    ibias_fall = single(waveform.crossings(t, ibias, IBIAS_STEP, -1), "IBIAS step down")
    if not txen_rise < ibias_fall < txen_fall:
        raise MeasureError(f"events out of order: TXEN rise {txen_rise * 1e6:.4g} us, IBIAS step "
                           f"{ibias_fall * 1e6:.4g} us, TXEN fall {txen_fall * 1e6:.4g} us")
    return txen_rise, ibias_fall, txen_fall


def measure(table, vdd):
    t = table["time"]
    en_peak = float(np.max(table["en"]))
    if en_peak > EN_LOW * vdd:
        raise MeasureError(f"EN reaches {en_peak:.3g} V, it must stay low for the whole run")

    # STATES
    bounds = [t[0], *events(t, table["txen"], table["ibias"], vdd), t[-1] + GUARD]
    states = [("ibias_txlow", True), ("ibias_txhigh", True),
              ("noibias_txhigh", False), ("noibias_txlow", False)]

    figures = []
    for (name, applied), start, stop in zip(states, bounds[:-1], bounds[1:]):
        window = (stop - GUARD - WINDOW, stop - GUARD)
        if window[0] < start + GUARD:
            raise MeasureError(f"state {name} lasts {(stop - start) * 1e6:.3g} us, too short "
                               f"for its {WINDOW * 1e6:g} us window")
        current = waveform.window_mean(t, table["ibias"], *window)
        if applied and current < IBIAS_ON or not applied and current > IBIAS_OFF:
            raise MeasureError(f"IBIAS reads {current * 1e6:.3g} uA in state {name}")
        figures.append((f"idd_{name}_ua", waveform.window_mean(t, table["idd"], *window) * 1e6))

    worst = max(figures, key=lambda figure: figure[1])
    note(MODULE, f"largest supply current in {worst[0]}")
    vapc = float(np.max(np.abs(table["vapc"])))
    return [("idd_ua", worst[1]), *figures, ("vapc_mv", vapc * 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--file", default="shutdown.txt",
                        help="relative paths are under SIGNOFF_DIR")
    parser.add_argument("--log", default="run.log", help="ngspice log of the run")
    args = parser.parse_args(argv)

    def figures():
        vdd = supply(args.vdd)
        oplog.check(args.log)
        table = read(args.file, "time", ["en", "txen", "vapc", "idd", "ibias"])
        return measure(table, vdd)

    run(MODULE, figures)


if __name__ == "__main__":
    main()
