#!/usr/bin/env python3
"""Merge the extracted fingers of each transistor and the middle bodies of each resistor chain"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd",)
# chains this long or longer keep their end bodies and lose their middle joints
LONG_CHAIN = 4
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


def parameters(items, line):
    """The key=value items of one device line, keys in lower case."""
    params = {}
    for item in items:
        if "=" not in item:
            raise NetlistError(f"unreadable parameter '{item}' in: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    return params


def parse_finger(line):
    """Nets, model and parameters of one extracted transistor line, or None for other lines."""
    parts = line.split()
    if len(parts) < 6 or not parts[0].upper().startswith("X") or parts[5] not in MOS_MODELS:
        return None
    params = parameters(parts[6:], line)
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


def element_nets(line):
    """Nets of one element line, its kind ('resistor', 'capacitor', 'float' or 'other') and its parts."""
    parts = line.split()
    name = parts[0].upper()
    if name.startswith("C"):
        return parts[1:3], "capacitor", parts
    if name.startswith("RFLOAT"):
        return parts[1:2], "float", parts
    if name.startswith("X"):
        end = next((k for k, item in enumerate(parts) if "=" in item), len(parts))
        if end < 3:
            raise NetlistError(f"subcircuit line without nets: {line}")
        model = parts[end - 1]
        kind = "resistor" if model in RESISTOR_MODELS else "other"
        return parts[1:end - 1], kind, parts
    return parts[1:3], "other", parts


def resistor_params(parts):
    params = parameters(parts[5:], " ".join(parts))
    if "l" not in params or "w" not in params:
        raise NetlistError(f"resistor without l or w: {' '.join(parts)}")
    value(params["l"])
    return params


def merge_chains(text):
    """The netlist with each chain of series resistor bodies written as its two end bodies and one middle body.

    A joint is a net that joins exactly two bodies of the same model, width and body net, and that
    nothing else reaches but capacitors. The capacitors of the middle joints move to the nearer of
    the two joints that stay, so the chain keeps its total capacitance and its ends keep their own.
    """
    lines = joined_lines(text)
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise NetlistError("no subcircuit in the extracted netlist")
    ports = set(lines[start].split()[2:])

    # count every use of each net
    bodies = []
    others = {}
    for index, line in enumerate(lines[start + 1:], start + 1):
        if not line.strip() or line.startswith("*") or line.startswith("."):
            continue
        nets, kind, parts = element_nets(line)
        if kind == "resistor":
            if len(nets) != 3:
                raise NetlistError(f"resistor without three nets: {line}")
            params = resistor_params(parts)
            bodies.append(dict(index=index, ends=nets[:2], body=nets[2], model=parts[4], params=params))
        elif kind == "other":
            for net in nets:
                others[net] = others.get(net, 0) + 1
    touching = {}
    for body in bodies:
        for net in body["ends"]:
            touching.setdefault(net, []).append(body)

    def joint(net):
        found = touching.get(net, [])
        if net in ports or others.get(net) or len(found) != 2 or found[0] is found[1]:
            return False
        first, second = found
        return all(first[key] == second[key] for key in ("body", "model")) and \
            first["params"].get("w") == second["params"].get("w")

    # walk each chain from an end body
    moved = {}
    removed = set()
    added = {}
    seen = set()
    for body in bodies:
        if id(body) in seen or all(joint(net) for net in body["ends"]):
            continue
        free = body["ends"][0] if not joint(body["ends"][0]) else body["ends"][1]
        chain, nodes = [body], [free]
        seen.add(id(body))
        nodes.append(body["ends"][1] if body["ends"][0] == free else body["ends"][0])
        while joint(nodes[-1]):
            following = [item for item in touching[nodes[-1]] if id(item) not in seen]
            if not following:
                break
            item = following[0]
            seen.add(id(item))
            chain.append(item)
            nodes.append(item["ends"][1] if item["ends"][0] == nodes[-1] else item["ends"][0])
        if len(chain) < LONG_CHAIN:
            continue

        # one middle body between the second and the second-last joints
        middle = chain[1:-1]
        length = sum(value(item["params"]["l"]) for item in middle)
        first_joint, last_joint = nodes[1], nodes[-2]
        params = dict(middle[0]["params"], l=f"{length * 1e6:.6g}u")
        name = lines[middle[0]["index"]].split()[0]
        added[middle[0]["index"]] = (f"{name} {first_joint} {last_joint} {middle[0]['body']} {middle[0]['model']} "
                                     + " ".join(f"{key}={text}" for key, text in params.items()))
        removed.update(item["index"] for item in middle[1:])
        inner = nodes[2:-2]
        for k, net in enumerate(inner):
            moved[net] = first_joint if k < len(inner) / 2 else last_joint

    # write the netlist again with the middle joints' capacitors moved
    kept = []
    merged = 0
    for index, line in enumerate(lines):
        if index in removed:
            merged += 1
            continue
        if index in added:
            kept.append(added[index])
            merged += 1
            continue
        if index > start and line.strip() and not line.startswith(("*", ".")):
            nets, kind, parts = element_nets(line)
            if kind == "float" and nets[0] in moved:
                continue
            if kind == "capacitor" and (nets[0] in moved or nets[1] in moved):
                first, second = (moved.get(net, net) for net in nets)
                if first == second:
                    continue
                line = " ".join([parts[0], first, second] + parts[3:])
        kept.append(line)
    return "\n".join(kept) + "\n", len(added), merged


def main():
    if len(sys.argv) != 3:
        raise NetlistError("usage: merge_fingers.py EXTRACTED MERGED")
    source = Path(sys.argv[1])
    if not source.is_file():
        raise NetlistError(f"{source} is missing")
    text, devices, fingers = merge(source.read_text())
    text, chains, bodies = merge_chains(text)
    Path(sys.argv[2]).write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, the middle of {chains} resistor "
          f"chains from {bodies} bodies into one each, in {sys.argv[2]}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
