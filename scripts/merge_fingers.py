#!/usr/bin/env python3
"""Merge the parallel fingers of each transistor in a flat extracted netlist: merge_fingers.py IN OUT

Magic extracts every finger as its own device, about 700 in the core, which makes each
transient several times slower. Fingers with the same model, size, gate, body and pair of
diffusion nets are one device; they become one line with m= and their junction areas and
perimeters averaged per finger, each on the net it sits on. Capacitors and every other
device pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZE = re.compile(r"^(ad|as|pd|ps|w|l)=(\S+)$")
UNITS = {"k": 1e3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}


def number(text):
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or not any(MOS.match(word) for word in words):
            out.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        sizes = {}
        for word in words[6:]:
            found = SIZE.match(word)
            if not found:
                raise ValueError(f"unexpected field {word!r} in: {line}")
            sizes[found[1]] = number(found[2])
        key = (model, gate, body, tuple(sorted((drain, source))), sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = {"line": len(out), "name": name, "nets": (drain, source), "count": 0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            out.append(None)
        group = groups[key]
        group["count"] += 1
        # a finger's drain may sit on either net of the pair
        group["area"][drain] += sizes.get("ad", 0.0)
        group["area"][source] += sizes.get("as", 0.0)
        group["perimeter"][drain] += sizes.get("pd", 0.0)
        group["perimeter"][source] += sizes.get("ps", 0.0)
    for (model, gate, body, _, width, length), group in groups.items():
        drain, source = group["nets"]
        count = group["count"]
        if drain == source:
            area_d = area_s = group["area"][drain] / (2 * count)
            perimeter_d = perimeter_s = group["perimeter"][drain] / (2 * count)
        else:
            area_d, area_s = group["area"][drain] / count, group["area"][source] / count
            perimeter_d, perimeter_s = group["perimeter"][drain] / count, group["perimeter"][source] / count
        out[group["line"]] = (f"{group['name']} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
                              f"ad={area_d:.6g} as={area_s:.6g} pd={perimeter_d:.6g} ps={perimeter_s:.6g} m={count}")
    return out


def main(source, target):
    text = open(source).read().replace("\n+", " ")
    lines = merge(text.splitlines())
    with open(target, "w") as handle:
        handle.write(f"* {source} with parallel fingers merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.splitlines()[0])
    main(*sys.argv[1:])
