# ==============================================================================
# merge_fingers.py      extracted fingers merged into schematic devices
# ==============================================================================

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

EXTRACTED = "build/extracted/npf_core.spice"
SCHEMATIC = "cells/npf_core.spice"
CELL      = "npf_core"
OUTPUT    = "build/extracted/npf_core_merged.spice"
GROUND    = "VSS"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
MERGED_KEYS = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def statements(text):
    """Joins continuation lines. Yields (tokens, raw lines) per statement."""
    current = None
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        stripped = line.strip()
        if stripped.startswith("+") and current is not None:
            current[0].extend(stripped[1:].split())
            current[1].append(raw)
            continue
        if current is not None:
            yield current
        current = (stripped.split(), [raw])
    if current is not None:
        yield current


def split_element(tokens):
    """Splits an element into name, nodes, model and parameters."""
    parameters = OrderedDict()
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            parameters[key.lower()] = text
        else:
            positional.append(token)
    if len(positional) < 2:
        raise MergeError(f"element {tokens[0]} has no model")
    return tokens[0], positional[:-1], positional[-1], parameters


def is_mos(model):
    return model.lower().endswith(("nmos", "pmos"))


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def read_subcircuits(path, found=None):
    found = {} if found is None else found
    current = None
    for tokens, _ in statements(Path(path).read_text()):
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".include":
            read_subcircuits(Path(path).parent / tokens[1].strip("'\""), found)
        elif word == ".subckt":
            current = tokens[1].lower()
            ports = [token for token in tokens[2:] if "=" not in token]
            found[current] = (ports, [])
        elif word == ".ends":
            current = None
        elif current is not None and not word.startswith("."):
            found[current][1].append(tokens)
    return found


def flatten(subcircuits, cell):
    """Flat list of the schematic's MOS devices, inner nets named as Magic does."""
    if cell.lower() not in subcircuits:
        raise MergeError(f"the schematic holds no subcircuit {cell}")
    devices = []

    def walk(name, nets, prefix):
        ports, elements = subcircuits[name]

        def net(node):
            if node.lower() in nets:
                return nets[node.lower()]
            if node == "0":
                return node
            return (prefix + node).lower()

        for tokens in elements:
            instance, nodes, model, parameters = split_element(tokens)
            if instance[0].lower() == "x" and model.lower() in subcircuits:
                inner_ports = subcircuits[model.lower()][0]
                if len(inner_ports) != len(nodes):
                    raise MergeError(f"{prefix}{instance} gives {len(nodes)} nodes to "
                                     f"{model} of {len(inner_ports)} ports")
                mapping = {port.lower(): net(node) for port, node in zip(inner_ports, nodes)}
                walk(model.lower(), mapping, f"{prefix}{instance}_")
            elif is_mos(model):
                devices.append(schematic_device(prefix + instance, [net(n) for n in nodes],
                                                model, parameters))

    top_ports = subcircuits[cell.lower()][0]
    walk(cell.lower(), {port.lower(): port.lower() for port in top_ports}, "")
    return devices


def schematic_device(name, nodes, model, parameters):
    if len(nodes) != 4:
        raise MergeError(f"schematic device {name} has {len(nodes)} nodes, not 4")
    fingers = int(round(value(parameters.get("ng", "1"))))
    if value(parameters.get("m", "1")) != 1:
        raise MergeError(f"schematic device {name} has m, which is not merged")
    width = value(parameters["w"])
    return {"name": name, "nodes": nodes, "model": model, "ng": fingers,
            "l": value(parameters["l"]), "finger": width / fingers}


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def read_extracted(path, cell, ground):
    """Returns the netlist's pieces, its MOS fingers and the dropped dummies."""
    head, body, tail, fingers = [], [], [], []
    subckt = None
    dummies = {"mos": 0, "cap": 0}
    spelling = {}
    inside = False
    for tokens, raw in statements(Path(path).read_text()):
        word = tokens[0].lower() if tokens else ""
        if word == ".subckt" and tokens[1].lower() == cell.lower():
            subckt = raw
            inside = True
            for port in tokens[2:]:
                spelling.setdefault(port.lower(), port)
            continue
        if word == ".ends" and inside:
            inside = False
            tail.extend(raw)
            continue
        if not inside:
            (tail if subckt else head).extend(raw)
            continue
        if not word or word.startswith(".") or word[0] != "x":
            body.extend(raw)
            continue
        name, nodes, model, parameters = split_element(tokens)
        for node in nodes:
            spelling.setdefault(node.lower(), node)
        lowered = [node.lower() for node in nodes]
        if model.lower() == "cap_cmim" and all(n == ground.lower() for n in lowered):
            dummies["cap"] += 1
            continue
        if not is_mos(model):
            body.extend(raw)
            continue
        if len(nodes) != 4:
            raise MergeError(f"extracted device {name} has {len(nodes)} nodes, not 4")
        if len(set(lowered)) == 1:
            dummies["mos"] += 1
            continue
        count = int(round(value(parameters.get("ng", "1")) * value(parameters.get("m", "1"))))
        width = value(parameters["w"]) / value(parameters.get("ng", "1"))
        fingers.append({"name": name, "nodes": lowered, "model": model,
                        "l": value(parameters["l"]), "l_text": parameters["l"],
                        "finger": width, "count": count, "parameters": parameters,
                        **{key: value(parameters.get(key, "0")) for key in ("ad", "as", "pd", "ps")}})
    if subckt is None:
        raise MergeError(f"{path} holds no subcircuit {cell}")
    return head, subckt, body, tail, fingers, dummies, spelling


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def key(device):
    drain, gate, source, bulk = device["nodes"]
    return (device["model"].lower(), gate, bulk, frozenset((drain, source)),
            round(device["l"] * 1e9, 3), round(device["finger"] * 1e9, 3))


