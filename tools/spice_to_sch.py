#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spice_to_sch.py  xschem schematic entered from a leaf .subckt
# ------------------------------------------------------------------------------
"""Write an xschem schematic for one leaf .subckt, connected by labels.

Each device goes on a grid with a lab_pin at every pin end, its sizing comment
as a text beside it, and ports as ipin, opin or iopin numbered by sim_pinnumber
in .subckt order. The result is meant to be opened and tidied in xschem.
"""

import argparse
import re
import sys

sys.path.insert(0, __import__("os").path.dirname(__file__))
from compare_netlist import NetlistError, logical_lines, tokens  # noqa: E402

FET_PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
TWO_PINS = {"p": (0, -30), "m": (0, 30)}
COLUMN, ROW = 520, 160


def read_with_comments(path, cell):
    text = open(path).read()
    comments, inside, body, ports, name = {}, False, [], [], None
    for raw in text.splitlines():
        match = re.match(r"\s*([A-Za-z]\S*)\s.*?\s\$\s*(.*)$", raw)
        if match:
            comments[match.group(1).lower()] = match.group(2).strip()
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt" and (cell is None or words[1].lower() == cell.lower()) and not inside:
            inside, name = True, words[1]
            ports = [w for w in words[2:] if "=" not in w and w.lower() != "params:"]
        elif keyword == ".ends" and inside:
            return name, ports, body, comments
        elif inside:
            body.append(words)
    raise NetlistError(f"{path}: no complete .subckt {cell or ''}")


def attribute(value):
    return f'"{value}"' if re.search(r"[\s{}]", value) else value


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("schematic")
    parser.add_argument("--cell")
    args = parser.parse_args()

    try:
        cell, ports, body, comments = read_with_comments(args.source, args.cell)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    records, uses = [], {}
    labels = 0

    def label(x, y, net, right):
        nonlocal labels
        labels += 1
        records.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{labels} lab={net}}}")

    for index, words in enumerate(body):
        name = words[0]
        x, y = (index % 4) * COLUMN, (index // 4) * ROW
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        letter = name[0].upper()
        if letter == "N":
            nets, model = positional[:4], positional[4]
            symbol = "pfet" if model.lower().startswith("pmos") else "nfet"
            records.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} "
                           f"nfin={params['nfin']} l={params['l']}}}")
            for pin, net in zip("dgsb", nets):
                px, py = FET_PINS[symbol][pin]
                label(x + px, y + py, net, pin != "g")
                role = "gate" if pin == "g" else "channel" if pin in "ds" else "body"
                uses.setdefault(net.lower(), set()).add(role)
        elif letter in "CR":
            nets, value = positional[:2], positional[2].strip("{}")
            scale = "cap_scale" if letter == "C" else "res_scale"
            value = re.sub(r"\s*\*\s*" + scale + r"$", "", value)
            if letter == "C" and name.lower().startswith("cw") and nets[1].lower() == "vss":
                records.append(f"C {{wire.sym}} {x} {y} 0 0 {{name={name} value={attribute(value)}}}")
                label(x, y, nets[0], False)
            else:
                symbol = "cap" if letter == "C" else "res"
                records.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value={attribute(value)}}}")
                for pin, net in zip("pm", nets):
                    px, py = TWO_PINS[pin]
                    label(x + px, y + py, net, True)
            for net in nets:
                uses.setdefault(net.lower(), set()).add("passive")
        else:
            print(f"error: {name}: element type {letter} is not handled", file=sys.stderr)
            return 2
        if name.lower() in comments:
            text = comments[name.lower()].replace("{", "(").replace("}", ")")
            records.append(f"T {{{text}}} {x + 110} {y - 10} 0 0 0.2 0.2 {{}}")

    for number, port in enumerate(ports, start=1):
        role = uses.get(port.lower(), set())
        if port.lower() in ("vdd", "vss") or not role or ("gate" in role and "channel" in role):
            symbol = "iopin"
        elif "channel" in role:
            symbol = "opin"
        else:
            symbol = "ipin"
        records.append(f"C {{{symbol}.sym}} -400 {number * 40} 0 0 "
                       f"{{name=p{number} lab={port} sim_pinnumber={number}}}")

    with open(args.schematic, "w") as handle:
        handle.write("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n")
        handle.write(f"T {{Entered from a SPICE netlist by tools/spice_to_sch.py, kept as the schematic from then on}} -400 -120 0 0 0.3 0.3 {{}}\n")
        handle.write("\n".join(records) + "\n")
    print(f"{args.schematic}: {len(body)} devices, {len(ports)} ports, {labels} labels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
