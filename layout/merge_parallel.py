#!/usr/bin/env python3
"""usage: layout/merge_parallel.py EXTRACTED_SPICE OUT_SPICE"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SI[match.group(2)]


def parameters(text):
    pairs = {}
    for word in text.split():
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"not a parameter: {word}")
        pairs[key.lower()] = value
    return pairs


# Magic extracts each finger as a transistor of its own, about 2800 in the drawn cpfilter against the schematic's
# 204, which would slow every loop bench about fourfold. Fingers with the same model, size and nets (drain and
# source either way round) become one instance of m fingers with their mean junctions; wires are kept as they are.
def merge(lines):
    groups = {}
    order = []
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            if line.startswith("+"):
                raise ValueError("continuation lines are not handled")
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "w" not in values or "l" not in values:
            raise ValueError(f"{name} has no width or length")
        if values.pop("m", "1") != "1" or values.get("ng", "1") != "1":
            raise ValueError(f"{name} is already multiplied")
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        key = (drain, gate, source, bulk, model, values["w"], values["l"])
        if key not in groups:
            groups[key] = (name, [])
            order.append(key)
            kept.append(key)
        groups[key][1].append(values)

    out = []
    for item in kept:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        name, members = groups[item]
        drain, gate, source, bulk, model, width, length = item
        count = len(members)
        junctions = " ".join(
            f"{key}={sum(number(m.get(key, '0')) for m in members) / count:.6g}" for key in ("ad", "as", "pd", "ps"))
        extra = " ".join(f"{key}={value}" for key, value in members[0].items()
                         if key not in ("ad", "as", "pd", "ps", "w", "l"))
        out.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width} l={length} {junctions} {extra} m={count}"
                   .rstrip())
    return out, sum(len(groups[key][1]) for key in order), len(order)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip())
    lines = Path(argv[1]).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"{argv[1]}: no subcircuit")
    out, before, after = merge(lines)
    Path(argv[2]).write_text("\n".join(out) + "\n")
    print(f"{argv[2]}: {before} transistors merged into {after} instances")


if __name__ == "__main__":
    main(sys.argv)
