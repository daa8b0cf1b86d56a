import math

import numpy as np
from scipy.optimize import least_squares
from scipy.special import i0e

from measure import waveform
from measure.loop import txen_edge
from measure.wrdata import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

LEVEL_TOLERANCE = 1e-3  # dB
MIN_PLATEAU = 0.3e-6
MAX_FIT_STEP = 2.0 + 1e-3  # dB
MIN_LEVELS = 6
MEAN_WINDOW = 0.1e-6  # the rectifier's slow tail is still 1 to 2 mV short 0.2 us before
DETECTOR_RESIDUAL = 5e-3  # V
POLE_COUNT = 3
T50_PER_TAU = 2.674  # three equal poles

PEDESTAL_WINDOW = 0.2e-6
SWITCH_SETTLE = 0.1e-6
RAMP_START = 0.2
RAMP_STOP = 0.2
MIN_RAMP_POINTS = 10
FOLLOWER_RESIDUAL = 10e-3  # V
OFFSET_LIMIT = 30e-3  # V, about ten sigma of the op-amp

MIN_RELAXATION_STEP = 0.3  # V
SETTLED_TAUS = 5
READY_FALL = 0.1e-6
OFF_WINDOW = 0.1e-6
CARRY_LIMIT = 2e-3  # V, about 0.1 dB at 15 dBm


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def rfin_amplitude(level_dbm):
    """Peak volts at a matched RFIN for an available power in dBm (rf_source's level)."""
    return np.sqrt(0.1 * 10 ** (np.asarray(level_dbm, dtype=float) / 10))


def ln_i0(x):
    x = np.asarray(x, dtype=float)
    return np.log(i0e(x)) + np.abs(x)


def detector(level_dbm, gain, ratio, coupling, temp_c):
    """V_A = G phi (ln I0(V1 / phi) + ln N), with V1 the emitter swing."""
    phi = thermal_voltage(temp_c)
    x = coupling * rfin_amplitude(level_dbm) / phi
    return gain * phi * (ln_i0(x) + math.log(ratio))


def solve(what, miss, limit, residual, start, **options):
    """Least-squares fit that fails when it does not converge or misses a run by more than limit."""
    result = least_squares(residual, start, **options)
    if not result.success:
        raise MeasureError(f"{what} failed: {result.message}")
    worst = float(np.max(np.abs(result.fun)))
    if worst > limit:
        raise MeasureError(f"{what} {miss} {worst * 1e3:.2f} mV (at most {limit * 1e3:g} mV)")
    return [float(value) for value in result.x], worst


# DETECTOR BLOCK RUN

def plateaus(table, path="detector run"):
    """(level, mean V_A over the plateau's last 0.1 us, time the level was reached)."""
    t, va = table["time"], table["va"]
    found = [(level, waveform.window_mean(t, va, stop - MEAN_WINDOW, stop), start)
             for level, start, stop in waveform.steady_runs(t, table["lvl"], LEVEL_TOLERANCE,
                                                            MIN_PLATEAU)]
    if len(found) < MIN_LEVELS:
        raise MeasureError(f"{path}: {len(found)} RF plateaus of at least "
                           f"{MIN_PLATEAU * 1e6:g} us, need {MIN_LEVELS}")
    levels = [level for level, _, _ in found]
    if len(set(np.round(levels, 3))) != len(levels):
        raise MeasureError(f"{path}: a level recurs among the plateaus")
    return found


def fit_plateaus(found):
    """The first plateau and each one entered by a step of at most 2 dB. A wider step leaves
    V_A up to 3 mV away from a sweep of 2 dB steps at the end of its 0.6 us plateau."""
    return found[:1] + [after for before, after in zip(found, found[1:])
                        if 0 < after[0] - before[0] <= MAX_FIT_STEP]


def fit_detector(levels, va, temp_c):
    """Gain, N and coupling of the detector equation, by least squares on V_A."""
    levels = np.asarray(levels, dtype=float)
    va = np.asarray(va, dtype=float)
    if len(levels) != len(va) or len(levels) < MIN_LEVELS:
        raise MeasureError(f"detector fit needs {MIN_LEVELS} levels or more, got {len(levels)}")
    order = np.argsort(levels)
    levels, va = levels[order], va[order]
    if np.any(np.diff(va) <= 0):
        raise MeasureError("detector output does not rise with level")

    def residual(p):
        return detector(levels, p[0], p[1], p[2], temp_c) - va

    (gain, ratio, coupling), worst = solve("detector fit", "misses a plateau by", DETECTOR_RESIDUAL,
                                           residual, [4.0, 1.5, 0.8],
                                           bounds=([0.5, 1.01, 0.05], [20.0, 10.0, 2.0]),
                                           x_scale=[1, 0.1, 0.1])
    return {"gain": gain, "ratio": ratio, "coupling": coupling}, worst


