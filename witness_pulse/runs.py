import csv
import tomllib
from pathlib import Path

from .readers import InputError


def read_values(path):
    """signoff's spec/values.csv as {(row, where): (value, netlist)}."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        for number, line in enumerate(csv.DictReader(handle), 2):
            try:
                key = (line["row"], line["where"])
                values[key] = (float(line["value"]), line["netlist"])
            except (KeyError, TypeError, ValueError):
                raise InputError(f"{path} line {number}: unreadable") from None
    if not values:
        raise InputError(f"{path} holds no rows")
    return values


def load_config(path):
    """A configuration with its included files, which add up as signoff reads them."""
    config = tomllib.loads(Path(path).read_text())
    if "include" in config:
        included = tomllib.loads(Path(config.pop("include")).read_text())
        for key, value in included.items():
            config[key] = value + config.get(key, []) if isinstance(value, list) else value
    return config


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return text
