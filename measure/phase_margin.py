import argparse

import numpy as np

from measure.wrdata import MeasureError, read, run

MODULE = "measure.phase_margin"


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("file", help="relative paths are under SIGNOFF_DIR")
    args = parser.parse_args(argv)
    run(MODULE, lambda: measure(read(args.file, "frequency", ["tre", "tim"])))


if __name__ == "__main__":
    main()
