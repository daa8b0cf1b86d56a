import numpy as np

from measure import waveform
from measure.wrdata import MeasureError, single_file_main

MODULE = "measure.offset_point"
LEVEL_DBM = -15.0
LEVEL_TOLERANCE = 1e-4  # dB
WINDOW = 50e-9  # 90 carrier periods
SETTLED = 0.05e-3
VSET_TOLERANCE = 1e-6


def measure(table, path="offset_point.txt"):
    t = table["time"]
    if t[-1] - t[0] < 4 * WINDOW:
        raise MeasureError(f"{path}: run of {(t[-1] - t[0]) * 1e9:.3g} ns is too short")

    level = table["lvl"]
    if np.max(np.abs(level - LEVEL_DBM)) > LEVEL_TOLERANCE:
        raise MeasureError(f"{path}: RF level leaves {LEVEL_DBM:+g} dBm")
    vset = table["vset"]
    if np.ptp(vset) > VSET_TOLERANCE:
        raise MeasureError(f"{path}: VSET moves by {np.ptp(vset) * 1e3:.3g} mV")

    stop = t[-1]
    va = waveform.window_mean(t, table["va"], stop - WINDOW, stop)
    early = waveform.window_mean(t, table["va"], stop - 2 * WINDOW, stop - WINDOW)
    if abs(va - early) > SETTLED:
        raise MeasureError(f"{path}: V_A still moves by {(va - early) * 1e3:.3f} mV "
                           f"in its last {2 * WINDOW * 1e9:g} ns")
    difference = waveform.window_mean(t, table["inn"] - table["inp"], stop - WINDOW, stop)

    # The loop holds V_A at VSET plus the integrator's input difference, so what is left
    # over at -15 dBm is the static error in volts at V_A.
    return [
        ("va_m15dbm_mv", va * 1e3),
        ("int_offset_mv", difference * 1e3),
        ("offset_mv", (va - float(vset[0]) - difference) * 1e3),
    ]


def main(argv=None):
    single_file_main(MODULE, measure, "offset_point.txt", ["lvl", "va", "inp", "inn", "vset"], argv)


if __name__ == "__main__":
    main()
