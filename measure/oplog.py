from measure.wrdata import MeasureError, resolve

SOLVED = "Initial Transient Solution"

# ngspice prints a note as each rescue of the operating point starts and ends. A
# successful dynamic gmin step is routine here, but a failed step or the fall-back to a
# transient operating point leaves the start state undefined (latches, the ready delay).
FAILURES = ("gmin stepping failed", "source stepping failed", "transient op started")


def check(path="run.log"):
    """Fail unless the log shows an operating point solved without a failed rescue."""
    path = resolve(path)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    for number, line in enumerate(lines, start=1):
        lower = line.lower()
        for phrase in FAILURES:
            if phrase in lower:
                raise MeasureError(f"{path}:{number}: {line.strip()}")
    if not any(line.strip() == SOLVED for line in lines):
        raise MeasureError(f"{path}: no '{SOLVED}' section, the operating point is unknown")

