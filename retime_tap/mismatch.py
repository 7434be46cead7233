# ------------------------------------------------------------------------------
# mismatch.py  threshold mismatch on every FinFET of a netlist
# ------------------------------------------------------------------------------

import math
import re

SIGMA_V = 0.015            # threshold offset of one fin, V
SEEDS   = tuple(range(1, 21))

DEVICE = re.compile(r"(?i)^(N\S*)\s+\S+\s+\S+\s+\S+\s+\S+\s+([np]mos_\w+)\b(.*)$")
FINS   = re.compile(r"(?i)\bnfin\s*=\s*(\d+)\b")


class MismatchError(ValueError):
    pass


def sigma(fins):
    """Threshold sigma of a device of the given fins, V."""
    if fins < 1:
        raise MismatchError(f"a device of {fins} fins")
    return SIGMA_V / math.sqrt(fins)


def vary(text):
    """The netlist with a Gaussian delvtrand on every FinFET line, drawn by ngspice for each instance.

    ngspice draws agauss once for every device of every subcircuit instance,
    from the seed of the first .option seed it reads, so each device of a
    series stack and each copy of a leaf gets its own offset. A FinFET line
    that already carries delvtrand, or gives no whole nfin, fails.
    """
    lines, count = [], 0
    for number, line in enumerate(text.splitlines(), start=1):
        body, mark, comment = line.partition(" $")
        if DEVICE.match(body.strip()):
            if "delvtrand" in body.lower():
                raise MismatchError(f"line {number} already carries delvtrand: {line.strip()}")
            fins = FINS.search(body)
            if not fins:
                raise MismatchError(f"line {number} gives no whole nfin: {line.strip()}")
            body = f"{body.rstrip()} delvtrand={{agauss(0, {sigma(int(fins.group(1))):.6g}, 1)}}"
            line = body + (mark + comment if mark else "")
            count += 1
        lines.append(line)
    if count == 0:
        raise MismatchError("the netlist holds no FinFET")
    return "\n".join(lines) + "\n", count


def seed_line(seed):
    """The .option line that sets a sample's seed; it must come before any other .option seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"a seed must be a whole number from 1, got {seed!r}")
    return f".option seed={seed}"
