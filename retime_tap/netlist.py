# ------------------------------------------------------------------------------
# netlist.py  FinFET lines of SPICE text and their gate length
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

GATE_LENGTH = 20e-9
MODEL       = re.compile(r"(?i)^[np]mos_\w+$")
NUMBER      = re.compile(r"(?i)^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")
SCALES      = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
               "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
COMMENT     = re.compile(r"\s\$|\s;")


class NetlistError(ValueError):
    pass


@dataclass
class FinFET:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Statements as (line number, text), continuations joined, comments and .control blocks left out."""
    lines, control = [], False
    for row, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith(("*", "$")):
            continue
        keyword = stripped.split()[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control:
            continue
        body = COMMENT.split(stripped, 1)[0].rstrip()
        if body.startswith("+"):
            if not lines:
                raise NetlistError(f"line {row}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {body[1:].strip()}")
        elif body:
            lines.append((row, body))
    return lines


def tokens(line):
    """Words of a statement, a braced expression kept whole and key = value joined."""
    words, depth, current = [], 0, ""
    for character in line:
        depth += (character == "{") - (character == "}")
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth != 0:
        raise NetlistError(f"unbalanced braces in: {line}")
    if current:
        words.append(current)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def number(text):
    """A plain SPICE number with its scale suffix, or None for an expression or a name."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def finfets(text):
    """FinFET instances of a deck and the garbled ones, as (devices, faults).

    Every instance whose name starts with N is taken for a FinFET, so it must
    give four or five nodes, an nmos_ or pmos_ model and then only key=value
    parameters. A line that does not is returned as a fault.
    """
    devices, faults = [], []
    for row, line in logical_lines(text):
        if line[0] not in "Nn":
            continue
        try:
            words = tokens(line)
        except NetlistError as error:
            faults.append(f"line {row}: {error}")
            continue
        name, rest = words[0], words[1:]
        bare = 0
        while bare < len(rest) and "=" not in rest[bare]:
            bare += 1
        positional, params = rest[:bare], rest[bare:]
        if len(positional) not in (5, 6) or not MODEL.match(positional[-1]) or any("=" not in p for p in params):
            faults.append(f"line {row}: {name} is not a FinFET line (four nodes, an nmos_ or pmos_ model, "
                          f"then key=value): {line}")
            continue
        values = dict(p.split("=", 1) for p in params)
        devices.append(FinFET(name, positional[:-1], positional[-1],
                              {key.lower(): value for key, value in values.items()}, row))
    return devices, faults


# ------------------------------------------------------------------------------
# Gate length
# ------------------------------------------------------------------------------

def gate_faults(text):
    """One line for every FinFET whose l is missing or other than 20n, and for every garbled FinFET line."""
    devices, faults = finfets(text)
    for device in devices:
        length = device.params.get("l")
        if length is None:
            faults.append(f"line {device.line}: {device.name} has no l")
            continue
        value = number(length)
        if value is None or not math.isclose(value, GATE_LENGTH, rel_tol=1e-6):
            faults.append(f"line {device.line}: {device.name} has l={length}, not 20n")
    return faults
