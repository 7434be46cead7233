# ------------------------------------------------------------------------------
# waves.py  ngspice wrdata commands and reader
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

# One shared time column, a header of vector names, and 13 significant digits.
# The default 9 digits can merge time points a few femtoseconds apart late in
# a long run, which the reader would reject as non-increasing time.
WRDATA_SETTINGS = (
    "set wr_singlescale",
    "set wr_vecnames",
    "set numdgt=12",
)


# ------------------------------------------------------------------------------
# Vector names
# ------------------------------------------------------------------------------

def canonical_name(name):
    """Name as ngspice resolves it, so that v(A), v(a) and a are one vector."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")") and "," not in key:
        return key[2:-1].strip()
    if key.startswith("i(") and key.endswith(")"):
        return key[2:-1].strip() + "#branch"
    return key


def _name_list(names, label):
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise ValueError(f"no {label} given")
    for name in names:
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"{label} must be non-empty strings, got {name!r}")
        if any(character.isspace() for character in name.strip()):
            raise ValueError(f"{label} {name!r} contains white space")
    return names


# ------------------------------------------------------------------------------
# Control commands
# ------------------------------------------------------------------------------

def wrdata_control(path, vectors):
    """Control-section lines that write the vectors in the form read_wrdata reads."""
    path = str(path)
    if not path or any(character.isspace() for character in path):
        raise ValueError(f"wrdata path {path!r} is empty or contains white space")

    vectors = [name.strip() for name in _name_list(vectors, "vector names")]
    keys = [canonical_name(name) for name in vectors]
    if "time" in keys:
        raise ValueError("time is written as the first column and must not be listed")
    if len(set(keys)) != len(keys):
        raise ValueError(f"vector names repeat: {' '.join(vectors)}")

    return "\n".join([*WRDATA_SETTINGS, f"wrdata {path} {' '.join(vectors)}"]) + "\n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Requested vectors and 'time' from a wr_singlescale, wr_vecnames file.

    Names match as ngspice matches them (case-insensitive, v(x) equal to x,
    i(vsrc) equal to vsrc#branch). The result is keyed by the names as given.
    """
    path = Path(path)
    names = _name_list(names, "vector names")

    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # Header
    header = lines[0].split()
    if not header:
        raise ValueError(f"{path} line 1: blank, a header of vector names was expected")
    if header[0].lower() != "time":
        if _is_number(header[0]):
            raise ValueError(f"{path}: no header line, write the file with set wr_vecnames")
        raise ValueError(f"{path} line 1: header starts with {header[0]!r}, not time")
    if any(field.lower() == "time" for field in header[1:]):
        raise ValueError(f"{path}: several time columns, write the file with set wr_singlescale")
    if len(header) < 2:
        raise ValueError(f"{path}: header names no vectors")

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")

    # Data rows
    width = len(header)
    for number, line in enumerate(rows, start=2):
        count = len(line.split())
        if count != width:
            raise ValueError(f"{path} line {number}: {count} columns, the header has {width}")

    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError:
        for number, line in enumerate(rows, start=2):
            bad = [field for field in line.split() if not _is_number(field)]
            if bad:
                raise ValueError(f"{path} line {number}: non-numeric value {bad[0]!r}") from None
        raise

    finite = np.all(np.isfinite(data), axis=1)
    if not np.all(finite):
        number = int(np.argmin(finite)) + 2
        raise ValueError(f"{path} line {number}: NaN or infinite value")

    time = data[:, 0]
    step = np.diff(time)
    if np.any(step <= 0):
        number = int(np.argmax(step <= 0)) + 3
        raise ValueError(f"{path} line {number}: time does not increase")

    # Requested columns
    columns = {"time": 0}
    for index, field in enumerate(header[1:], start=1):
        columns.setdefault(canonical_name(field), index)
    missing = [name for name in names if canonical_name(name) not in columns]
    if missing:
        raise ValueError(
            f"{path}: no column for {' '.join(missing)} (header: {' '.join(header[1:])})"
        )

    result = {"time": time.copy()}
    for name in names:
        result[name] = data[:, columns[canonical_name(name)]].copy()
    return result
