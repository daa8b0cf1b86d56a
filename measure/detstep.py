import numpy as np

from measure import waveform
from measure.wrdata import MeasureError, single_file_main

MODULE = "measure.detstep"
MIN_LEVEL_STEP = 1.0  # dB
MIN_VA_STEP = 1e-3
SETTLED_SHARE = 0.2

# va carries a residue of the 1.8 GHz carrier. A centred 5 ns running mean spans
# exactly nine carrier periods, so it nulls the carrier and its harmonics, and
# also the 200 MHz alias left in a record linearized to 1 ns. It changes a 10 to
# 90% time of 40 ns or more by less than 0.1%.
SMOOTH = 5e-9


def level_steps(t, lvl):
    """Times where lvl leaves its low level (up step) and its high level (down step)."""
    low, high = float(np.min(lvl)), float(np.max(lvl))
    span = high - low
    if span < MIN_LEVEL_STEP:
        raise MeasureError(f"lvl spans only {span:.3g} dB, no step")
    middle = (low + high) / 2
    up = waveform.crossings(t, lvl, middle, +1)
    down = waveform.crossings(t, lvl, middle, -1)
    if len(up) != 1 or len(down) != 1 or down[0] < up[0]:
        raise MeasureError(f"expected one step up then one down in lvl, found {len(up)} up "
                           f"and {len(down)} down")

    starts = []
    for crossing, level in ((up[0], low), (down[0], high)):
        resting = np.nonzero((t < crossing) & (np.abs(lvl - level) <= 0.01 * span))[0]
        if len(resting) == 0:
            raise MeasureError(f"lvl does not rest at {level:+g} dBm before its step")
        starts.append(t[resting[-1]])
    return starts


def settled(t, va, start, stop):
    return waveform.window_mean(t, va, stop - SETTLED_SHARE * (stop - start), stop)


def rise_time(t_smooth, va_smooth, step, stop, initial, final, label):
    change = final - initial
    if abs(change) < MIN_VA_STEP:
        raise MeasureError(f"va moves only {change * 1e3:.3g} mV on the {label} step")
    direction = 1 if change > 0 else -1
    window = (t_smooth >= step) & (t_smooth <= stop)
    t_edge, va_edge = t_smooth[window], va_smooth[window]
    if len(t_edge) < 2:
        raise MeasureError(f"no samples after the {label} step")

    times = []
    for share in (0.1, 0.9):
        level = initial + share * change
        if direction * (va_edge[0] - level) >= 0:
            raise MeasureError(f"va is already past {share:.0%} at the {label} step")
        passed = waveform.crossings(t_edge, va_edge, level, direction)
        if len(passed) == 0:
            raise MeasureError(f"va never reaches {share:.0%} after the {label} step")
        times.append(passed[0])
    return times[1] - times[0]


def measure(table):
    t, va = table["time"], table["va"]
    up, down = level_steps(t, table["lvl"])
    start, end = t[0], t[-1]

    low = settled(t, va, start, up)
    high = settled(t, va, up, down)
    back = settled(t, va, down, end)

    t_smooth, va_smooth = waveform.moving_average(t, va, SMOOTH)
    t_up = rise_time(t_smooth, va_smooth, up, down, low, high, "up")
    t_down = rise_time(t_smooth, va_smooth, down, end, high, back, "down")
    return [
        ("t1090_us", max(t_up, t_down) * 1e6),
        ("t1090_up_us", t_up * 1e6),
        ("t1090_down_us", t_down * 1e6),
    ]


def main(argv=None):
    single_file_main(MODULE, measure, "detstep.txt", ["va", "lvl"], argv)


if __name__ == "__main__":
    main()
