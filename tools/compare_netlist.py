#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# compare_netlist.py  compare two SPICE subcircuits device by device
# ------------------------------------------------------------------------------
"""Compare one .subckt in two SPICE files by device model, size and connectivity.

Ports are matched by position. Internal nets may carry any names; the match is
found by colour refinement with backtracking on symmetric nets, then verified
device by device. Exit status 0 for a match, 1 for a mismatch, 2 for bad input.
"""

import argparse
import ast
import hashlib
import math
import re
import sys
from collections import Counter, defaultdict

SUFFIXES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3),
            ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]

# Probe values for the corner parameters, chosen so that a missing scale factor
# changes the evaluated value.
PROBE = {"res_scale": 1.0937, "cap_scale": 1.1753, "vdd": 0.7}

# Junction of a merged source or drain: fin pitch times source/drain length for the area, and
# the perimeter of that one rectangle across every fin.
FIN_AREA = 9.2e-16
FIN_PITCH = 27e-9
SD_LENGTH = 34e-9


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        line = re.split(r"\s\$|\s;|^\$", line)[0].rstrip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:]
        elif line:
            lines.append(line.strip())
    return lines


def tokens(line):
    out, depth, current = [], 0, ""
    for ch in line:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if current:
                out.append(current)
            current = ""
        else:
            current += ch
    if depth != 0:
        raise NetlistError("unbalanced braces in: " + line)
    if current:
        out.append(current)
    joined = []
    for token in out:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def read_subckt(path, name=None):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(str(error))
    found, cell, ports, body = False, None, [], []
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if found:
                raise NetlistError(f"{path}: nested .subckt in {cell}")
            if name is None or words[1].lower() == name.lower():
                found, cell = True, words[1]
                ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
            continue
        if found and keyword == ".ends":
            return cell, ports, body
        if found:
            body.append(words)
    if found:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    raise NetlistError(f"{path}: no .subckt {name or ''}".rstrip())


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)", text.lower())
    if not match:
        return None
    value, unit = float(match.group(1)), match.group(2)
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return value * scale
    return value


def evaluate(expression):
    text = expression.strip().strip("{}'\"").strip()
    plain = number(text)
    if plain is not None:
        return plain
    spiced = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-df-z][a-z]*)",
                    lambda m: repr(number(m.group(0))), text.lower())
    try:
        tree = ast.parse(spiced, mode="eval")
    except SyntaxError:
        return None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in PROBE:
            return PROBE[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            return operations[type(node.op)]()
        raise ValueError("not numeric")

    try:
        return walk(tree)
    except (ValueError, ZeroDivisionError):
        return None


def canonical(expression):
    value = evaluate(expression)
    if value is not None:
        return f"{value:.6g}"
    return re.sub(r"\s+", "", expression.strip("{}'\"")).lower()


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, name, kind, nets, roles, signature, params):
        self.name, self.kind, self.nets, self.roles = name, kind, nets, roles
        self.signature, self.params = signature, params


def parse_device(words, drain_source_swap):
    name = words[0]
    letter = name[0].upper()
    positional = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if letter == "N":
        if len(positional) < 5:
            raise NetlistError(f"{name}: needs d g s b and a model")
        nets, model = positional[:4], positional[4].lower()
        sizes = " ".join(f"{k}={canonical(params[k])}" for k in sorted(params))
        signature = f"N {model} {sizes}"
        roles = ["ds", "g", "ds", "b"] if drain_source_swap else ["d", "g", "s", "b"]
        return Device(name, letter, nets, roles, signature, params)
    if letter in "CRL":
        if len(positional) < 3:
            raise NetlistError(f"{name}: needs two nets and a value")
        nets, value = positional[:2], positional[2]
        extra = " ".join(f"{k}={canonical(params[k])}" for k in sorted(params))
        signature = f"{letter} {canonical(value)} {extra}".rstrip()
        return Device(name, letter, nets, ["p", "p"], signature, params)
    if letter == "X":
        nets, cell = positional[:-1], positional[-1].lower()
        extra = " ".join(f"{k}={canonical(params[k])}" for k in sorted(params))
        signature = f"X {cell} {extra}".rstrip()
        return Device(name, letter, nets, [f"p{i}" for i in range(len(nets))], signature, params)
    raise NetlistError(f"{name}: element type {letter} is not handled")


