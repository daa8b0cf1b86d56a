import argparse

import numpy as np

from measure import oplog, waveform
from measure.wrdata import MeasureError, note, read, run, supply

MODULE = "measure.rf_shutdown"
START = 20e-9  # 36 carrier periods, past the start of the carrier
IDD_WINDOW = 0.5e-6
EN_LOW = 0.1  # share of VDD
MIN_CARRIER = 0.5  # share of the matched peak at RFIN

# Collector to emitter of each HBT (base and collector are tied)
VCE = {
    "rectifier": lambda table: table["vb"] - table["er"],
    "reference": lambda table: table["vb"] - table["ef"],
    "replica": lambda table: table["vbx"] - table["xe"],
}

# Forward bias of the junctions that the carrier reaches: the array base-emitter
# junctions, and the NMOS drain and HBT collector junctions to the VSS bulk
FORWARD = {
    "rectifier base-emitter": lambda table: table["vb"] - table["er"],
    "reference base-emitter": lambda table: table["vb"] - table["ef"],
    "drain on er": lambda table: -table["er"],
    "drain on ef": lambda table: -table["ef"],
    "drain and collector on vb": lambda table: -table["vb"],
}


def matched_peak(dbm):
    """Peak voltage of the available power at a matched 50 ohm input."""
    return np.sqrt(2 * 50 * 10 ** (dbm / 10) * 1e-3)


def worst(table, keep, terms):
    peaks = {name: float(np.max(term(table)[keep])) for name, term in terms.items()}
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


def measure(table, vdd, dbm):
    t = table["time"]
    end = t[-1]
    if end < START + IDD_WINDOW:
        raise MeasureError(f"run ends at {end * 1e6:.3g} us, too short")
    en_peak = float(np.max(table["en"]))
    if en_peak > EN_LOW * vdd:
        raise MeasureError(f"EN reaches {en_peak:.3g} V, it must stay low for the whole run")

    # CARRIER AT RFIN
    keep = t >= START
    carrier = float(np.max(np.abs(table["rfin"][keep])))
    if carrier < MIN_CARRIER * matched_peak(dbm):
        raise MeasureError(f"RFIN peaks at {carrier * 1e3:.3g} mV, below half of the "
                           f"{matched_peak(dbm) * 1e3:.3g} mV of {dbm:g} dBm into 50 ohm")

    # HBT AND JUNCTION STRESS
    vce_name, vce = worst(table, keep, VCE)
    forward_name, forward = worst(table, keep, FORWARD)
    note(MODULE, f"largest V_CE on the {vce_name}, largest forward bias on the {forward_name}")

    idd = waveform.window_mean(t, table["idd"], end - IDD_WINDOW, end)
    return [
        ("vce_max_v", vce),
        ("fwd_max_v", forward),
        ("rfin_peak_v", carrier),
        ("vapc_mv", float(np.max(np.abs(table["vapc"]))) * 1e3),
        ("idd_rf_ua", idd * 1e6),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=MODULE)
    parser.add_argument("--vdd", type=float, help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--dbm", type=float, default=-1.0, help="available power at RFIN")
    parser.add_argument("--file", default="rf_shutdown.txt",
                        help="relative paths are under SIGNOFF_DIR")
    parser.add_argument("--log", default="run.log", help="ngspice log of the run")
    args = parser.parse_args(argv)

    def figures():
        vdd = supply(args.vdd)
        oplog.check(args.log)
        table = read(args.file, "time", ["en", "rfin", "vapc", "vb", "er", "ef", "vbx", "xe",
                                         "idd"])
        return measure(table, vdd, args.dbm)

    run(MODULE, figures)


if __name__ == "__main__":
    main()
