"""Merge the fingers of an extracted netlist into multi-finger devices and drop shorted dummies.

Magic extracts every gate finger as its own transistor, so the MSB array comes out with about
1,600 devices where the schematic has 96. ngspice evaluates each one, which would slow every
whole-circuit bench. Fingers in parallel (same model, length, gate, bulk and drain/source pair)
become one device with the summed width, ng set to their count and the junction areas of each
node summed. Devices whose terminals are all on one net carry no current and are dropped.
Every other line, the wiring capacitors among them, is kept as it is.
"""
import re
import sys
from collections import OrderedDict

AREA_KEYS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line, models):
    fields = line.split()
    params = OrderedDict()
    nodes = []
    model = None
    for field in fields[1:]:
        if "=" in field:
            key, text = field.split("=", 1)
            params[key.lower()] = text
        elif model is None and field in models:
            model = field
        elif model is None:
            nodes.append(field)
        else:
            raise ValueError(f"unexpected field {field!r} in {line!r}")
    if model is None or len(nodes) != 4:
        return None
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"device without {key}: {line!r}")
    return {"name": fields[0], "nodes": nodes, "model": model, "params": params}


def merge(text, models):
    lines = joined_lines(text)
    output = []
    groups = OrderedDict()
    dropped = 0
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt in an extracted netlist")
            inside = True
            output.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            output.extend(write_groups(groups))
            groups.clear()
            inside = False
            output.append(line)
            continue
        device = parse_device(line, models) if line[:1] in "Xx" and inside else None
        if device is None:
            output.append(line)
            continue
        drain, gate, source, bulk = device["nodes"]
        if drain == gate == source == bulk:
            dropped += 1
            continue
        pair = tuple(sorted((drain, source)))
        key = (device["model"], value(device["params"]["l"]), gate, bulk, pair)
        groups.setdefault(key, []).append(device)
    if inside:
        raise ValueError("missing .ends")
    return "\n".join(output) + "\n", dropped


def write_groups(groups):
    lines = []
    for index, ((model, _, gate, bulk, pair), devices) in enumerate(groups.items()):
        first = devices[0]
        drain, _, source, _ = first["nodes"]
        width = 0.0
        fingers = 0
        areas = {key: 0.0 for key in AREA_KEYS}
        for device in devices:
            width += value(device["params"]["w"])
            fingers += int(round(value(device["params"].get("ng", "1"))))
            same = device["nodes"][0] == drain
            for key in AREA_KEYS:
                # a finger turned round has its drain area on our source node
                own = key if same else {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]
                areas[own] += value(device["params"].get(key, "0"))
        params = OrderedDict(first["params"])
        params["w"] = f"{width * 1e6:.6g}u"
        params["ng"] = str(fingers)
        params["ad"] = f"{areas['ad'] * 1e12:.6g}p"
        params["as"] = f"{areas['as'] * 1e12:.6g}p"
        params["pd"] = f"{areas['pd'] * 1e6:.6g}u"
        params["ps"] = f"{areas['ps'] * 1e6:.6g}u"
        text = " ".join(f"{key}={text}" for key, text in params.items())
        lines.append(f"XM{index} {drain} {gate} {source} {bulk} {model} {text}")
    return lines


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    merged, dropped = merge(text, {"sg13_lv_nmos", "sg13_lv_pmos"})
    if ".subckt" not in merged.lower():
        sys.exit(f"{argv[1]}: no subcircuit")
    with open(argv[2], "w") as handle:
        handle.write(f"* generated by scripts/merge_fingers.py from {argv[1]}\n")
        handle.write(merged)
    print(f"merge_fingers: {dropped} shorted dummies dropped")


if __name__ == "__main__":
    main(sys.argv)
