#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    """An extracted netlist that cannot be merged."""


def number(text):
    """Value of a SPICE number with an optional scale suffix (3.8p, 20u, 1meg)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*", text.strip().lower())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2) or "", 1.0)


def join_continuations(lines):
    """Lines with their '+' continuations folded in."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "Xx" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unexpected field {field!r} in: {line}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise NetlistError(f"MOS without w or l: {line}")
    if number(params.get("m", "1")) != 1:
        raise NetlistError(f"MOS with m other than 1, which would hide its fingers: {line}")
    name, drain, gate, source, bulk, model = fields[:6]
    return name, drain, gate, source, bulk, model, params


def merge(text):
    """The netlist with each group of parallel fingers as one device, and a summary."""
    lines = join_continuations(text.splitlines())
    groups = {}
    order = []
    dropped = 0
    fingers = 0
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        fingers += 1
        name, drain, gate, source, bulk, model, params = device
        if drain == gate == source == bulk:
            lines[index] = None
            dropped += 1
            continue
        others = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("ng", "m")))
        key = (model, gate, bulk, frozenset((drain, source)), others)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "ng": 0,
                           **{field: 0.0 for field in SUMMED}}
            order.append((index, key))
        else:
            lines[index] = None
        group = groups[key]
        flipped = drain != group["drain"]
        group["w"] += number(params["w"])
        group["ng"] += int(round(number(params.get("ng", "1"))))
        group["ad"] += number(params.get("as" if flipped else "ad", "0"))
        group["as"] += number(params.get("ad" if flipped else "as", "0"))
        group["pd"] += number(params.get("ps" if flipped else "pd", "0"))
        group["ps"] += number(params.get("pd" if flipped else "ps", "0"))

    # write each group where its first finger stood
    for index, key in order:
        model, gate, bulk, _, others = key
        group = groups[key]
        fields = [group["name"], group["drain"], gate, group["source"], bulk, model,
                  f"w={group['w']:.6g}", f"ng={group['ng']}",
                  f"ad={group['ad']:.6g}", f"as={group['as']:.6g}",
                  f"pd={group['pd']:.6g}", f"ps={group['ps']:.6g}"]
        fields += [f"{field}={value}" for field, value in others]
        lines[index] = " ".join(fields)
    merged = "\n".join(line for line in lines if line is not None) + "\n"
    summary = f"{fingers} MOS fingers in, {len(order)} devices out, {dropped} shorted dummies dropped"
    return merged, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: missing")
        text = source.read_text()
        if ".subckt" not in text.lower():
            raise NetlistError(f"{source}: no .subckt")
        merged, summary = merge(text)
    except NetlistError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    target = Path(args.output)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"merge_fingers: {source.name}: {summary}, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
