import numpy as np

from measure import waveform
from measure.wrdata import MeasureError, single_file_main

MODULE = "measure.offset"
TARGET_DBM = -15.0
LEVEL_TOLERANCE = 1e-4  # dB
MIN_PLATEAU = 50e-9
MIN_PLATEAUS = 4
WINDOW = 20e-9  # 36 carrier periods
SETTLED_DB = 0.05
VSET_TOLERANCE = 1e-6
LIMIT_DB = 1.5  # 15 dBm error limit, for the 0/1 count of misses


def plateaus(t, lvl):
    """(level, start, stop) of every unbroken run of lvl at one value, in time order."""
    return waveform.steady_runs(t, lvl, LEVEL_TOLERANCE, MIN_PLATEAU)


def nearest_four(count, index):
    """Slice of the four plateaus nearest the interval [index, index + 1]."""
    first = min(max(index - 1, 0), count - 4)
    return slice(first, first + 4)


def cubic_near(levels, values, index):
    chosen = nearest_four(len(levels), index)
    return np.polyfit(levels[chosen], values[chosen], 3)


def interval_of(rising, value):
    """Index of the pair of neighbours in the rising array that brackets value."""
    return min(max(int(np.searchsorted(rising, value)) - 1, 0), len(rising) - 2)


def level_at(levels, values, target):
    """RF level where the curve through the plateaus reaches target; never extrapolates."""
    if not values[0] <= target <= values[-1]:
        raise MeasureError(
            f"V_A target {target * 1e3:.2f} mV lies outside the plateaus' "
            f"{values[0] * 1e3:.2f} to {values[-1] * 1e3:.2f} mV "
            f"({levels[0]:+g} to {levels[-1]:+g} dBm)")
    index = interval_of(values, target)
    cubic = cubic_near(levels, values, index)

    # Bisection keeps the root inside the bracketing pair of plateaus
    low, high = levels[index], levels[index + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if np.polyval(cubic, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def curve(t, table, path):
    """Plateau levels and the settled mean V_A and op-amp input difference at each."""
    found = plateaus(t, table["lvl"])
    if len(found) < MIN_PLATEAUS:
        raise MeasureError(f"{path}: {len(found)} RF plateaus, need at least {MIN_PLATEAUS}")
    found.sort()
    levels = np.array([level for level, _, _ in found])
    if np.any(np.diff(levels) <= LEVEL_TOLERANCE):
        raise MeasureError(f"{path}: two plateaus at one RF level")

    va = []
    early = []
    difference = []
    for level, start, stop in found:
        if stop - start < 2 * WINDOW:
            raise MeasureError(f"{path}: plateau at {level:+g} dBm is shorter than "
                               f"{2 * WINDOW * 1e9:g} ns")
        va.append(waveform.window_mean(t, table["va"], stop - WINDOW, stop))
        early.append(waveform.window_mean(t, table["va"], stop - 2 * WINDOW, stop - WINDOW))
        difference.append(waveform.window_mean(t, table["inn"] - table["inp"], stop - WINDOW, stop))
    va = np.array(va)

    if np.any(np.diff(va) <= 0):
        listing = ", ".join(f"{level:+g} dBm {value * 1e3:.2f} mV"
                            for level, value in zip(levels, va))
        raise MeasureError(f"{path}: V_A does not rise with the RF level ({listing})")

    return levels, va, np.array(early), np.array(difference)


def measure(table, path="offset15.txt"):
    t = table["time"]
    levels, va, early, difference = curve(t, table, path)

    vset = table["vset"]
    if np.ptp(vset) > VSET_TOLERANCE:
        raise MeasureError(f"{path}: VSET moves by {np.ptp(vset) * 1e3:.3g} mV")

    # In the settled loop R_int carries no current, so V_A = V(-) and VSET = V(+), and the
    # integrator holds its output with the same input difference it shows here.
    offset = float(np.mean(difference))
    target = float(vset[0]) + offset

    error = level_at(levels, va, target) - TARGET_DBM
    if not levels[0] <= TARGET_DBM <= levels[-1]:
        raise MeasureError(f"{path}: no plateaus on both sides of {TARGET_DBM:+g} dBm")

    # At a plateau the slope is the mean of the cubics on either side
    sides = {interval_of(levels, TARGET_DBM - step) for step in (LEVEL_TOLERANCE, -LEVEL_TOLERANCE)}
    cubics = [cubic_near(levels, va, index) for index in sorted(sides)]
    va_target = float(np.mean([np.polyval(cubic, TARGET_DBM) for cubic in cubics]))
    slope = float(np.mean([np.polyval(np.polyder(cubic), TARGET_DBM) for cubic in cubics]))

    # Only the plateaus that a figure reads must have settled. The lowest ones settle
    # slowest, because the adder's output stage is weakest near 0 V.
    used = set()
    for index in sides | {interval_of(va, target)}:
        used.update(range(len(levels))[nearest_four(len(levels), index)])
    local = np.gradient(va, levels)
    for index in sorted(used):
        moving = abs(va[index] - early[index]) / local[index]
        if moving > SETTLED_DB:
            raise MeasureError(f"{path}: V_A at {levels[index]:+g} dBm still moves by "
                               f"{moving:.3f} dB in its last {2 * WINDOW * 1e9:g} ns")

    if slope <= 0:
        raise MeasureError(f"{path}: V_A slope at {TARGET_DBM:+g} dBm is not positive")

    return [
        ("err_db", error),
        ("miss_1p5db", float(abs(error) > LIMIT_DB)),
        ("va_m15dbm_mv", va_target * 1e3),
        ("int_offset_mv", offset * 1e3),
        ("slope_mv_per_db", slope * 1e3),
    ]


def main(argv=None):
    single_file_main(MODULE, measure, "offset15.txt", ["lvl", "va", "inp", "inn", "vset"], argv)


if __name__ == "__main__":
    main()
