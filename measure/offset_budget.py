import math
import re
import subprocess
from pathlib import Path

from measure.wrdata import MeasureError, note, run, signoff_environment

MODULE = "measure.offset_budget"
ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# PDK MISMATCH CONSTANTS
# delvto and factuo sigmas times sqrt(W L in um2), w and l sigma in m, the npn13G2 area
# factor, and the resistors' draws, which are counted in standard deviations
MOS_CONSTANTS = {"sg13_hv_nmos": (7e-3, 5e-3), "sg13_hv_pmos": (4.5e-3, 4e-3)}
DIMENSION_SIGMA = 3e-9
AREA_SIGMA = 0.1
RESISTOR_SIGMA = 1.0

# Instance, name of the inner device and parameters that carry a DC draw
KINDS = {
    "sg13_hv_nmos": ("n", "nsg13_hv_nmos", ("delvto", "factuo", "l", "w")),
    "sg13_hv_pmos": ("n", "nsg13_hv_pmos", ("delvto", "factuo", "l", "w")),
    "rppd": ("n", "nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l")),
    "rhigh": ("n", "nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l")),
    "npn13g2": ("q", "qnpn13g2", ("area",)),
}
CAPACITOR = "cap_cmim"
STEPS = {"delvto": 1e-3, "factuo": 0.01, "l": 10e-9, "w": 10e-9, "nsmm_rsh": 1.0,
         "nsmm_w": 1.0, "nsmm_l": 1.0, "area": 0.01}

# GROUPS
# The detector core is grouped by device kind, so an extracted core with its own instance
# names falls into the same groups. Every other device is named.
CORE_GROUPS = {"npn13g2": "arrays", "rhigh": "r_f", "rppd": "adder_resistors"}
NAMED_GROUPS = [
    ("adder_opamp", "opamp", ("",)),
    ("integrator_opamp", "integrator_opamp", ("",)),
    ("sinks", "bias", ("xmp_s", "xmn_s", "xmn_r", "xmn_f")),
    ("bias_line", "bias", ("xr_in", "xmn_in", "xmn_p", "xmp_p")),
    ("vb", "bias", ("xmp_v", "xmn_g", "xq_rep", "xr_d", "xmn_v")),
    ("pedestal_reference", "loopfilter", ("xmped", "xrp")),
    ("pedestal_replica", "loopfilter", ("xmrep", "xmrs")),
    ("loop_resistors", "loopfilter", ("xri", "xrs")),
    ("switches", "loopfilter", ("xmrn", "xmsn", "xmsumn", "xmvpn", "xmpedn", "xmrepn",
                                "xmholdn", "xmsetn")),
    ("enable_logic", "enable", ("",)),
    ("shutdown_switches", "bias", ("xmn_en", "xmn_off", "xmp_off")),
    ("shutdown_switches", "loopfilter", ("xmoffo", "xmoffr")),
    ("vapc_buffer", "apc_buffer", ("",)),
]
GROUPS = list(CORE_GROUPS.values()) + list(dict.fromkeys(name for name, _, _ in NAMED_GROUPS))

OFFSET = "let offset = (v(xdut.va) - v(vset_s) - (v(xdut.in) - v(xdut.ip))) * 1e3"
AREA_START = 2.0
SEARCH_STEPS = 4
VA_TOLERANCE = 0.2e-3
LOG_TAIL = 15


class Device:
    def __init__(self, cell, name, kind, nodes, width, length):
        self.cell = cell
        self.name = name
        self.kind = kind
        self.nodes = nodes
        self.width = width
        self.length = length

    def vector(self, instance, parameter):
        prefix, inner, _ = KINDS[self.kind]
        return f"@{prefix}.xdut.{instance}.{self.name.lower()}.{inner}[{parameter}]"

    @property
    def rectifier(self):
        return self.cell == "detector_core" and self.kind == "npn13g2" and self.nodes[2] == "er"


def size(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(m|u|n)?", text.lower())
    if not match:
        raise MeasureError(f"unreadable size {text!r}")
    return float(match.group(1)) * {"m": 1e-3, "u": 1e-6, "n": 1e-9, None: 1.0}[match.group(2)]


def instance_lines(text):
    """(cell, words) of every instance line inside a subcircuit, comments dropped."""
    cell = None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0][0] in "xX":
            yield cell, words


def devices(netlist):
    """Every kit device with a DC draw, in netlist order."""
    found = []
    for cell, words in instance_lines(netlist):
        kinds = [word.lower() for word in words if word.lower() in KINDS]
        if not kinds:
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        width = size(params["w"]) if "w" in params else None
        length = size(params["l"]) if "l" in params else None
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        found.append(Device(cell, words[0], kinds[0], nodes, width, length))
    return found