def detector_pole(table, found):
    """Time constant of three equal poles, from the median 50% time of the rising level
    steps of at most 2 dB."""
    t, va, lvl = table["time"], table["va"], table["lvl"]
    times = []
    for (before, low, _), (after, high, reached) in zip(found, found[1:]):
        if after <= before or after - before > MAX_FIT_STEP or high <= low:
            continue
        # The level ramps between plateaus; its midpoint is the step's time.
        middle = (before + after) / 2
        crossing = waveform.crossings(t, lvl, middle, +1)
        crossing = crossing[(crossing <= reached + 1e-12) & (crossing > reached - 0.1e-6)]
        if len(crossing) == 0:
            continue
        rise = waveform.crossings(t, va, (low + high) / 2, +1)
        rise = rise[rise > crossing[-1]]
        if len(rise) == 0:
            continue
        times.append(rise[0] - crossing[-1])
    if len(times) < 3:
        raise MeasureError(f"only {len(times)} rising level steps give a 50% time, need 3")
    return float(np.median(times)) / T50_PER_TAU


# V_APC PATH BLOCK RUN

def follower(gate, pedestal, apc_0, apc_1, apc_2, apc_top, apc_knee, apc_tail):
    """Quadratic in the gate's rise above the pedestal, bent at apc_top to a slope of
    apc_tail times its own."""
    u = np.asarray(gate, dtype=float) - pedestal
    free = apc_0 + u * (apc_1 + u * apc_2)
    over = (free - apc_top) / apc_knee
    return free - (1 - apc_tail) * apc_knee * np.logaddexp(0.0, over)


def fit_path(table, vdd):
    """Pedestal, op-amp offset, integrator time constant, op-amp top and follower transfer."""
    t = table["time"]
    gate, vapc, va, vp, vn = (table[name] for name in ("gate", "vapc", "va", "vp", "vn"))
    edge = txen_edge(t, table["txen"], vdd)
    if edge < PEDESTAL_WINDOW + 0.05e-6:
        raise MeasureError(f"TXEN rises at {edge * 1e6:.3g} us, too early for the pedestal")
    window = (edge - PEDESTAL_WINDOW - 0.01e-6, edge - 0.01e-6)
    pedestal = waveform.window_mean(t, gate, *window)

    # OP-AMP OFFSET
    # With TXEN low the op-amp is closed through the pedestal replica, (+) on the
    # pedestal reference and (-) on the replica's source.
    offset = waveform.window_mean(t, vn - vp, *window)
    if abs(offset) > OFFSET_LIMIT:
        raise MeasureError(f"op-amp input difference of {offset * 1e3:.3g} mV before TXEN, "
                           f"so the pedestal loop is not in linear feedback")

    after = t > edge + SWITCH_SETTLE
    if np.count_nonzero(after) < MIN_RAMP_POINTS:
        raise MeasureError("too few samples after the TXEN edge")
    top = float(np.max(gate[after]))
    if top - pedestal < RAMP_START + RAMP_STOP + 0.1:
        raise MeasureError(f"the gate rises only from {pedestal:.3f} to {top:.3f} V, "
                           f"no ramp to fit")

    # INTEGRATOR RAMP
    ramp = after & (gate > pedestal + RAMP_START) & (gate < top - RAMP_STOP)
    if np.count_nonzero(ramp) < MIN_RAMP_POINTS:
        raise MeasureError(f"{np.count_nonzero(ramp)} samples on the integrator ramp, "
                           f"need {MIN_RAMP_POINTS}")
    slope = np.polyfit(t[ramp], gate[ramp], 1)[0]
    drive = float(np.mean(vp[ramp] + offset - va[ramp]))
    if slope <= 0 or drive <= 0:
        raise MeasureError(f"integrator ramp of {slope * 1e-6:.3g} V/us for a drive of "
                           f"{drive * 1e3:.3g} mV, both must be positive")
    rc_int = drive / slope

    # FOLLOWER TRANSFER
    x, y = gate[after], vapc[after]

    def residual(p):
        return follower(x, pedestal, *p) - y

    start = [float(np.interp(pedestal, x, y)), 0.8, 0.0, float(np.max(y)), 0.05, 0.0]
    (apc_0, apc_1, apc_2, apc_top, apc_knee, apc_tail), worst = solve(
        "follower fit", "misses by", FOLLOWER_RESIDUAL, residual, start,
        bounds=([0.0, 0.1, -2.0, 0.2, 1e-3, 0.0], [vdd, 2.0, 2.0, vdd + 1.0, 0.5, 1.0]))
    return {
        "rc_int": rc_int, "offset": offset, "vg_pedestal": pedestal, "vg_top": top,
        "apc_0": apc_0, "apc_1": apc_1, "apc_2": apc_2,
        "apc_top": apc_top, "apc_knee": apc_knee, "apc_tail": apc_tail,
        "vapc_max": float(np.max(y)),
    }, worst


# WAKE BLOCK RUN

