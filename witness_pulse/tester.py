import math
from pathlib import Path

from .readers import InputError, parse_number, read_lines

LEVELS = (0.25, 0.5, 1.0, 2.0)  # tone amplitudes of the det_ref steps, in units of V1
MIN_READING = 1e-3  # V, both detectors at V1

MEASURED = ("v1", "r_test", "ref_off", "out_off", "ref_1", "ref_2", "ref_3", "ref_4", "out_3", "gain_ac_db")

# CONSTANTS
# Taken from the design at tt by make tester-constants, which writes the file
# with HEADER on its first line.
CONSTANTS = ("att_ratio", "r_nominal", "slope_db_per_pct", "mode_offset_db")
CONSTANTS_FILE = Path(__file__).resolve().parent / "tester_constants.txt"
HEADER = "# make tester-constants"


def read_tester_file(path):
    return key_values(read_lines(path), path, MEASURED)


def key_values(lines, path, keys):
    values = {}
    for number, fields in lines:
        where = f"{path} line {number}"
        line = " ".join(fields)
        key, equals, text = line.partition("=")
        key, text = key.strip(), text.strip()
        if not equals or not key or not text or " " in key or " " in text:
            raise InputError(f"{where}: expected 'key = value', found '{line}'")
        if key in values:
            raise InputError(f"{where}: {key} given twice")
        values[key] = parse_number(text, f"{where} ({key})")

    missing = [key for key in keys if key not in values]
    if missing:
        raise InputError(f"{path}: missing {', '.join(missing)}")
    unknown = [key for key in values if key not in keys]
    if unknown:
        raise InputError(f"{path}: unexpected {', '.join(unknown)}")
    return values


def read_constants(path=CONSTANTS_FILE):
    lines = read_lines(path)
    first = " ".join(lines[0][1])
    if not first.startswith(HEADER + " "):
        raise InputError(f"{path}: the first line is not '{HEADER} ...', so its command did not write it")
    return key_values(lines[1:], path, CONSTANTS)


def write_constants(path, constants, origin):
    """The constants file, its first line naming the command and the run that wrote it."""
    missing = [key for key in CONSTANTS if key not in constants]
    if missing:
        raise InputError(f"no tester constant {', '.join(missing)}")
    lines = [f"{HEADER} wrote this from {origin}. Do not edit it; run the command again after every design change."]
    lines += [f"{key} = {constants[key]:.8g}" for key in CONSTANTS]
    Path(path).write_text("\n".join(lines) + "\n")


def detector_readings(levels, offset):
    changes = [level - offset for level in levels]
    if any(change == 0 for change in changes):
        raise InputError("a detector reading equals its offset")
    return changes


def bracket(readings, reading):
    """Index of the det_ref step whose two readings enclose the det_out reading."""
    for index in range(len(readings) - 1):
        if readings[index] <= reading <= readings[index + 1]:
            return index
    raise InputError(
        f"det_out reading {reading:.6g} V lies outside the det_ref range {readings[0]:.6g} to {readings[-1]:.6g} V, "
        "so the gain is more than 6 dB off nominal"
    )


def interpolate_amplitude(amplitudes, readings, reading):
    index = bracket(readings, reading)
    low, high = readings[index], readings[index + 1]
    slope = math.log(amplitudes[index + 1] / amplitudes[index]) / math.log(high / low)
    return amplitudes[index] * math.exp(slope * math.log(reading / low))


def estimate_gain(v1, att_ratio, r_nominal, slope_db_per_pct, mode_offset_db, r_test, ref_off, out_off, ref, out_3):
    if not v1 > 0:
        raise InputError(f"v1 {v1:g} V is not positive")
    if not 0 < att_ratio <= 1:
        raise InputError(f"att_ratio {att_ratio:g} is outside 0 to 1")
    if not (r_nominal > 0 and r_test > 0):
        raise InputError("resistances must be positive")
    if len(ref) != len(LEVELS):
        raise InputError(f"{len(ref)} det_ref readings, expected {len(LEVELS)}")

    # Either detector may fall with amplitude. Both must move the same way.
    changes = detector_readings(ref, ref_off) + detector_readings([out_3], out_off)
    if not (all(change > 0 for change in changes) or all(change < 0 for change in changes)):
        raise InputError("detector readings change in both directions")
    ref_readings = [abs(change) for change in changes[:-1]]
    out_reading = abs(changes[-1])

    if any(high <= low for low, high in zip(ref_readings, ref_readings[1:])):
        raise InputError(f"det_ref readings {ref_readings} are not strictly monotonic")
    at_v1 = min(ref_readings[LEVELS.index(1.0)], out_reading)
    if at_v1 < MIN_READING:
        raise InputError(f"detector reading {at_v1:.3g} V at V1 is under {MIN_READING:g} V")

    amplitudes = [level * v1 for level in LEVELS]
    v_out = interpolate_amplitude(amplitudes, ref_readings, out_reading)
    raw = 20 * math.log10(2 * v_out / (att_ratio * v1))

    # slope_db_per_pct is the correction to add, not the gain's own sensitivity to the resistance.
    # mode_offset_db carries the normal-mode load of the switched-off attenuator on rf_in,
    # which the test-mode source does not have.
    corrected = raw + slope_db_per_pct * 100 * (r_test - r_nominal) / r_nominal + mode_offset_db
    return corrected, raw


def tester_figures(values, constants):
    values = {**values, **constants}
    ref = [values[f"ref_{step}"] for step in range(1, len(LEVELS) + 1)]
    corrected, raw = estimate_gain(
        values["v1"], values["att_ratio"], values["r_nominal"], values["slope_db_per_pct"], values["mode_offset_db"], values["r_test"],
        values["ref_off"], values["out_off"], ref, values["out_3"],
    )
    return {
        "gain_est_db": corrected,
        "gain_est_raw_db": raw,
        "gain_ac_db": values["gain_ac_db"],
        "error_db": abs(corrected - values["gain_ac_db"]),
        "signed_error_db": corrected - values["gain_ac_db"],
        "det_out_step_mv": abs(values["out_3"] - values["out_off"]) * 1e3,
    }
