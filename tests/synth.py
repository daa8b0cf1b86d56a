import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def write_wrdata(path, table):
    """Write a {name: array} table as ngspice wrdata does, scale first."""
    names = list(table)
    data = np.column_stack([np.asarray(table[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16s}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")
    return str(path)


def run_module(module, *args, env=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(env or {})
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def power_to_env(dbm):
    """Peak amplitude into 50 ohm for a power in dBm."""
    return np.sqrt(10 ** (np.asarray(dbm) / 10) * 1e-3 * 100)


def edge(t, start, low, high, rise=10e-9):
    """A linear edge from low to high that begins at start."""
    return low + (high - low) * np.clip((t - start) / rise, 0, 1)


SOLVED_LOG = """
Note: No compatibility mode selected!

Circuit: * run at tt, 3.3 v, 27 c

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        3.3
"""


def write_log(folder, extra=""):
    """An ngspice run.log with a solved operating point, and any extra lines after it."""
    path = os.path.join(folder, "run.log")
    with open(path, "w") as handle:
        handle.write(SOLVED_LOG + extra)
    return path


def settle(t, start, initial, final, tau):
    """initial until start, then a first-order approach to final."""
    return np.where(t < start, initial,
                    final + (initial - final) * np.exp(-np.clip(t - start, 0, None) / tau))
