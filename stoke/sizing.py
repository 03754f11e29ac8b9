"""Comparator pair sizing from the gm/ID tables, set against the schematic's operating points at typical."""

import argparse
import ast
import math
import operator
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq
from scipy.stats import chi2

from stoke import gmid, gmid_sweep

ROOT = gmid_sweep.ROOT
CIRCUITS = ROOT / "circuits"
RUN_FOLDER = ROOT / "build" / "sizing"
DECK = "operating_point.sp"
RESULT = "operating_point.txt"
LOG = "operating_point.log"

CORNERS = ("tt", "ss_cold", "ff_hot")
TYPICAL = "tt"

QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vgs", "vds", "vbs")
NODES = ("dip", "din", "outp", "outn", "xlat.top")

# Integration nodes of the frozen preamp sit this far below the supply
FREEZE_DROP = 0.3


@dataclass(frozen=True)
class Group:
    """Design target of one matched pair."""

    name: str
    cell: str
    instance: str
    devices: tuple
    device: str
    gm_id: float
    current: float


# Design targets
# The preamp pair shares the 40 uA its tail is meant to pass while integrating.
# The latch NMOS and PMOS are stacked under the tail at the metastable point, so
# their two VGS add up to the supply less the tail's drop, and with the drawn
# width ratio that fixes both gm/IDs and the branch current (stack_point). The
# targets are that solution at tt, and the current is what the tail passes there.
GROUPS = (
    Group("preamp input pair", "preamp", "xpre", ("XM1", "XM2"), "nfet", 18.0, 20e-6),
    Group("latch NMOS pair", "latch", "xlat", ("XM4", "XM5"), "nfet", 14.5, 7.5e-6),
    Group("latch PMOS pair", "latch", "xlat", ("XM2", "XM3"), "pfet", 11.0, 7.5e-6),
)

# Offset bench result (40 mismatch draws at tt, extracted layout; the schematic
# gave 2.71 mV). It is typed in and not rerun here, so rerun that bench and
# update it when a pair or the layout changes.
MEASURED_OFFSET = 3.20e-3
MEASURED_DRAWS = 40


# Sizing chain

