"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic extracts every finger as its own device, which makes a transient of the
core several times slower. Fingers with the same model, gate, bulk and length,
whose drain and source join the same two nets in either order, become one device
with the summed width, a finger count, and the summed junction areas and
perimeters. Every other line is kept as it is.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number {text!r} in: {line}")
    return float(match[1]) * UNITS[match[2].lower()]


def parse_device(line):
    """Nodes, model and parameters of an extracted MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"parameter without a value in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"no {key} in: {line}")
    return fields[1:5], fields[5], parameters


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups = {}
    order = []
    kept = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            kept.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = device
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, parameters["l"])
        if key not in groups:
            groups[key] = []
            order.append(key)
            kept.append(key)
        # drain and source are summed on the sides of the group's first finger
        flipped = drain != ends[0]
        groups[key].append((parameters, flipped, line))

    merged = []
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, (first, second), length = item
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for parameters, flipped, line in groups[item]:
            fingers = value(parameters.get("ng", "1"), line)
            if fingers != 1:
                raise MergeError(f"a device of {fingers:g} fingers is not one finger: {line}")
            total["w"] += value(parameters["w"], line)
            drain_side, source_side = ("as", "ad") if flipped else ("ad", "as")
            perimeter_drain, perimeter_source = ("ps", "pd") if flipped else ("pd", "ps")
            total["ad"] += value(parameters.get(drain_side, "0"), line)
            total["as"] += value(parameters.get(source_side, "0"), line)
            total["pd"] += value(parameters.get(perimeter_drain, "0"), line)
            total["ps"] += value(parameters.get(perimeter_source, "0"), line)
        count = len(groups[item])

        # other parameters, such as pre_layout, must agree across the fingers and are kept
        others = {key: text for key, text in groups[item][0][0].items()
                  if key not in SUMMED and key not in ("l", "ng")}
        for parameters, _, line in groups[item]:
            if {key: text for key, text in parameters.items()
                    if key not in SUMMED and key not in ("l", "ng")} != others:
                raise MergeError(f"fingers differ in their other parameters: {line}")

        # the kit's model computes its own junctions from a zero area, which an extracted device must not get
        for area, node in (("ad", first), ("as", second)):
            if total[area] <= 0 and node != bulk:
                raise MergeError(f"{model} on {first} {gate} {second}: no {area} from the extraction")
        name = groups[item][0][2].split()[0]
        merged.append(f"{name} {first} {gate} {second} {bulk} {model} w={total['w']:.6g} "
                      f"l={length} ng={count} ad={total['ad']:.6g} as={total['as']:.6g} "
                      f"pd={total['pd']:.6g} ps={total['ps']:.6g}"
                      + "".join(f" {key}={text}" for key, text in others.items()))
    return "\n".join(merged) + "\n", sum(len(group) for group in groups.values()), len(groups)


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such file")
        text, fingers, devices = merge(source.read_text())
    except MergeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    partial = target.with_name(target.name + ".partial")
    partial.write_text(text)
    partial.replace(target)
    print(f"{fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
