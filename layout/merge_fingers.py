#!/usr/bin/env python3
"""Joins the parallel MOS fingers of an extracted netlist into one device each."""

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"{text} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(text, line):
    values = {}
    for word in text.split():
        match = PARAMETER.match(word)
        if not match:
            raise MergeError(f"cannot read {word!r} in: {line}")
        if match[1].lower() in values:
            raise MergeError(f"{match[1]} is given twice in: {line}")
        values[match[1].lower()] = match[2]
    return values


# FINGERS

def merge(lines):
    """The netlist with every group of fingers that share gate, bulk, model, W and L and connect the
    same two nets joined into one device of the summed width and finger count. Junction areas and
    perimeters add up on the net that each side of a finger touches, so a finger drawn the other way
    round lends its drain to the joined source."""
    groups = OrderedDict()
    out = []
    for line in lines:
        if line.startswith("+"):
            raise MergeError("continuation lines are not read")
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        for key in ("w", "l", "as", "ad", "ps", "pd"):
            if key not in values:
                raise MergeError(f"{name} has no {key}")
        if "m" in values and number(values["m"]) != 1:
            raise MergeError(f"{name} already has m={values['m']}")
        first, second = sorted((drain, source))
        key = (gate, bulk, model.lower(), first, second, number(values["w"]), number(values["l"]))
        if key not in groups:
            groups[key] = {"name": name, "drain": first, "gate": gate, "source": second, "bulk": bulk, "model": model,
                           "other": values, "fingers": 0, "width": 0.0, "area": [0.0, 0.0], "perimeter": [0.0, 0.0]}
            out.append(key)
        group = groups[key]
        group["fingers"] += int(number(values.get("ng", "1")))
        group["width"] += number(values["w"])
        # A dummy has one net on both sides, so it keeps its own drain and source sums.
        turned = drain != source and drain != first
        for side, area, perimeter in ((int(turned), "ad", "pd"), (int(not turned), "as", "ps")):
            group["area"][side] += number(values[area])
            group["perimeter"][side] += number(values[perimeter])
    return [line if isinstance(line, str) else device(groups[line]) for line in out]


def device(group):
    kept = {key: value for key, value in group["other"].items() if key not in ("w", "l", "as", "ad", "ps", "pd", "ng", "m")}
    words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"],
             f"w={group['width']:.6g}", f"l={number(group['other']['l']):.6g}", f"ng={group['fingers']}",
             f"ad={group['area'][0]:.6g}", f"as={group['area'][1]:.6g}",
             f"pd={group['perimeter'][0]:.6g}", f"ps={group['perimeter'][1]:.6g}",
             *(f"{key}={value}" for key, value in kept.items())]
    return " ".join(words)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError("the netlist holds no subcircuit")
        merged = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
