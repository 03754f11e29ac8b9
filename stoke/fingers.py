"""Merge the parallel fingers of each transistor in a flat extracted netlist into one instance.

Magic extracts every finger of a multi-finger transistor as its own device. The array drivers have
up to 104 fingers, so the two extracted arrays hold 760 transistors against 116 on the schematic,
and every whole-converter bench slows down by that much. Fingers with the same model, gate, bulk,
width and length between the same two nets are one transistor: they become one instance with m
equal to their count, and the mean drain and source areas and perimeters of the fingers, so that
the total junction area and perimeter stay as extracted. Capacitors, MIM units included, and every
other line pass through unchanged, so each MIM unit stays its own device.

    python3 -m stoke.fingers IN.spice -o OUT.spice
"""

import argparse
import sys
from pathlib import Path

GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None


def _transistor(line, where):
    """Name, the four nets, model and parameters of a transistor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "fet" not in fields[5]:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    parameters = {}
    for field in fields[6:]:
        key, sign, value = field.partition("=")
        if not sign or not value:
            raise NetlistError(f"{where}: {field!r} is not key=value")
        parameters[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in parameters:
            raise NetlistError(f"{where}: {name} has no {key}")
    extra = set(parameters) - {"w", "l", "m", "nf"} - set(GEOMETRY)
    if extra:
        raise NetlistError(f"{where}: {name} has parameters this script does not merge: {sorted(extra)}")
    return name, drain, gate, source, bulk, model, parameters


def merge(text):
    """The netlist with parallel fingers merged, and the counts of transistors before and after."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read; give a netlist with one device a line")
    output = []
    groups = {}
    before = 0
    for number, line in enumerate(lines, start=1):
        device = _transistor(line, f"line {number}")
        if device is None:
            output.append(line)
            continue
        before += 1
        name, drain, gate, source, bulk, model, parameters = device
        w, l = parameters["w"], parameters["l"]
        nf = parameters.get("nf", "1")
        key = (model, gate, bulk, tuple(sorted((drain, source))), w, l, nf)
        count = _number(parameters.get("m", "1"), f"line {number}")
        geometry = {item: _number(parameters[item], f"line {number}") * count for item in GEOMETRY}
        if key in groups:
            group = groups[key]
            if drain != group["drain"]:
                # a finger drawn the other way round: its drain is the group's source
                geometry["ad"], geometry["as"] = geometry["as"], geometry["ad"]
                geometry["pd"], geometry["ps"] = geometry["ps"], geometry["pd"]
            group["m"] += count
            for item in GEOMETRY:
                group[item] += geometry[item]
            continue
        groups[key] = dict(name=name, drain=drain, gate=gate, source=source, bulk=bulk, model=model,
                           w=w, l=l, nf=nf, m=count, index=len(output), **geometry)
        output.append(None)
    for group in groups.values():
        m = group["m"]
        shared = " ".join(f"{item}={group[item] / m:.9g}" for item in GEOMETRY)
        folded = f" nf={group['nf']}" if group["nf"] != "1" else ""
        output[group["index"]] = (f"{group['name']} {group['drain']} {group['gate']} {group['source']} "
                                  f"{group['bulk']} {group['model']} {shared} w={group['w']} l={group['l']}"
                                  f"{folded} m={m:g}")
    if before == 0:
        raise NetlistError("no transistor found")
    return "\n".join(output) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stoke.fingers", description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text, before, after = merge(arguments.netlist.read_text())
    except (OSError, NetlistError) as error:
        print(f"stoke.fingers: {error}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"{arguments.output}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
