import math
from pathlib import Path

import numpy as np

from .readers import InputError, parse_number, read_columns, read_lines, require_increasing, vector_column

HARMONICS = 3
COMPRESSION_DB = 1.0


def read_steps(path):
    folder = Path(path).parent
    steps = []
    for number, fields in read_lines(path):
        where = f"{path} line {number}"
        if len(fields) != 2:
            raise InputError(f"{where}: expected power and file, found {len(fields)} fields")
        steps.append((parse_number(fields[0], where), folder / fields[1]))

    power = np.array([step[0] for step in steps])
    require_increasing(power, f"{path}: power")
    return power, [step[1] for step in steps]


def read_wave(path):
    names, table = read_columns(path, "time")
    column = vector_column(path, names, table)
    time = table[:, 0]
    require_increasing(time, f"{path}: time")
    return time, table[:, column]


def fundamental_amplitude(time, voltage, frequency):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if not frequency > 0:
        raise InputError(f"tone frequency {frequency:g} Hz is not positive")
    if (time[-1] - time[0]) * frequency < 1:
        raise InputError(f"record of {time[-1] - time[0]:g} s is shorter than one period")

    # DC and the first harmonics, fitted together so that time points need not be uniform
    phase = 2 * math.pi * frequency * (time - time[0])
    columns = [np.ones_like(phase)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    basis = np.column_stack(columns)

    coefficients, _, rank, _ = np.linalg.lstsq(basis, voltage, rcond=None)
    if rank < basis.shape[1]:
        raise InputError("too few distinct time points to fit the harmonics")
    return math.hypot(coefficients[1], coefficients[2])


def compression_point(power, gain):
    target = gain[0] - COMPRESSION_DB
    for index in range(1, len(power)):
        if gain[index] <= target:
            fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            return power[index - 1] + fraction * (power[index] - power[index - 1])
    raise InputError(f"gain never falls {COMPRESSION_DB:g} dB below its small-signal value, up to {power[-1]:g} dBm")


def compression_figures(power, amplitude):
    power = np.asarray(power, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if len(power) < 2:
        raise InputError("at least two power steps are needed")
    if np.any(amplitude <= 0):
        raise InputError("a step has no output at the tone frequency")

    gain = 20 * np.log10(amplitude) - power
    return {
        "ip1db_dbm": compression_point(power, gain),
        "gain_small_db": gain[0],
        "amplitude_low_v": amplitude[0],
    }


def step_amplitudes(paths, frequency):
    amplitudes = []
    for path in paths:
        time, voltage = read_wave(path)
        try:
            amplitudes.append(fundamental_amplitude(time, voltage, frequency))
        except InputError as error:
            raise InputError(f"{path}: {error}") from None
    return amplitudes