def needed_width(current, density, length):
    """Width in um that carries this current at this density (A per square) and length (um)."""
    for label, value in (("current", current), ("current density", density), ("length", length)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{label} must be a positive number, not {value!r}")
    return current / density * length


def relative_difference(predicted, simulated):
    """(predicted - simulated) / simulated, positive when the prediction is the higher."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated == 0:
        raise ValueError(f"cannot compare {predicted!r} with {simulated!r}")
    return (predicted - simulated) / abs(simulated)


def drawn_size(path, name, model):
    """Return (W, L) in um of one device line of a cell file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the cell ({error.strerror})") from None

    pattern = re.compile(rf"^{re.escape(name)}\s+(?:\S+\s+){{4}}{re.escape(model)}\s+(.*)$",
                         re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one {name} on {model}, found {len(found)}")
    values = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[0])}
    try:
        return float(values["w"]), float(values["l"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: {name} has no plain W and L in um") from None


def pair_size(group, folder=CIRCUITS):
    """Return the drawn (W, L) of a pair, which must match between its two devices."""
    path = Path(folder) / f"{group.cell}.sp"
    sizes = {drawn_size(path, name, gmid_sweep.DEVICES[group.device]) for name in group.devices}
    if len(sizes) != 1:
        raise ValueError(f"{path}: {' and '.join(group.devices)} are not drawn alike")
    return sizes.pop()


def predict(group, length, corners=CORNERS, tables=None):
    """Return {corner: (operating point at the target gm/ID, width needed)}."""
    result = {}
    for corner in corners:
        point = gmid.operating_point(group.device, corner, length, group.gm_id, tables)
        result[corner] = (point, needed_width(group.current, point.current_density, length))
    return result


def _valid_range(lookup, low, high, step=0.05):
    """Shrink [low, high] to the gm/ID values that a lookup accepts at both ends."""
    def works(gm_id):
        try:
            lookup(gm_id)
            return True
        except ValueError:
            return False
    while low < high and not works(low):
        low += step
    while high > low and not works(high):
        high -= step
    if high - low < step:
        raise ValueError("no gm/ID that the table reaches")
    return low, high


def stack_point(corner, length, widths, supply, tables=None, low=3.0, high=30.0):
    """Return (gm/ID of the NMOS, gm/ID of the PMOS, current) of a stacked latch branch.

    The NMOS and PMOS of a branch (widths in um, one length) carry one current and
    their VGS add up to the supply. Raises ValueError when the solution lies outside
    what the tables hold.
    """
    if not (math.isfinite(supply) and supply > 0):
        raise ValueError(f"supply must be a positive number, not {supply!r}")
    width_n, width_p = widths

    def point(device, gm_id):
        return gmid.operating_point(device, corner, length, gm_id, tables)

    n_range = _valid_range(lambda g: point("nfet", g), low, high)
    p_range = _valid_range(lambda g: point("pfet", g), low, high)

    def pmos_gm_id(vgs):
        return brentq(lambda g: point("pfet", g).vgs - vgs, *p_range)

    def imbalance(gm_id):
        pmos = pmos_gm_id(supply - point("nfet", gm_id).vgs)
        current_n = width_n / length * point("nfet", gm_id).current_density
        current_p = width_p / length * point("pfet", pmos).current_density
        return math.log(current_n / current_p)

    # Scan for a bracket, since the PMOS solve fails where the NMOS leaves it too much or too little
    grid = [n_range[0] + index * 0.25 for index in range(int((n_range[1] - n_range[0]) / 0.25) + 1)]
    previous = None
    for gm_id in grid:
        try:
            value = imbalance(gm_id)
        except ValueError:
            previous = None
            continue
        if previous is not None and (value > 0) != (previous[1] > 0):
            nmos = brentq(imbalance, previous[0], gm_id)
            pmos = pmos_gm_id(supply - point("nfet", nmos).vgs)
            return nmos, pmos, width_n / length * point("nfet", nmos).current_density
        previous = (gm_id, value)
    raise ValueError(f"{corner}: no stacked operating point under {supply:g} V within the tables")


def least_favourable(predictions):
    """Return the corners of the lowest fT and of the widest width needed."""
    points = {corner: point for corner, (point, _) in predictions.items()}
    widths = {corner: width for corner, (_, width) in predictions.items()}
    return gmid.worst_corner(points, "ft", "lower"), gmid.worst_corner(widths, "width", "higher")


# Simulated operating point

def vector(group, name, quantity):
    """Name of one operating-point vector of a device inside the deck's cell instance."""
    return f"@m.{group.instance}.{name.lower()}.m{gmid_sweep.DEVICES[group.device]}[{quantity}]"


def typical_corner(limits=gmid_sweep.LIMITS):
    """Return (process, vdd, temp, vcm) of the typical corner."""
    try:
        content = tomllib.loads(Path(limits).read_text())
        corner = next(c for c in content["corner"] if c["name"] == TYPICAL)
        return corner["process"], float(corner["vdd"]), float(corner["temp"]), float(corner["params"]["vcm"])
    except (OSError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise ValueError(f"{limits}: cannot read the {TYPICAL} corner ({error!r})") from None


def write_deck(folder, process, vdd, temp, vcm, circuits=CIRCUITS):
    """Write the operating-point deck and return its path."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    vectors = [vector(group, name, quantity)
               for group in GROUPS for name in group.devices for quantity in QUANTITIES]
    nodes = [f"v({node})" for node in NODES]

    lines = [
        "comparator operating points for the sizing report",
        f".lib {library} {process}",
        f".temp {temp:g}",
        f".param vdd={vdd:g} vcm={vcm:g}",
        f".include {Path(circuits) / 'preamp.sp'}",
        f".include {Path(circuits) / 'latch.sp'}",
        "",
        "vdda vdda 0 {vdd}",
        "vss vss 0 0",
        "",
        "* preamp frozen in integration",
        "vclk clk 0 {vdd}",
        "vinp inp 0 {vcm}",
        "vinn inn 0 {vcm}",
        f"vhold hold 0 {{vdd-{FREEZE_DROP:g}}}",
        "lholdp hold dip 1k",
        "lholdn hold din 1k",
        "xpre inp inn clk dip din vdda vss preamp",
        "",
        "* latch at its metastable point",
        "vclkb clkb 0 0",
        "vpull pull 0 0",
        "xlat pull pull clkb outp outn vdda vss latch",
        "",
        ".save " + " ".join(NODES),
    ]
    lines += [".save " + " ".join(vectors[start:start + len(QUANTITIES)])
              for start in range(0, len(vectors), len(QUANTITIES))]
    lines += [
        ".control",
        "set num_threads=1",
        "option numdgt=9",
        "op",
        f"print {' '.join(nodes)} > {RESULT}",
    ]
    lines += [f"print {' '.join(vectors[start:start + len(QUANTITIES)])} >> {RESULT}"
              for start in range(0, len(vectors), len(QUANTITIES))]
    lines += [".endc", ".end", ""]

    path = Path(folder) / DECK
    path.write_text("\n".join(lines))
    return path


def read_operating_point(path):
    """Parse the 'name = value' lines of an ngspice print into {name: value}."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the operating point ({error.strerror})") from None

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, separator, field = line.partition(" = ")
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if not separator or not name.strip() or not math.isfinite(value):
            raise ValueError(f"{path}: line {number} is not 'name = number': {line.strip()!r}")
        values[name.strip().lower()] = value
    if not values:
        raise ValueError(f"{path}: no operating-point values")
    return values


def device_figures(values, group, name, width, length):
    """Figures of one simulated device, from the printed operating point."""
    data = {}
    for quantity in QUANTITIES:
        key = vector(group, name, quantity)
        if key not in values:
            raise ValueError(f"operating point lacks {key}")
        data[quantity] = values[key]

    current = abs(data["id"])
    gate = data["cgg"] + data["cgso"] + data["cgdo"] + data["cgbo"]
    if min(current, data["gm"], data["gds"], gate) <= 0:
        raise ValueError(f"{group.name} {name}: current, gm, gds and gate capacitance must be positive")

    # ngspice prints a PMOS's vgs, vds and vbs with the type sign applied
    return {
        "gm_id": data["gm"] / current,
        "current": current,
        "current_density": current * length / width,
        "gm_gds": data["gm"] / data["gds"],
        "ft": data["gm"] / (2 * math.pi * gate),
        "vgs": abs(data["vgs"]),
        "vds": abs(data["vds"]),
        "vsb": -data["vbs"],
    }


def pair_figures(values, group, width, length):
    """Figures of a simulated pair, whose two devices must read alike."""
    first, second = (device_figures(values, group, name, width, length) for name in group.devices)
    if abs(relative_difference(first["current"], second["current"])) > 1e-3:
        raise ValueError(f"{group.name}: the two devices carry different currents, "
                         f"so the operating point is not the symmetric one")
    return {key: (first[key] + second[key]) / 2 for key in first}


def check_bias(values, vdd):
    """Fail unless the preamp nodes are held and the latch is at its metastable point."""
    missing = [node for node in NODES if f"v({node})" not in values]
    if missing:
        raise ValueError(f"operating point lacks {', '.join(missing)}")
    held = vdd - FREEZE_DROP
    for node in ("dip", "din"):
        if abs(values[f"v({node})"] - held) > 1e-3:
            raise ValueError(f"{node} is at {values[f'v({node})']:.4f} V, not held at {held:.3f} V")
    outp, outn = values["v(outp)"], values["v(outn)"]
    if abs(outp - outn) > 1e-3 or not 0.1 * vdd < outp < 0.9 * vdd:
        raise ValueError(f"latch outputs at {outp:.4f} V and {outn:.4f} V, not at a metastable point")


def simulate(folder=RUN_FOLDER):
    """Run the operating point at typical and return (values, vdd)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(gmid_sweep.SPICEINIT)
    process, vdd, temp, vcm = typical_corner()
    deck = write_deck(folder, process, vdd, temp, vcm)

    # A stale result must never pass for this run's
    (folder / RESULT).unlink(missing_ok=True)
    with open(folder / LOG, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    log = (folder / LOG).read_text(errors="replace")
    trouble = re.search(r"^.*(error|no convergence|aborted|singular matrix).*$", log,
                        re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or trouble:
        detail = trouble.group(0).strip() if trouble else f"exit {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck} ({detail}), see {folder / LOG}")

    values = read_operating_point(folder / RESULT)
    check_bias(values, vdd)
    return values, vdd


def ngspice_version():
    """Return the ngspice release, such as 'ngspice-45', or None."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.SubprocessError):
        return None
    match = re.search(r"ngspice-\S+", text)
    return match.group(0) if match else None


# Offset from the kit's mismatch model

BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, **names):
    """Evaluate a plain arithmetic expression of numbers and the given names."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise ValueError(f"unexpected term in {expression!r}")

    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise ValueError(f"{expression!r} is not an arithmetic expression") from None
    return walk(tree)


def kit_mismatch(model, folder=None):
    """Return (parameter, coefficient in V um, geometry expression) of the kit's threshold mismatch."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    folder = Path(folder or pdk / "libs.tech" / "combined" / "continuous")
    parameter = f"sw_mm_vth0_{model}"
    try:
        constants = (folder / "models_global.spice").read_text()
        models = (folder / "models_fet.spice").read_text()
    except OSError as error:
        raise ValueError(f"{folder}: cannot read the kit's models ({error.strerror})") from None

    found = re.search(rf"^\+\s*{parameter}\s*=\s*([-+0-9.eE]+)", constants, re.MULTILINE)
    block = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", models, re.MULTILINE | re.DOTALL)
    if not found or not block:
        raise ValueError(f"{folder}: no {parameter} or no {model} subcircuit")

    # The threshold shift must be this coefficient over sqrt(W L), scaled by a
    # geometry factor, for the estimate below to mean anything.
    lines = [line for line in block.group(0).splitlines() if not line.lstrip().startswith("*")]
    compact = re.sub(r"\s+", "", "\n".join(lines))
    draw = f"{parameter}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    scale = re.search(r"\+delvto=\{swx_vth\*(.*?)\}", compact)
    if (f"swx_vth={{sw_vth0_{model}+{draw}+sw_vth0_{model}_mc}}" not in compact or not scale
            or compact.count("AGAUSS") != 1):
        raise ValueError(f"{folder}: the mismatch form of {model} is not a threshold shift alone")
    return parameter, float(found.group(1)), scale.group(1)


def pair_offset_sigma(coefficient, factor, width, length):
    """Sigma of the threshold difference of a pair whose devices each draw coefficient x factor / sqrt(W L)."""
    return math.sqrt(2) * coefficient * factor / math.sqrt(width * length)


def sigma_interval(sigma, draws, confidence=0.95):
    """Confidence interval of a standard deviation estimated from this many draws."""
    freedom = draws - 1
    tail = (1 - confidence) / 2
    return (sigma * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            sigma * math.sqrt(freedom / chi2.ppf(tail, freedom)))


# Report

def percent(value):
    return f"{value * 100:+.1f}%"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


FIGURES = (
    ("gm/ID (1/V)", "gm_id", 1),
    ("ID (uA)", "current", 1e6),
    ("ID/(W/L) (uA)", "current_density", 1e6),
    ("gm/gds", "gm_gds", 1),
    ("fT (GHz)", "ft", 1e-9),
    ("VGS (V)", "vgs", 1),
)


def render(command, pairs, simulated, bias, offset, version, run, tables=None):
    """Return the report as Markdown."""
    out = [f"Generated by `{command}` from the gm/ID tables and one ngspice run. "
           "Edit stoke/sizing.py rather than this file.", "", "# Comparator sizing", ""]
    out.append(
        "We size each matched pair of the comparator by gm/ID. A pair has a target gm/ID at its "
        "drawn length and a design current. The tables give the current density ID/(W/L) that "
        "reaches the target, and the width needed is ID / density x L. The tables come from one "
        f"{gmid_sweep.WIDTH:g} um finger at VDS = {gmid_sweep.VDS_FRACTION:g} VDD with the source on "
        "the body, at each signoff corner.")
    out += targets_section(pairs)
    out += lookup_section(pairs, tables)
    out += simulation_section(command, pairs, simulated, bias, version, run, tables)
    out += offset_section(offset)
    return "\n".join(out) + "\n"


def targets_section(pairs):
    latch_current = next(group.current for group, _, _ in pairs if group.cell == "latch")
    rows = [[group.name, f"{group.cell} {'/'.join(group.devices)}", group.device, f"{length:g}",
             f"{width:g}", f"{group.gm_id:g}", f"{group.current * 1e6:g}"]
            for group, (width, length), _ in pairs]
    return [
        "", "## Design targets", "",
        table(["Pair", "Devices", "Device", "L (um)", "W drawn (um)", "gm/ID target (1/V)",
               "ID target (uA)"], rows),
        "",
        "The preamp pair shares the 40 uA that its tail is meant to pass while integrating. The latch "
        "pairs are sized at the metastable point with the tail on, where each branch carries "
        f"{latch_current * 1e6:g} uA at tt. The latch pull-downs (XM6/XM7) are off at that point, so "
        "they have no operating point to compare and are left out.",
    ]


def lookup_section(pairs, tables=None):
    rows, worst = [], []
    for group, (width, length), predictions in pairs:
        for corner, (point, needed) in predictions.items():
            rows.append([group.name, corner, f"{point.current_density * 1e6:.3f}", f"{needed:.2f}",
                         f"{width:g}", f"{point.ft * 1e-9:.2f}", f"{point.gm_gds:.1f}",
                         f"{point.cgs * width * 1e15:.1f}"])
        slow, wide = least_favourable(predictions)
        worst.append([group.name, f"{slow} ({predictions[slow][0].ft * 1e-9:.2f} GHz)",
                      f"{wide} ({predictions[wide][1]:.2f} um)"])
    out = [
        "", "## Table lookups", "",
        table(["Pair", "Corner", "ID/(W/L) (uA)", "W needed (um)", "W drawn (um)", "fT (GHz)",
               "gm/gds", "Cgs at W drawn (fF)"], rows),
        "", "The least favourable corner of each pair:", "",
        table(["Pair", "Lowest fT", "Widest W needed"], worst),
    ]

    # Latch headroom
    stacked = {group.device: (group, width, length) for group, (width, length), _ in pairs
               if group.cell == "latch"}
    if set(stacked) == {"nfet", "pfet"}:
        supplies = gmid_sweep.corners()
        (nmos, width_n, length), (pmos, width_p, _) = stacked["nfet"], stacked["pfet"]
        by_name = {group.name: predictions for group, _, predictions in pairs}
        rows = []
        for corner in CORNERS:
            vdd = supplies[corner][1]
            total = sum(by_name[group.name][corner][0].vgs for group in (nmos, pmos))
            try:
                gm_n, gm_p, current = stack_point(corner, length, (width_n, width_p), vdd, tables)
                solved = [f"{gm_n:.1f}", f"{gm_p:.1f}", f"{current * 1e6:.2f}"]
            except ValueError:
                solved = ["outside the tables", "", ""]
            rows.append([corner, f"{vdd:g}", f"{total:.3f}"] + solved)
        out += [
            "",
            "At the metastable point the NMOS and PMOS of a latch branch are stacked under the tail "
            "and carry one current, so their two VGS add up to VDD less the tail's drop. With the "
            "drawn widths that fixes both gm/IDs and the current, and the supply, not a free choice, "
            "sets the latch's gm/ID. A target of 10 for both would need more VGS than VDD at tt and "
            "ss_cold. The third column gives the sum at the design targets, and the last three columns "
            "solve the stack from the tables for the drawn widths under the full VDD.",
            "",
            table(["Corner", "VDD (V)", f"VGS of NMOS at {nmos.gm_id:g} + PMOS at {pmos.gm_id:g} (V)",
                   "NMOS gm/ID", "PMOS gm/ID", "Branch current (uA)"], rows),
            "",
            "The targets are the tt solution, rounded. At ss_cold the stack closes only in weak "
            "inversion, so the latch starts regenerating from a few percent of its tt current, "
            "and the delay bench covers that corner. We keep the PMOS at 3 um for offset, because a "
            "PMOS of 7 um, which brings both devices to gm/ID 13 at tt, raised the offset sigma "
            "from 2.71 mV to 3.77 mV (40 draws at tt, schematic).",
        ]
    return out


def simulation_section(command, pairs, simulated, bias, version, run, tables=None):
    tool = f"{version} " if version else ""
    deck = Path(run).resolve() / DECK
    if deck.is_relative_to(ROOT):
        deck = deck.relative_to(ROOT)
    temperature = gmid_sweep.corners()[TYPICAL][2]
    out = [
        "", "## Simulated operating points at typical", "",
        f"`{command}` runs {tool}on {deck} at {TYPICAL} ({bias['vdd']:g} V, "
        f"{temperature:g} C) with the kit's {TYPICAL} models and the schematics circuits/preamp.sp and "
        "circuits/latch.sp as they are, with their junction areas. The preamp "
        "is frozen in integration (clk at VDD, both inputs at the common mode, dip and din held at "
        f"VDD - {FREEZE_DROP:g} V through 1 kH inductors). The latch is at its metastable point (clkb "
        f"and both pull-down gates at 0 V, outputs at {bias['outp']:.3f} V from the operating point). "
        "The two devices of each pair read alike and the figures are per device.",
        "",
        "The target column is the design point, and the table column is the table's lookup at the "
        "gm/ID that the simulation found. The first difference shows how far the bias is from the "
        "design point, the second how well the table describes the drawn device. A difference is "
        "(predicted - simulated) / simulated, so a positive one means the prediction is higher.",
        "",
    ]

    rows = []
    for group, (width, length), predictions in pairs:
        target = predictions[TYPICAL][0]
        figures = simulated[group.name]
        found = gmid.operating_point(group.device, TYPICAL, length, figures["gm_id"], tables)
        predicted = {"gm_id": group.gm_id, "current": group.current,
                     "current_density": target.current_density, "gm_gds": target.gm_gds,
                     "ft": target.ft, "vgs": target.vgs}
        looked_up = {"current_density": found.current_density, "gm_gds": found.gm_gds,
                     "ft": found.ft, "vgs": found.vgs}
        for label, key, unit in FIGURES:
            row = [group.name, label, f"{predicted[key] * unit:.4g}", f"{figures[key] * unit:.4g}",
                   percent(relative_difference(predicted[key], figures[key]))]
            if key in looked_up:
                row += [f"{looked_up[key] * unit:.4g}",
                        percent(relative_difference(looked_up[key], figures[key]))]
            else:
                row += ["", ""]
            rows.append(row)
    out.append(table(["Pair", "Figure", "Target", "Simulated", "Difference", "Table at simulated gm/ID",
                      "Difference"], rows))

    # Bias remarks
    kinds = {"nfet": "NMOS", "pfet": "PMOS"}
    remarks = []
    for group, _, _ in pairs:
        figures = simulated[group.name]
        if group.cell == "preamp":
            remarks.append(f"The preamp pair carries {figures['current'] * 1e6:.1f} uA a device against "
                           f"its {group.current * 1e6:g} uA target, so it sits at gm/ID "
                           f"{figures['gm_id']:.1f}.")
        else:
            remarks.append(f"The latch {kinds[group.device]} carries {figures['current'] * 1e6:.1f} uA "
                           f"at gm/ID {figures['gm_id']:.1f}.")
    rows = [[group.name, f"{simulated[group.name]['vds']:.3f}", f"{simulated[group.name]['vsb']:.3f}"]
            for group, _, _ in pairs]
    latch = {group.device: (width, length) for group, (width, length), _ in pairs if group.cell == "latch"}
    if set(latch) == {"nfet", "pfet"}:
        length = latch["nfet"][1]
        remarks.append(f"The latch tail drops {(bias['vdd'] - bias['top']) * 1e3:.0f} mV.")
        try:
            gm_n, gm_p, current = stack_point(TYPICAL, length, (latch["nfet"][0], latch["pfet"][0]),
                                              bias["top"], tables)
            remarks.append(f"Under the remaining {bias['top']:.3f} V the tables put the stack at "
                           f"gm/ID {gm_n:.1f} and {gm_p:.1f} with {current * 1e6:.2f} uA.")
        except ValueError:
            remarks.append(f"The tables hold no stacked point under the remaining {bias['top']:.3f} V.")
    out += [
        "", " ".join(remarks), "",
        f"The tables hold VDS at {gmid_sweep.VDS_FRACTION * bias['vdd']:.2f} V and VSB at 0 V at "
        f"{TYPICAL}. The simulated devices sit here:",
        "",
        table(["Pair", "VDS (V)", "VSB (V)"], rows),
    ]
    return out


def offset_section(offset):
    low, high = offset["interval"]
    rows = [
        ["Geometry factor at the drawn W and L", f"{offset['factor']:.4f}"],
        ["Threshold sigma of one device (mV)", f"{offset['device'] * 1e3:.3f}"],
        ["Input pair offset sigma (mV)", f"{offset['pair'] * 1e3:.3f}"],
        [f"Measured comparator offset sigma, {MEASURED_DRAWS} draws at tt (mV)",
         f"{MEASURED_OFFSET * 1e3:.2f}"],
        ["95% interval of the measured sigma (mV)", f"{low * 1e3:.2f} to {high * 1e3:.2f}"],
        ["Remainder in quadrature (mV)", offset["remainder"]],
    ]
    if low <= offset["pair"] <= high:
        verdict = (f"The pair's estimate falls inside that interval, so {MEASURED_DRAWS} draws cannot "
                   "resolve the remainder.")
    else:
        verdict = "The pair's estimate falls outside that interval."
    return [
        "", "## Offset", "",
        f"The kit models mismatch of {offset['model']} as a threshold shift alone. Each device gets a "
        "shift of sigma A / sqrt(W L), times a geometry factor that the subcircuit applies to delvto, "
        f"where A is {offset['parameter']} = {offset['coefficient'] * 1e3:.4g} mV um "
        "(libs.tech/combined/continuous/models_global.spice). The Pelgrom estimate of the input pair's "
        "offset is the sigma of the threshold difference, which refers directly to the input.",
        "",
        table(["Figure", "Value"], rows),
        "",
        "The measured sigma comes from the offset bench, which simulates the extracted layout, and "
        "is typed into stoke/sizing.py, so this command does not rerun it. The schematic gave "
        "2.71 mV with the same draws. The remainder is what the latch, the rest of the comparator "
        f"and its wiring would add in quadrature. {verdict}",
    ]


def offset_estimate(group, width, length):
    parameter, coefficient, expression = kit_mismatch(gmid_sweep.DEVICES[group.device])
    factor = evaluate(expression, w=width, l=length)
    pair = pair_offset_sigma(coefficient, factor, width, length)
    remainder = MEASURED_OFFSET**2 - pair**2
    return {
        "model": gmid_sweep.DEVICES[group.device], "parameter": parameter, "coefficient": coefficient,
        "factor": factor, "device": pair / math.sqrt(2), "pair": pair,
        "interval": sigma_interval(MEASURED_OFFSET, MEASURED_DRAWS),
        "remainder": f"{math.sqrt(remainder) * 1e3:.2f}" if remainder > 0 else "none",
    }


def ensure_tables(folder):
    folder = Path(folder)
    needed = {(group.device, corner) for group in GROUPS for corner in CORNERS}
    if all(gmid.table_path(device, corner, folder).exists() for device, corner in needed):
        return
    print(f"building the gm/ID tables in {folder}", file=sys.stderr)
    gmid.build(folder, corner_names=list(CORNERS))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stoke.sizing")
    parser.add_argument("--out", default="doc/sizing.md")
    parser.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER))
    parser.add_argument("--run", default=str(RUN_FOLDER))
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        ensure_tables(arguments.tables)
        pairs = []
        for group in GROUPS:
            width, length = pair_size(group)
            pairs.append((group, (width, length), predict(group, length, tables=arguments.tables)))

        values, vdd = simulate(arguments.run)
        simulated = {group.name: pair_figures(values, group, width, length)
                     for group, (width, length), _ in pairs}
        bias = {"vdd": vdd, "outp": values["v(outp)"], "top": values["v(xlat.top)"]}

        group, (width, length), _ = next(entry for entry in pairs if entry[0].cell == "preamp")
        offset = offset_estimate(group, width, length)
        text = render("make sizing", pairs, simulated, bias, offset,
                      ngspice_version(), arguments.run, arguments.tables)
    except (ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    print(f"sizing_seconds = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
