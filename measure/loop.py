import argparse

import numpy as np

from measure import waveform
from measure.wrdata import MeasureError, note, read, run, supply

MODULE = "measure.loop"
BAND_DB = 1.0
FINAL_WINDOW = 1e-6
PEDESTAL_DELAY = 0.5e-6
VAPC_OFF = 50e-3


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


def en_fall(t, en, vdd, edge):
    """Time of EN falling through VDD/2 after the TXEN edge, or None when it stays high."""
    high = np.nonzero((t > edge) & (en > vdd / 2))[0]
    if len(high) == 0:
        raise MeasureError("EN is never high after the TXEN edge")
    falling = waveform.crossings(t, en, vdd / 2, -1)
    falling = falling[falling > t[high[0]]]
    if len(falling) == 0:
        return None
    fall = falling[0]
    rising = waveform.crossings(t, en, vdd / 2, +1)
    if np.any(rising > fall):
        raise MeasureError(f"EN rises again at {rising[rising > fall][0] * 1e6:.4g} us")
    return fall


def vapc_off_time(t, vapc, fall):
    """Time from the EN fall until V_APC stays below VAPC_OFF."""
    t_off, vapc_off = after(t, vapc, fall)
    above = vapc_off >= VAPC_OFF
    if above[-1]:
        raise MeasureError(f"V_APC is still {vapc_off[-1] * 1e3:.3g} mV at the end of the run, "
                           f"never below {VAPC_OFF * 1e3:g} mV after the EN fall")
    if not np.any(above):
        return 0.0
    last = np.nonzero(above)[0][-1]
    share = (vapc_off[last] - VAPC_OFF) / (vapc_off[last] - vapc_off[last + 1])
    return t_off[last] + share * (t_off[last + 1] - t_off[last]) - fall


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
    """Loop figures. A table with an en column whose EN falls after the TXEN edge is
    judged up to the fall, and adds the switch-off figures."""
    t = table["time"]
    edge = txen_edge(t, table["txen"], vdd)
    fall = en_fall(t, table["en"], vdd, edge) if "en" in table else None
    end = t[-1] if fall is None else fall
    if end - FINAL_WINDOW < edge or end < edge + PEDESTAL_DELAY:
        stop = "run ends" if fall is None else "EN falls"
        raise MeasureError(f"{stop} {(end - edge) * 1e6:.3g} us after the TXEN edge, too short")

    # PA OUTPUT AFTER TXEN
    first = np.searchsorted(t, edge, side="right") - 1
    span = t[first:]
    power = waveform.envelope_dbm(table["env"][first:])
    t_after, power_after = after(span, power, edge)
    held = t_after < end
    t_held = np.append(t_after[held], end)
    power_held = np.append(power_after[held], np.interp(end, t_after, power_after))

    settle, settled = settle_time(t_held, power_held, target, edge)
    if not settled:
        stop = "the end of the run" if fall is None else "the EN fall"
        note(MODULE, f"PA output is outside {target:g} +-{BAND_DB:g} dBm at {stop}, "
                     f"settle_us is a lower bound")

    pout_err = waveform.window_mean(span, power, end - FINAL_WINDOW, end) - target
    excursion = max(0.0, float(np.max(power_held)) - target)

    # CONTROL NODES
    pedestal = waveform.value_at(t, table["vapc"], edge + PEDESTAL_DELAY)
    gate_peak = np.max(after(t, table["gate"], edge)[1])

    figures = [
        ("pout_err_db", pout_err),
        ("settle_us", settle * 1e6),
        ("excursion_db", excursion),
        ("pedestal_v", pedestal),
        ("gate_margin_v", vdd - gate_peak),
    ]
    if fall is None:
        return figures

    # SWITCH-OFF AFTER THE EN FALL
    t_off, power_off = after(span, power, fall)
    figures += [
        ("enoff_vapc_us", vapc_off_time(t, table["vapc"], fall) * 1e6),
        ("enoff_rise_db", float(np.max(power_off)) - power_off[0]),
    ]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--target", type=float, required=True, help="PA target in dBm")
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--file", default="loop.txt",
                        help="relative paths are under SIGNOFF_DIR")
    args = parser.parse_args(argv)

    def figures():
        vdd = supply(args.vdd)
        table = read(args.file, "time", ["env", "vapc", "txen", "gate", "en"])
        return measure(table, args.target, vdd)

    run(MODULE, figures)


if __name__ == "__main__":
    main()