def describe(group_key):
    model, gate, bulk, pair, length, finger = group_key
    return (f"{model} g={gate} b={bulk} d/s={'/'.join(sorted(pair))} "
            f"l={length / 1e3:g}u finger={finger / 1e3:g}u")


def merge(devices, fingers):
    schematic = OrderedDict()
    for device in devices:
        schematic.setdefault(key(device), []).append(device)
    extracted = OrderedDict()
    for finger in fingers:
        extracted.setdefault(key(finger), []).append(finger)

    errors = []
    for group_key, group in extracted.items():
        if group_key not in schematic:
            names = ", ".join(finger["name"] for finger in group[:4])
            errors.append(f"no schematic partner for {len(group)} extracted finger(s) "
                          f"({names}): {describe(group_key)}")
    for group_key, group in schematic.items():
        names = ", ".join(device["name"] for device in group)
        if group_key not in extracted:
            errors.append(f"no extracted fingers for {names}: {describe(group_key)}")
            continue
        wanted = sum(device["ng"] for device in group)
        found = sum(finger["count"] for finger in extracted[group_key])
        if wanted != found:
            errors.append(f"{found} extracted fingers against ng {wanted} of {names}: "
                          f"{describe(group_key)}")
    if errors:
        raise MergeError("\n".join(errors))

    merged = []
    for group_key, group in schematic.items():
        pool = []
        for finger in extracted[group_key]:
            pool.extend([finger] * finger["count"])
        for device in group:
            taken, pool = pool[:device["ng"]], pool[device["ng"]:]
            merged.append(combine(device, taken))
    return merged


def combine(device, taken):
    """Sums junctions, each finger's drain side to the device's drain side."""
    drain = device["nodes"][0]
    totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    seen = set()
    for finger in taken:
        # a finger of ng > 1 carries its junctions once, for all its fingers
        if id(finger) in seen:
            continue
        seen.add(id(finger))
        same = finger["nodes"][0] == drain
        totals["ad"] += finger["ad"] if same else finger["as"]
        totals["pd"] += finger["pd"] if same else finger["ps"]
        totals["as"] += finger["as"] if same else finger["ad"]
        totals["ps"] += finger["ps"] if same else finger["pd"]
    first = taken[0]
    extra = [(k, v) for k, v in first["parameters"].items() if k not in MERGED_KEYS]
    return {**device, "l_text": first["l_text"], "extra": extra, **totals}


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def number(amount, unit, suffix):
    if amount == 0:
        return "0"
    return f"{amount / unit:.6g}{suffix}"


def device_line(device, spelling):
    nodes = " ".join(spelling.get(node, node) for node in device["nodes"])
    fields = [f"w={number(device['finger'] * device['ng'], 1e-6, 'u')}",
              f"l={device['l_text']}",
              f"ng={device['ng']}"]
    fields += [f"{k}={number(device[k], 1e-12, 'p')}" for k in ("ad", "as")]
    fields += [f"{k}={number(device[k], 1e-6, 'u')}" for k in ("pd", "ps")]
    fields += [f"{k}={v}" for k, v in device["extra"]]
    return f"{device['name']} {nodes} {device['model']} {' '.join(fields)}"


def write(path, source, head, subckt, body, tail, merged, spelling, summary):
    lines = [f"* {Path(path).stem}: generated by scripts/merge_fingers.py from Magic's extraction",
             f"* {source}, with parallel MOS fingers merged into the schematic's devices",
             f"* {summary}"]
    lines += [line for line in head if not line.startswith("*")]
    lines += subckt
    lines.append("* transistors")
    lines += [device_line(device, spelling) for device in merged]
    lines.append("* capacitors and resistors as extracted")
    lines += body
    lines += tail
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(extracted, schematic, cell, output, ground):
    devices = flatten(read_subcircuits(schematic), cell)
    head, subckt, body, tail, fingers, dummies, spelling = read_extracted(extracted, cell, ground)
    names = {finger["name"].lower() for finger in fingers}
    clashes = [device["name"] for device in devices if device["name"].lower() in names]
    if clashes:
        raise MergeError(f"schematic names clash with extracted ones: {', '.join(clashes)}")
    merged = merge(devices, fingers)
    summary = (f"{sum(f['count'] for f in fingers)} MOS fingers merged into {len(merged)} devices, "
               f"{dummies['mos']} shorted MOS and {dummies['cap']} cap_cmim dummies on "
               f"{ground} dropped")
    write(output, extracted, head, subckt, body, tail, merged, spelling, summary)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merges Magic's MOS fingers into the schematic's devices.")
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--ground", default=GROUND)
    options = parser.parse_args(argv)
    try:
        summary = run(options.extracted, options.schematic, options.cell, options.out, options.ground)
    except (MergeError, OSError, KeyError) as error:
        text = f"missing parameter {error}" if isinstance(error, KeyError) else str(error)
        print(f"merge_fingers: {text}", file=sys.stderr)
        # a stale netlist would be simulated as if it matched
        Path(options.out).unlink(missing_ok=True)
        print(f"merge_fingers: {options.out} not written", file=sys.stderr)
        return 1
    print(f"merge_fingers: {options.out}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