class Circuit:
    def __init__(self, path, cell, drain_source_swap):
        self.path = path
        self.cell, self.ports, body = read_subckt(path, cell)
        self.devices = []
        for words in body:
            if words[0].startswith("."):
                raise NetlistError(f"{path}: control line {words[0]} inside .subckt")
            self.devices.append(parse_device(words, drain_source_swap))
        names = Counter(d.name.lower() for d in self.devices)
        repeated = [n for n, count in names.items() if count > 1]
        if repeated:
            raise NetlistError(f"{path}: repeated device names {', '.join(repeated)}")
        self.nets = sorted({n.lower() for d in self.devices for n in d.nets} | {p.lower() for p in self.ports})


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

def digest(*parts):
    return hashlib.sha1("|".join(parts).encode()).hexdigest()[:16]


def initial_colours(circuit):
    colours = {net: "internal" for net in circuit.nets}
    for index, port in enumerate(circuit.ports):
        colours[port.lower()] = f"port{index}"
    if "0" in colours and colours["0"] == "internal":
        colours["0"] = "ground"
    return colours


def device_colour(device, colours):
    groups = defaultdict(list)
    for role, net in zip(device.roles, device.nets):
        groups[role].append(colours[net.lower()])
    ordered_roles = list(dict.fromkeys(device.roles))
    terminals = ";".join(f"{role}:{','.join(sorted(groups[role]))}" for role in ordered_roles)
    return digest(device.signature, terminals)


def step(circuit, colours, devices):
    neighbours = defaultdict(list)
    for d in circuit.devices:
        for role, net in zip(d.roles, d.nets):
            neighbours[net.lower()].append(devices[d.name] + role)
    return {net: digest(colours[net], *sorted(neighbours[net])) for net in circuit.nets}


def refine(first, second, colours_a, colours_b):
    classes = -1
    while True:
        device_a = {d.name: device_colour(d, colours_a) for d in first.devices}
        device_b = {d.name: device_colour(d, colours_b) for d in second.devices}
        colours_a, colours_b = step(first, colours_a, device_a), step(second, colours_b, device_b)
        count = len(set(colours_a.values()) | set(colours_b.values()))
        if count == classes:
            return colours_a, colours_b, device_a, device_b
        classes = count


def verify(first, second, mapping):
    left = Counter((d.signature, tuple(sorted(zip(d.roles, (mapping[n.lower()] for n in d.nets)))))
                   for d in first.devices)
    right = Counter((d.signature, tuple(sorted(zip(d.roles, (n.lower() for n in d.nets)))))
                    for d in second.devices)
    return left == right


def search(first, second, colours_a, colours_b, depth=0):
    colours_a, colours_b, device_a, device_b = refine(first, second, colours_a, colours_b)
    if Counter(colours_a.values()) != Counter(colours_b.values()):
        return None
    if Counter(device_a.values()) != Counter(device_b.values()):
        return None
    by_colour_b = defaultdict(list)
    for net, colour in colours_b.items():
        by_colour_b[colour].append(net)
    ambiguous = [net for net in first.nets if len(by_colour_b[colours_a[net]]) > 1]
    if not ambiguous:
        mapping = {net: by_colour_b[colours_a[net]][0] for net in first.nets}
        return mapping if verify(first, second, mapping) else None
    pick = min(ambiguous, key=lambda net: (len(by_colour_b[colours_a[net]]), net))
    for candidate in sorted(by_colour_b[colours_a[pick]]):
        tag = f"pick{depth}"
        trial_a, trial_b = dict(colours_a), dict(colours_b)
        trial_a[pick] = digest(trial_a[pick], tag)
        trial_b[candidate] = digest(trial_b[candidate], tag)
        result = search(first, second, trial_a, trial_b, depth + 1)
        if result is not None:
            return result
    return None


# ------------------------------------------------------------------------------
# Reporting
# ------------------------------------------------------------------------------

def describe(device):
    return f"{device.name} ({device.signature}) " + " ".join(
        f"{role}={net}" for role, net in zip(device.roles, device.nets))


def explain(first, second):
    lines = []
    sig_a = Counter(d.signature for d in first.devices)
    sig_b = Counter(d.signature for d in second.devices)
    for signature in sorted(set(sig_a) | set(sig_b)):
        if sig_a[signature] != sig_b[signature]:
            lines.append(f"  count {sig_a[signature]} against {sig_b[signature]}: {signature}")
    if lines:
        return ["device counts differ by model and size:"] + lines
    colours_a, colours_b = initial_colours(first), initial_colours(second)
    for _ in range(len(first.nets) + 1):
        device_a = {d.name: device_colour(d, colours_a) for d in first.devices}
        device_b = {d.name: device_colour(d, colours_b) for d in second.devices}
        if Counter(device_a.values()) != Counter(device_b.values()):
            break
        colours_a, colours_b = step(first, colours_a, device_a), step(second, colours_b, device_b)
    only_a = Counter(device_a.values()) - Counter(device_b.values())
    only_b = Counter(device_b.values()) - Counter(device_a.values())
    for circuit, devices, unmatched in ((first, device_a, only_a), (second, device_b, only_b)):
        for d in circuit.devices:
            if unmatched[devices[d.name]] > 0:
                unmatched[devices[d.name]] -= 1
                lines.append(f"  only in {circuit.path}: {describe(d)}")
    if lines:
        return ["devices without a counterpart, by model, size and neighbourhood:"] + lines
    return ["connectivity of internal nets differs (same devices and port pins)"]


