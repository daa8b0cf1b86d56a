import argparse

import numpy as np

from measure import waveform
from measure.wrdata import MeasureError, note, read, run, supply

MODULE = "measure.loop"
BAND_DB = 1.0
FINAL_WINDOW = 1e-6
PEDESTAL_DELAY = 0.5e-6


def txen_edge(t, txen, vdd):
    rising = waveform.crossings(t, txen, vdd / 2, +1)
    if len(rising) == 0:
        raise MeasureError(f"TXEN never rises through VDD/2 = {vdd / 2:.3g} V")
    edge = rising[0]
    falling = waveform.crossings(t, txen, vdd / 2, -1)
    if np.any(falling > edge):
        raise MeasureError(f"TXEN falls again at {falling[falling > edge][0] * 1e6:.4g} us")
    if txen[-1] < 0.9 * vdd:
        raise MeasureError(f"TXEN ends at {txen[-1]:.3g} V, below 90% of VDD = {vdd:.3g} V")
    return edge


def after(t, y, start):
    """Samples of y from start on, with the value at start interpolated."""
    keep = t > start
    return (np.concatenate(([start], t[keep])),
            np.concatenate(([np.interp(start, t, y)], y[keep])))


def settle_time(t, power, target, edge):
    """Time from the edge to the last entry into target +-1 dB, and whether it settled."""
    outside = np.abs(power - target) > BAND_DB
    if outside[-1]:
        return t[-1] - edge, False
    if not np.any(outside):
        return 0.0, True
    last = np.nonzero(outside)[0][-1]
    level = target + BAND_DB if power[last] > target else target - BAND_DB
    share = (power[last] - level) / (power[last] - power[last + 1])
    return t[last] + share * (t[last + 1] - t[last]) - edge, True


def measure(table, target, vdd):
    t = table["time"]
    edge = txen_edge(t, table["txen"], vdd)
    end = t[-1]
    if end - FINAL_WINDOW < edge or end < edge + PEDESTAL_DELAY:
        raise MeasureError(
            f"run ends {(end - edge) * 1e6:.3g} us after the TXEN edge, too short")

    # PA OUTPUT AFTER TXEN
    first = np.searchsorted(t, edge, side="right") - 1
    span = t[first:]
    power = waveform.envelope_dbm(table["env"][first:])
    t_after, power_after = after(span, power, edge)

    settle, settled = settle_time(t_after, power_after, target, edge)
    if not settled:
        note(MODULE, f"PA output is outside {target:g} +-{BAND_DB:g} dBm at the end of the run, "
                     f"settle_us is a lower bound")

    pout_err = waveform.window_mean(span, power, end - FINAL_WINDOW, end) - target
    excursion = max(0.0, float(np.max(power_after)) - target)

    # CONTROL NODES
    pedestal = waveform.value_at(t, table["vapc"], edge + PEDESTAL_DELAY)
    gate_peak = np.max(after(t, table["gate"], edge)[1])

    return [
        ("pout_err_db", pout_err),
        ("settle_us", settle * 1e6),
        ("excursion_db", excursion),
        ("pedestal_v", pedestal),
        ("gate_margin_v", vdd - gate_peak),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--target", type=float, required=True, help="PA target in dBm")
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--file", default="loop.txt",
                        help="relative paths are under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    def figures():
        vdd = supply(args.vdd)
        table = read(args.file, "time", ["env", "vapc", "txen", "gate"])
        return measure(table, args.target, vdd)

    run(MODULE, figures)


if __name__ == "__main__":
    main()
