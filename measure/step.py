import numpy as np

from measure import waveform
from measure.wrdata import MeasureError, single_file_main

MODULE = "measure.step"
WINDOW = 1e-6
EDGE_WINDOW = 50e-9  # spans the 10 ns VSET edge and its source RC
MIN_VSET_STEP = 1e-3
MIN_POWER_STEP = 0.1


def vset_step(t, vset):
    """Time of the 50% crossing of the largest VSET change, and its sign."""
    ahead = t + EDGE_WINDOW
    fits = ahead <= t[-1]
    if not np.any(fits):
        raise MeasureError("run shorter than the VSET edge window")
    change = np.interp(ahead[fits], t, vset) - vset[fits]
    where = int(np.argmax(np.abs(change)))
    if abs(change[where]) < MIN_VSET_STEP:
        raise MeasureError(f"no VSET step: largest change {change[where] * 1e3:.3g} mV")

    start = t[where]
    direction = 1 if change[where] > 0 else -1
    inside = (t > start) & (t < start + EDGE_WINDOW)
    t_edge = np.concatenate(([start], t[inside], [start + EDGE_WINDOW]))
    v_edge = np.interp(t_edge, t, vset)
    middle = vset[where] + change[where] / 2
    return waveform.crossings(t_edge, v_edge, middle, direction)[0], direction


def measure(table):
    t = table["time"]
    step, direction = vset_step(t, table["vset"])
    end = t[-1]
    if step - WINDOW < t[0] or end - WINDOW < step:
        raise MeasureError(f"need {WINDOW * 1e6:g} us of data on both sides of the step "
                           f"at {step * 1e6:.4g} us")

    first = np.searchsorted(t, step - WINDOW, side="right") - 1
    span = t[first:]
    power = waveform.envelope_dbm(table["env"][first:])
    before = waveform.window_mean(span, power, step - WINDOW, step)
    final = waveform.window_mean(span, power, end - WINDOW, end)
    step_db = final - before
    if direction * step_db < MIN_POWER_STEP:
        raise MeasureError(f"PA output moved {step_db:+.3g} dB for a VSET step of sign "
                           f"{direction:+d}, no usable step")

    beyond = direction * (power[span >= step] - final)
    overshoot = max(0.0, 100 * float(np.max(beyond)) / abs(step_db))
    return [("overshoot_pct", overshoot), ("step_db", step_db)]


def main(argv=None):
    single_file_main(MODULE, measure, "step.txt", ["env", "vset"], argv)


if __name__ == "__main__":
    main()
