import re
import subprocess
from pathlib import Path

from .readers import InputError

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|failed!", re.I | re.M)
ECHOED = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_deck(text, folder, name):
    """Run one ngspice deck in folder and return the figures it echoed as name = value."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise InputError(f"ngspice failed on {deck}: {reason}")

    values = {}
    for key, value in ECHOED.findall(log):
        try:
            values[key] = float(value)
        except ValueError:
            raise InputError(f"{deck}: {key} = {value} is not a number") from None
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise InputError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]
