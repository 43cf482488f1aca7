#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge.py    Merge parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------

"""Magic extracts every finger of a MOS device as a device of its own, and
every dummy as well. This writes the netlist again with identical parallel
fingers (same nets, size, areas and perimeters) as one device of multiplicity
m, and with devices whose terminals all sit on one net left out. Capacitors
and wiring are copied unchanged.

Fingers are not summed into one device of ng fingers, because the PSP model
then computes the gate-edge junctions differently: a 32-finger trim switch
lost a fifth of its off capacitance that way.

Usage: merge.py EXTRACTED OUT
"""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\s+(.*)$", re.IGNORECASE)
FIELDS = ("w", "l", "ng", "ad", "as", "pd", "ps", "pre_layout")


def parameters(text):
    values = {}
    for word in text.split():
        name, _, value = word.partition("=")
        if not value:
            raise ValueError(f"not a parameter: {word}")
        values[name.lower()] = value
    return values


def merge(lines):
    kept, groups, order, dropped = [], {}, [], 0
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if drain == gate == source == bulk:
            dropped += 1
            continue

        # one orientation for each pair of diffusion nets
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", "0"), values.get("ad", "0")
            values["pd"], values["ps"] = values.get("ps", "0"), values.get("pd", "0")
        sizes = tuple((field, values[field]) for field in FIELDS if field in values)
        key = (model.lower(), drain, gate, source, bulk, sizes)
        if key not in groups:
            groups[key] = {"name": name, "copies": 0}
            order.append(key)
            kept.append(key)
        groups[key]["copies"] += int(values.get("m", "1"))

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, drain, gate, source, bulk, sizes = item
        group = groups[item]
        fields = " ".join(f"{field}={value}" for field, value in sizes)
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {fields} m={group['copies']}")
    return out, len(order), dropped


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    lines = source.read_text().splitlines()

    # continuation lines joined first
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    try:
        out, devices, dropped = merge(joined)
    except (ValueError, KeyError) as error:
        print(f"merge.py: {source}: {error}", file=sys.stderr)
        return 1
    fingers = sum(1 for line in joined if MOS.match(line))
    if devices == 0:
        print(f"merge.py: {source}: no MOS device found", file=sys.stderr)
        return 1
    header = f"* merged from {source.name} by layout/merge.py: {fingers} fingers into {devices} devices, {dropped} dummies left out"
    target.write_text("\n".join([header, *out]) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