def group_of(device):
    if device.cell == "detector_core":
        return CORE_GROUPS[device.kind]
    name = device.name.lower()
    for group, cell, prefixes in NAMED_GROUPS:
        if cell == device.cell and any(name.startswith(prefix) for prefix in prefixes):
            return group
    raise MeasureError(f"{device.cell}.{device.name} belongs to no group of the budget")


def sigma(device, parameter):
    if device.kind in MOS_CONSTANTS:
        area = device.width * device.length * 1e12
        threshold, factor = MOS_CONSTANTS[device.kind]
        return {"delvto": threshold / math.sqrt(area), "factuo": factor / math.sqrt(area),
                "l": DIMENSION_SIGMA, "w": DIMENSION_SIGMA}[parameter]
    if device.kind == "npn13g2":
        return AREA_SIGMA
    return RESISTOR_SIGMA


def mismatch_header(header):
    """The run's model header with the mismatch sections of the PDK's corner libraries.

    Only those sections pass each draw to the device as a parameter that alter can
    reach. With every instance at mm_ok=0 the draws stay at their nominal values.
    """
    lines = []
    changed = 0
    for line in header.splitlines():
        match = re.match(r"(\.lib\s+\S*corner(?:MOShv|MOSlv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$", line,
                         re.I)
        if match and not match.group(2).endswith("_mismatch"):
            line = match.group(1) + match.group(2) + "_mismatch"
            changed += 1
        elif match:
            changed += 1
        lines.append(line)
    if not changed:
        raise MeasureError("the header loads none of the PDK's corner libraries")
    return "\n".join(lines) + "\n"


def nominal_netlist(netlist):
    """The netlist with every kit device at its nominal draw (mm_ok=0)."""
    lines = []
    for line in netlist.splitlines():
        words = line.split(";")[0].split()
        kit = [word for word in words if word.lower() in KINDS or word.lower() == CAPACITOR]
        if words and words[0][0] in "xX" and kit:
            line = re.sub(r"\s+mm_ok=\S+", "", line.split(";")[0].rstrip(), flags=re.I)
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def combine(sensitivities, found):
    """Sigma in mV at V_A by group, from mV per unit of each draw (by device index and
    parameter) and the PDK's sigmas."""
    variance = {group: 0.0 for group in GROUPS}
    by_device = {}
    for index, device in enumerate(found):
        group = group_of(device)
        part = sum((sensitivities[index, parameter] * sigma(device, parameter)) ** 2
                   for parameter in KINDS[device.kind][2])
        variance[group] += part
        by_device[device.cell, device.name] = math.sqrt(part)
    return {group: math.sqrt(value) for group, value in variance.items()}, by_device


# DECKS

def deck(header, netlist_path, control):
    return ("Offset budget at 15 dBm, DC operating point\n"
            f".include {header}\n.include {netlist_path}\n"
            f".include {ROOT / 'cells' / 'sispac.spice'}\n"
            f".include {BENCHES / 'lib' / 'vset.inc'}\n"
            "vtxen txen 0 0\n"
            "ven en_s 0 {vdd}\n"
            f".include {BENCHES / 'lib' / 'dut.inc'}\n"
            "vvset vset_s 0 {vset15}\n"
            "rrfin rfin 0 25\n"
            ".control\nset num_threads=1\nlet base = 0\n" + control + "\n.endc\n.end\n")


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).splitlines()[-LOG_TAIL:]
        raise MeasureError(f"{name}: ngspice exit {result.returncode}\n    " + "\n    ".join(tail))
    return result.stdout


