import numpy as np

from measure.wrdata import MeasureError


def envelope_dbm(env, load_ohm=50.0):
    """Power in dBm of a carrier with peak amplitude env into the load."""
    env = np.asarray(env, dtype=float)
    if np.any(env <= 0):
        raise MeasureError("PA envelope is zero or negative, no power in dBm")
    return 10 * np.log10(env**2 / (2 * load_ohm) / 1e-3)


def integral_at(t, y, x):
    """Integral of the piecewise-linear y from t[0] to each x."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    x = np.atleast_1d(np.asarray(x, dtype=float))
    if np.any(x < t[0]) or np.any(x > t[-1]):
        raise MeasureError(f"window [{x.min():.4g}, {x.max():.4g}] s lies outside the data")
    step = np.diff(t)
    rise = np.diff(y)
    slope = np.divide(rise, step, out=np.zeros_like(rise), where=step > 0)
    area = np.concatenate(([0.0], np.cumsum(step * (y[:-1] + y[1:]) / 2)))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    offset = x - t[index]
    return area[index] + y[index] * offset + slope[index] * offset**2 / 2


def window_mean(t, y, start, stop):
    if stop <= start:
        raise MeasureError(f"empty averaging window [{start:.4g}, {stop:.4g}] s")
    total = integral_at(t, y, [start, stop])
    return (total[1] - total[0]) / (stop - start)


def moving_average(t, y, width):
    """Centred running mean over width; returns the samples whose window fits the data."""
    t = np.asarray(t, dtype=float)
    slack = 1e-9 * width  # keeps the end samples against rounding
    keep = (t - width / 2 >= t[0] - slack) & (t + width / 2 <= t[-1] + slack)
    if not np.any(keep):
        raise MeasureError(f"data span shorter than the {width:.3g} s averaging window")
    centre = t[keep]
    ends = np.clip(np.concatenate((centre - width / 2, centre + width / 2)), t[0], t[-1])
    total = integral_at(t, y, ends)
    count = len(centre)
    return centre, (total[count:] - total[:count]) / width


def value_at(t, y, x):
    if x < t[0] or x > t[-1]:
        raise MeasureError(f"t = {x:.4g} s lies outside the data")
    return float(np.interp(x, t, y))


def crossings(t, y, level, direction):
    """Times where y passes level, rising for direction +1 and falling for -1."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float) - level
    if direction > 0:
        hit = (y[:-1] < 0) & (y[1:] >= 0)
    else:
        hit = (y[:-1] > 0) & (y[1:] <= 0)
    index = np.nonzero(hit)[0]
    share = y[index] / (y[index] - y[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def steady_runs(t, y, tolerance, min_length):
    """(value, start, stop) of every unbroken run of y within tolerance of its first sample
    and at least min_length long, in time order."""
    found = []
    first = 0
    for index in range(1, len(y) + 1):
        if index < len(y) and abs(y[index] - y[first]) <= tolerance:
            continue
        last = index - 1
        if t[last] - t[first] >= min_length:
            found.append((float(np.mean(y[first:index])), t[first], t[last]))
        first = index
    return found
