import argparse
import re

import numpy as np

from measure.wrdata import MeasureError, read, run

MODULE = "measure.phase_margin"
NAME = re.compile(r"[a-z][a-z0-9]*")


def measure(table):
    f = table["frequency"]
    ratio = table["tre"] + 1j * table["tim"]
    magnitude = np.abs(ratio)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at the lowest frequency, "
                           f"not above 1")
    if ratio[0].real <= 0:
        raise MeasureError(f"T has phase {np.degrees(np.angle(ratio[0])):.1f} deg at the "
                           f"lowest frequency, expected a positive real return ratio")

    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"no crossover: |T| stays above 1 up to {f[-1]:.3g} Hz")
    high = below[0]
    low = high - 1
    if magnitude[high] == 0:
        raise MeasureError(f"T is zero at {f[high]:.3g} Hz")

    # Phase is unwrapped from the lowest frequency so that a lag past 180 deg
    # reads as a negative margin.
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    log_f = np.log(f)
    log_m = np.log(magnitude)
    share = log_m[low] / (log_m[low] - log_m[high])
    crossover = np.exp(log_f[low] + share * (log_f[high] - log_f[low]))
    phase_c = phase[low] + share * (phase[high] - phase[low])

    # A crossover phase ahead of the low-frequency phase is no margin at all: the
    # loop that it describes oscillates (seen with a Miller capacitor on the mirror node).
    margin = 180 + phase_c
    if margin > 180:
        raise MeasureError(f"phase at crossover leads by {phase_c:.1f} deg, "
                           f"a margin of {margin:.1f} deg is not a stable loop")

    return [
        ("pm_deg", margin),
        ("ugf_mhz", crossover / 1e6),
        ("dc_gain_db", 20 * np.log10(magnitude[0])),
    ]


def point(text):
    """A NAME=FILE argument as (name, file); a bare FILE has no name."""
    name, sign, path = text.partition("=")
    if not sign:
        return None, text
    if not NAME.fullmatch(name):
        raise argparse.ArgumentTypeError(f"point name {name!r} is not a lower-case word")
    if not path:
        raise argparse.ArgumentTypeError(f"point {name} has no file")
    return name, path


def worst(points):
    """pm_deg as the lowest margin of the named points, then each point's own figures."""
    figures = []
    for name, results in points:
        values = dict(results)
        figures += [(f"pm_{name}_deg", values["pm_deg"]),
                    (f"ugf_{name}_mhz", values["ugf_mhz"]),
                    (f"dc_gain_{name}_db", values["dc_gain_db"])]
    lowest = min(dict(results)["pm_deg"] for _, results in points)
    return [("pm_deg", lowest)] + figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("points", nargs="+", type=point, metavar="[NAME=]FILE",
                        help="one file, or NAME=FILE for each operating point; "
                             "relative paths are under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    names = [name for name, _ in args.points]
    if len(args.points) > 1:
        if None in names:
            parser.error("give every file a name (NAME=FILE) when there are several")
        if len(set(names)) != len(names):
            parser.error("point names repeat")

    def load(path):
        table = read(path, "frequency", ["tre", "tim"])
        try:
            return measure(table)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

    if names == [None]:
        run(MODULE, lambda: load(args.points[0][1]))
    else:
        run(MODULE, lambda: worst([(name, load(path)) for name, path in args.points]))


if __name__ == "__main__":
    main()
