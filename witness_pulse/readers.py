import math
import re
from pathlib import Path

import numpy as np


class InputError(ValueError):
    pass


def read_lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path} is not a text file") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    return lines


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: {text} is not finite")
    return value


def read_columns(path, scale):
    lines = read_lines(path)

    # wrdata with wr_vecnames set puts the vector names on the first line
    names = None
    if lines[0][1][0] == scale:
        names = lines[0][1]
        lines = lines[1:]
        if not lines:
            raise InputError(f"{path} holds a header and no data")

    width = len(names) if names else len(lines[0][1])
    rows = []
    for number, fields in lines:
        where = f"{path} line {number}"
        if len(fields) != width:
            raise InputError(f"{where}: {len(fields)} columns, expected {width}")
        rows.append([parse_number(field, where) for field in fields])
    return names, np.array(rows)


def vector_column(path, names, table, name=None):
    if names and name in names:
        return names.index(name)

    # Without wr_singlescale, wrdata repeats the scale before every vector.
    columns = table.shape[1]
    if columns < 2 or columns % 2:
        raise InputError(f"{path}: {columns} columns, expected scale and value pairs")
    for index in range(2, columns, 2):
        if not np.array_equal(table[:, index], table[:, 0]):
            raise InputError(f"{path}: column {index + 1} does not repeat the scale")
    return 1


def require_increasing(values, what):
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise InputError(f"{what} does not increase at point {index + 1} ({values[index]:g})")


def named_columns(path, names):
    """Frequency and the named columns of a wrdata file written with wr_vecnames."""
    header, table = read_columns(path, "frequency")
    if header is None:
        raise InputError(f"{path} has no header line of vector names")
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)}")
    frequency = table[:, 0]
    require_increasing(frequency, f"{path}: frequency")
    return frequency, [table[:, header.index(name)] for name in names]


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpf])[a-z]*)?")


def spice_number(text, where):
    """A number as SPICE writes it, with a scale suffix that unit letters may follow (3.9nH)."""
    found = SPICE_NUMBER.fullmatch(text.lower())
    if not found:
        raise InputError(f"{where}: {text} is not a number")
    return float(found[1]) * SPICE_SCALE.get(found[2], 1.0)
