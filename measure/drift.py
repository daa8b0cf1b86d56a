import argparse

import numpy as np

from measure import waveform
from measure.wrdata import MeasureError, read, run

MODULE = "measure.drift"
POINTS = {"0dbm": 0.0, "m15dbm": -15.0}
LEVELS = sorted({level + offset for level in POINTS.values() for offset in (-1, 0, 1)})
LEVEL_TOLERANCE = 1e-4  # dB
MEAN_WINDOW = 0.2e-6  # the last half of a 0.4 us plateau, and the end of the lead-in
TEMPERATURES = ("m40", "p27", "p85")


def runs_at(lvl, level):
    """(first, last) index pairs of the unbroken runs of samples at level."""
    at = np.abs(lvl - level) <= LEVEL_TOLERANCE
    edges = np.diff(np.concatenate(([0], at.astype(int), [0])))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1))


def plateau_means(table, path, levels=LEVELS):
    """Mean va over the last 0.2 us of each plateau in levels, by level."""
    t, va, lvl = table["time"], table["va"], table["lvl"]
    means = {}
    for level in levels:
        plateaus = [(t[first], t[last]) for first, last in runs_at(lvl, level)
                    if t[last] - t[first] >= MEAN_WINDOW]
        if not plateaus:
            raise MeasureError(f"{path}: no plateau of at least {MEAN_WINDOW * 1e6:g} us "
                               f"at {level:+g} dBm")
        if len(plateaus) > 1:
            raise MeasureError(f"{path}: {len(plateaus)} plateaus at {level:+g} dBm")
        stop = plateaus[0][1]
        means[level] = waveform.window_mean(t, va, stop - MEAN_WINDOW, stop)
    return means


def worst(values):
    """The signed value of larger magnitude."""
    return max(values, key=abs)


def referred_to_input(means, room, level):
    """Shift of means from the 27 C curve at level, in dB through the 27 C slope there."""
    slope = (room[level + 1] - room[level - 1]) / 2
    if slope <= 0:
        raise MeasureError(f"detector slope at {level:+g} dBm is {slope * 1e3:.3g} mV/dB "
                           f"at 27 C, not positive")
    return (means[level] - room[level]) / slope


def measure(tables):
    # The slopes come from the room run alone, so the cold and hot runs leave out the
    # -14 and +1 dBm plateaus.
    means = {temp: plateau_means(table, path, LEVELS if temp == "p27" else POINTS.values())
             for temp, (path, table) in tables.items()}
    room = means["p27"]

    figures = []
    details = []
    for name, level in POINTS.items():
        drift = {temp: referred_to_input(means[temp], room, level) for temp in ("m40", "p85")}
        figures.append((f"drift_{name}_db", worst([drift["m40"], drift["p85"]])))
        details += [(f"drift_{name}_{temp}_db", drift[temp]) for temp in ("m40", "p85")]
    return figures + details


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--files", nargs=3, metavar=("COLD", "ROOM", "HOT"),
                        default=[f"drift_{temp}.txt" for temp in TEMPERATURES],
                        help="runs at -40, 27 and 85 C; relative paths are under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    def figures():
        tables = {temp: (path, read(path, "time", ["va", "lvl"]))
                  for temp, path in zip(TEMPERATURES, args.files)}
        return measure(tables)

    run(MODULE, figures)


if __name__ == "__main__":
    main()