def rule_notes(circuit):
    notes = []
    loaded = set()
    for d in circuit.devices:
        if d.kind == "N":
            fins = evaluate(d.params.get("nfin", ""))
            length = evaluate(d.params.get("l", ""))
            if fins is None or fins != int(fins) or fins < 1:
                notes.append(f"{d.name}: nfin {d.params.get('nfin')} is not a positive integer")
                continue
            if length is None or length < 20e-9 * (1 - 1e-9):
                notes.append(f"{d.name}: l {d.params.get('l')} under 20n")
            area, perimeter = fins * FIN_AREA, 2 * (fins * FIN_PITCH + SD_LENGTH)
            for key, expected_value in (("asej", area), ("adej", area), ("psej", perimeter), ("pdej", perimeter)):
                value = evaluate(d.params.get(key, ""))
                if value is None or not math.isclose(value, expected_value, rel_tol=1e-6):
                    notes.append(f"{d.name}: {key}={d.params.get(key)} does not match {int(fins)} fins")
            body = d.nets[3].lower()
            expected = "vss" if d.signature.split()[1].startswith("n") else "vdd"
            if body != expected:
                notes.append(f"{d.name}: body on {d.nets[3]}, expected {expected}")
        wire_value = canonical("{0.15f*cap_scale}")
        if d.kind == "C" and "vss" in (n.lower() for n in d.nets) and d.signature.split()[1] == wire_value:
            loaded.update(n.lower() for n in d.nets if n.lower() != "vss")
    ports = [p.lower() for p in circuit.ports]
    for net in circuit.nets:
        if net not in ("vdd", "vss", "0") and net not in loaded:
            kind = "port net" if net in ports else "net"
            notes.append(f"{kind} {net} has no 0.15 fF wire load")
    return notes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("first", help="netlist written by xschem")
    parser.add_argument("second", help="hand-written SPICE source")
    parser.add_argument("--cell", help="subcircuit name, default the first in each file")
    parser.add_argument("--swap-ds", action="store_true", help="treat drain and source as interchangeable")
    parser.add_argument("--ignore-port-names", action="store_true", help="match ports by position alone")
    parser.add_argument("--rules", action="store_true", help="also list device-rule notes for both files")
    args = parser.parse_args()

    try:
        first = Circuit(args.first, args.cell, args.swap_ds)
        second = Circuit(args.second, args.cell or first.cell, args.swap_ds)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    print(f"cell {first.cell}: {len(first.devices)} devices, {len(first.nets)} nets in {args.first}")
    print(f"cell {second.cell}: {len(second.devices)} devices, {len(second.nets)} nets in {args.second}")
    if len(first.ports) != len(second.ports):
        print(f"MISMATCH port count {len(first.ports)} against {len(second.ports)}")
        print("  " + " ".join(first.ports))
        print("  " + " ".join(second.ports))
        return 1
    renamed = [(a, b) for a, b in zip(first.ports, second.ports) if a.lower() != b.lower()]
    for a, b in renamed:
        print(f"{'note' if args.ignore_port_names else 'MISMATCH'}: port {a} stands where the source has {b}")
    if renamed and not args.ignore_port_names:
        status = 1

    mapping = search(first, second, initial_colours(first), initial_colours(second))
    if mapping is None:
        print("MISMATCH")
        for line in explain(first, second):
            print(line)
        status = 1
    else:
        internal = {a: b for a, b in mapping.items() if a not in (p.lower() for p in first.ports) and a != b}
        print(f"{'MATCH' if status == 0 else 'devices and nets match'}: {len(first.devices)} devices, {len(mapping)} nets")
        for a, b in sorted(internal.items()):
            print(f"  net {a} is {b}")

    if args.rules:
        for circuit in (first, second):
            for note in rule_notes(circuit):
                print(f"rule: {circuit.path}: {note}")
    return status


if __name__ == "__main__":
    sys.exit(main())
