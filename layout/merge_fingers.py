#!/usr/bin/env python3
"""Merge the extracted fingers of each transistor into one multi-finger device"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def joined_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_finger(line):
    """Nets, model and parameters of one extracted transistor line, or None for other lines."""
    parts = line.split()
    if len(parts) < 6 or not parts[0].upper().startswith("X") or parts[5] not in MOS_MODELS:
        return None
    params = {}
    for item in parts[6:]:
        if "=" not in item:
            raise NetlistError(f"unreadable parameter '{item}' in: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + SUMMED:
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
    drain, gate, source, bulk = parts[1:5]
    return drain, gate, source, bulk, parts[5], params


def merge(text):
    """The netlist with every set of parallel fingers written as one device with ng fingers."""
    lines = joined_lines(text)
    groups = {}
    order = []
    kept = []
    start = None
    for index, line in enumerate(lines):
        if line.lower().startswith(".subckt"):
            if start is not None:
                raise NetlistError("more than one subcircuit in the extracted netlist")
            start = len(kept)
        finger = parse_finger(line)
        if finger is None:
            kept.append(line)
            continue
        drain, gate, source, bulk, model, params = finger
        fixed = tuple(sorted((key, text) for key, text in params.items() if key not in SUMMED))

        # Fingers drawn the other way round swap drain and source areas
        if drain > source:
            drain, source = source, drain
            params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
        key = (drain, gate, source, bulk, model, fixed)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(params)
    if start is None:
        raise NetlistError("no subcircuit in the extracted netlist")
    if not groups:
        raise NetlistError("no transistor in the extracted netlist")

    devices = []
    for number, key in enumerate(order):
        drain, gate, source, bulk, model, fixed = key
        fingers = groups[key]
        params = dict(fixed)
        width = value(params.pop("w"))
        sums = {name: sum(value(finger[name]) for finger in fingers) for name in SUMMED}
        extra = " ".join(f"{name}={text}" for name, text in sorted(params.items()) if name != "l")
        line = (f"XM{number} {drain} {gate} {source} {bulk} {model} w={width * len(fingers):.6g} "
                f"l={params['l']} ng={len(fingers)} "
                + " ".join(f"{name}={sums[name]:.6g}" for name in SUMMED))
        devices.append(line + (" " + extra if extra else ""))
    return "\n".join(kept[:start + 1] + devices + kept[start + 1:]) + "\n", len(devices), sum(
        len(fingers) for fingers in groups.values())


def main():
    if len(sys.argv) != 3:
        raise NetlistError("usage: merge_fingers.py EXTRACTED MERGED")
    source = Path(sys.argv[1])
    if not source.is_file():
        raise NetlistError(f"{source} is missing")
    text, devices, fingers = merge(source.read_text())
    Path(sys.argv[2]).write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices in {sys.argv[2]}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
