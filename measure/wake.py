import argparse

import numpy as np

from measure import oplog, waveform
from measure.wrdata import MeasureError, note, read, run, supply

MODULE = "measure.wake"
FINAL_WINDOW = 0.5e-6

# Settling band of each node around its final value, in V
BANDS = {
    "va": 1e-3,
    "vp": 1e-3,
    "gate": 5e-3,
    "ped": 1e-3,
    "vbn": 1e-3,
    "vbp": 1e-3,
    "vb": 1e-3,
    "vbs": 1e-3,
    "vbg": 2e-3,
}


def rising_edge(t, y, level, name, start=None):
    """First rising crossing of level from start on, which y must never fall back through."""
    rising = waveform.crossings(t, y, level, +1)
    if start is not None:
        rising = rising[rising >= start]
    if len(rising) == 0:
        raise MeasureError(f"{name} never rises through {level:.3g} V")
    edge = rising[0]
    falling = waveform.crossings(t, y, level, -1)
    falling = falling[falling > edge]
    if len(falling):
        raise MeasureError(f"{name} falls again at {falling[0] * 1e6:.4g} us")
    return edge


def last_exit(t, y, final, band):
    """Last time y leaves final +-band, or t[0] when it never does."""
    outside = np.abs(y - final) > band
    if outside[-1]:
        raise MeasureError(f"outside +-{band * 1e3:g} mV of its final value at the end of the run")
    if not np.any(outside):
        return t[0]
    last = np.nonzero(outside)[0][-1]
    level = final + band if y[last] > final else final - band
    share = (y[last] - level) / (y[last] - y[last + 1])
    return t[last] + share * (t[last + 1] - t[last])


def measure(table, vdd):
    t = table["time"]
    en_edge = rising_edge(t, table["en"], vdd / 2, "EN")
    ready_edge = rising_edge(t, table["ready"], vdd / 2, "ready", start=en_edge)
    end = t[-1]
    if end - FINAL_WINDOW < max(en_edge, ready_edge):
        raise MeasureError(f"run ends {(end - ready_edge) * 1e6:.3g} us after ready, "
                           f"too short for a {FINAL_WINDOW * 1e6:g} us final window")

    # LAST NODE TO SETTLE
    exits = {}
    for name, band in BANDS.items():
        final = waveform.window_mean(t, table[name], end - FINAL_WINDOW, end)
        try:
            exits[name] = last_exit(t, table[name], final, band)
        except MeasureError as error:
            raise MeasureError(f"{name} is {error}") from None
    slowest = max(exits, key=exits.get)
    wake = max(0.0, exits[slowest] - en_edge)
    note(MODULE, f"{slowest} settles last, {wake * 1e6:.3f} us after EN")

    ready = ready_edge - en_edge
    return [
        ("wake_us", wake * 1e6),
        ("ready_us", ready * 1e6),
        ("ready_margin_us", (ready - wake) * 1e6),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--file", default="wake.txt", help="relative paths are under SIGNOFF_DIR")
    parser.add_argument("--log", default="run.log", help="ngspice log of the run")
    args = parser.parse_args(argv)

    def figures():
        vdd = supply(args.vdd)
        oplog.check(args.log)
        table = read(args.file, "time", ["en", "ready", *BANDS])
        return measure(table, vdd)

    run(MODULE, figures)


if __name__ == "__main__":
    main()