def single_pulse(t, y, vdd, name):
    """Rising and falling crossings of VDD/2 of a signal that rises once and falls once."""
    rising = waveform.crossings(t, y, vdd / 2, +1)
    falling = waveform.crossings(t, y, vdd / 2, -1)
    if len(rising) != 1 or len(falling) != 1:
        raise MeasureError(f"{name} rises {len(rising)} and falls {len(falling)} times, "
                           f"expected once each")
    if falling[0] <= rising[0]:
        raise MeasureError(f"{name} falls at {falling[0] * 1e6:.4g} us, before it rises")
    return float(rising[0]), float(falling[0])


def relaxation_time(t, y, start, stop, final):
    """Time constant of the first-order relaxation from y(start) to final that moves the
    same charge, the area between y and final over the step."""
    step = waveform.value_at(t, y, start) - final
    if abs(step) < MIN_RELAXATION_STEP:
        raise MeasureError(f"a step of {step * 1e3:.3g} mV at {start * 1e6:.4g} us, "
                           f"no relaxation to fit")
    area = np.diff(waveform.integral_at(t, np.asarray(y) - final, [start, stop]))[0]
    tau = float(area / step)
    if tau <= 0:
        raise MeasureError(f"relaxation from {start * 1e6:.4g} us has a time constant of "
                           f"{tau * 1e9:.3g} ns")
    if stop - start < SETTLED_TAUS * tau:
        raise MeasureError(f"relaxation from {start * 1e6:.4g} us has a time constant of "
                           f"{tau * 1e9:.3g} ns, over a fifth of its {(stop - start) * 1e9:.4g} ns "
                           f"window")
    return tau


def fit_wake(table, vdd):
    """Ready delay, the gate's wake, return and shutdown rates, and what the model leaves out."""
    t = table["time"]
    gate, ready = table["gate"], table["ready"]
    en_rise, en_fall = single_pulse(t, table["en"], vdd, "EN")
    txen_rise, txen_fall = single_pulse(t, table["txen"], vdd, "TXEN")
    ready_rise, ready_fall = single_pulse(t, ready, vdd, "ready")
    if not en_rise < ready_rise < txen_rise < txen_fall < en_fall < ready_fall:
        raise MeasureError("expected EN, ready and TXEN to rise in that order and TXEN, EN "
                           "and ready to fall in that order")
    if ready_fall - en_fall > READY_FALL:
        raise MeasureError(f"ready falls {(ready_fall - en_fall) * 1e9:.3g} ns after EN")

    # PEDESTAL BEFORE TXEN AND BEFORE EN FALLS
    before_txen = (txen_rise - PEDESTAL_WINDOW - 0.01e-6, txen_rise - 0.01e-6)
    before_off = (en_fall - PEDESTAL_WINDOW - 0.01e-6, en_fall - 0.01e-6)
    if before_txen[0] < ready_rise or before_off[0] < txen_fall + SWITCH_SETTLE:
        raise MeasureError("no pedestal window between the edges")
    pedestal = waveform.window_mean(t, gate, *before_txen)
    returned = waveform.window_mean(t, gate, *before_off)

    # GATE RATES
    tau_wake = relaxation_time(t, gate, en_rise, ready_rise, pedestal)
    tau_return = relaxation_time(t, gate, txen_fall, before_off[1], returned)
    off = waveform.window_mean(t, gate, t[-1] - OFF_WINDOW, t[-1])
    tau_off = relaxation_time(t, gate, en_fall, t[-1], off)

    # WHAT THE MODEL LEAVES OUT
    # The gate's step at wake-up kicks V_P, and the adder wakes with its own tail. The
    # model carries neither, so both must be over by the time ready qualifies TXEN.
    vset = waveform.window_mean(t, table["vset"], *before_txen)
    va_settled = waveform.window_mean(t, table["va"], *before_off)
    woken = (t >= en_rise) & (t <= ready_rise)
    qualified = (t >= ready_rise) & (t <= before_txen[1])
    kick = float(np.max(np.abs(table["vp"][woken] - vset)))
    vp_left = float(np.max(np.abs(table["vp"][qualified] - vset)))
    va_left = float(np.max(np.abs(table["va"][qualified] - va_settled)))
    vapc_before = float(np.max(np.abs(table["vapc"][t <= before_txen[1]])))
    for what, value in (("V_P", vp_left), ("V_A", va_left)):
        if value > CARRY_LIMIT:
            raise MeasureError(f"{what} is still {value * 1e3:.3g} mV off its settled value "
                               f"after ready, which the model does not carry")
    if vapc_before > CARRY_LIMIT:
        raise MeasureError(f"V_APC reaches {vapc_before * 1e3:.3g} mV before TXEN")
    return {
        "t_ready": ready_rise - en_rise, "tau_wake": tau_wake, "tau_return": tau_return,
        "tau_off": tau_off, "pedestal": pedestal, "returned": returned,
        "vp_kick": kick, "vp_left": vp_left, "va_left": va_left, "vapc_before": vapc_before,
    }