def printed(text, name, run_name):
    match = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    if not match:
        raise MeasureError(f"{run_name}: no value for {name}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise MeasureError(f"{run_name}: {name} is {value}")
    return value


def set_area(rectifier, instance, area):
    return "".join(f"alter {device.vector(instance, 'area')} = {area!r}\n"
                   for device in rectifier)


def rectifier_area(folder, header, netlist_path, rectifier, instance):
    """Area factor of the rectifier units that holds V_A at VSET15 with no RF.

    The units stand in for the carrier: with a constant emitter current the rectified
    term shifts the emitter exactly as a larger saturation current would.
    """
    def va_at(area):
        text = simulate(folder, "search", deck(header, netlist_path,
                        set_area(rectifier, instance, area)
                        + "op\nprint v(xdut.va) v(vset_s)"))
        return (printed(text, "v(xdut.va)", "search"), printed(text, "v(vset_s)", "search"))

    low, target = va_at(1.0)
    high, _ = va_at(AREA_START)
    points = [(0.0, low), (math.log(AREA_START), high)]
    for _ in range(SEARCH_STEPS):
        (x0, y0), (x1, y1) = points[-2:]
        if y1 == y0:
            raise MeasureError("V_A does not move with the rectifier's area")
        x = x1 + (target - y1) * (x1 - x0) / (y1 - y0)
        value, _ = va_at(math.exp(x))
        points.append((x, value))
        if abs(value - target) < VA_TOLERANCE:
            return math.exp(x), value
    raise MeasureError(f"V_A reached {points[-1][1] * 1e3:.2f} mV against VSET15 "
                       f"{target * 1e3:.2f} mV")


def start_values(folder, header, netlist_path, found, instances):
    vectors = [device.vector(instances[device.cell], parameter)
               for device in found for parameter in KINDS[device.kind][2]]
    text = simulate(folder, "values", deck(header, netlist_path,
                                           "op\n" + "".join(f"print {vector}\n" for vector in vectors)))
    return {vector: printed(text, vector, "values") for vector in vectors}


def sensitivities(folder, header, netlist_path, found, instances, area):
    """Offset at V_A in mV per unit of each draw, and the nominal offset."""
    # alter takes numbers only, so the start values are read in a run of their own
    start = start_values(folder, header, netlist_path, found, instances)
    rectifier = [device for device in found if device.rectifier]
    control = [set_area(rectifier, instances["detector_core"], area),
               "op", OFFSET, "let const.base = offset", "echo base = $&const.base"]
    for index, device in enumerate(found):
        for parameter in KINDS[device.kind][2]:
            vector = device.vector(instances[device.cell], parameter)
            value = area if device.rectifier else start[vector]
            step = STEPS[parameter] * (value if parameter == "area" else 1.0)
            control += [f"alter {vector} = {value + step!r}", "op", OFFSET,
                        f"let slope = (offset - const.base) / {STEPS[parameter]!r}",
                        f"echo slope {index} {parameter} = $&slope",
                        f"alter {vector} = {value!r}"]
    text = simulate(folder, "sensitivity", deck(header, netlist_path, "\n".join(control)))
    base = printed(text, "base", "sensitivity")
    slopes = {}
    for index, device in enumerate(found):
        for parameter in KINDS[device.kind][2]:
            slopes[index, parameter] = printed(text, f"slope {index} {parameter}",
                                                     "sensitivity")
    return base, slopes


def write_table(path, found, instances, slopes):
    """Each draw's vector, sensitivity and PDK sigma, for a check against mismatch samples."""
    lines = ["cell,device,group,vector,mv_per_unit,sigma"]
    for index, device in enumerate(found):
        for parameter in KINDS[device.kind][2]:
            lines.append(",".join([device.cell, device.name, group_of(device),
                                   device.vector(instances[device.cell], parameter),
                                   f"{slopes[index, parameter]:.6g}",
                                   f"{sigma(device, parameter):.6g}"]))
    path.write_text("\n".join(lines) + "\n")


def environment():
    values = signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    return Path(values["SIGNOFF_DIR"]), values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]


def cell_instances(top):
    """Instance name of each cell inside sispac."""
    instances = {}
    for cell, words in instance_lines(top):
        if cell == "sispac":
            instances[[word for word in words if "=" not in word][-1]] = words[0].lower()
    return instances


def budget():
    folder, header, netlist = environment()

    own_header = folder / "budget_header.spice"
    own_header.write_text(mismatch_header(Path(header).read_text()))
    header = own_header

    text = Path(netlist).read_text()
    found = devices(text)
    for device in found:
        group_of(device)
    instances = cell_instances((ROOT / "cells" / "sispac.spice").read_text())
    missing = sorted({device.cell for device in found} - set(instances))
    if missing:
        raise MeasureError(f"cells outside sispac: {', '.join(missing)}")
    rectifier = [device for device in found if device.rectifier]
    if not rectifier:
        raise MeasureError("no npn13G2 on er in the detector core")

    nominal = folder / "budget_cells.spice"
    nominal.write_text(nominal_netlist(text))
    area, va = rectifier_area(folder, header, nominal, rectifier, instances["detector_core"])
    base, slopes = sensitivities(folder, header, nominal, found, instances, area)
    groups, by_device = combine(slopes, found)
    write_table(folder / "offset_budget.csv", found, instances, slopes)

    largest = sorted(by_device.items(), key=lambda item: -item[1])[:8]
    note(MODULE, "largest devices: " + ", ".join(f"{cell}.{name} {value:.3f} mV"
                                                 for (cell, name), value in largest))
    total = math.sqrt(sum(value ** 2 for value in groups.values()))
    return ([("rectifier_area", area), ("va_mv", va * 1e3), ("nominal_offset_mv", base)]
            + [(f"sigma_{group}_mv", groups[group]) for group in GROUPS]
            + [("sigma_total_mv", total),
               ("sigma_without_arrays_mv", math.sqrt(total ** 2 - groups["arrays"] ** 2))])


def main(argv=None):
    run(MODULE, budget)


if __name__ == "__main__":
    main()
