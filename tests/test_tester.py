import math
from pathlib import Path

import pytest

from witness_pulse.readers import InputError
from witness_pulse.tester import CONSTANTS, HEADER, estimate_gain, read_constants, read_tester_file, write_constants

CASES = Path(__file__).parent / "cases"
V1 = 0.024
NOMINAL_DB = 17.5
ATT_RATIO = 2 / 10 ** (NOMINAL_DB / 20)
LEVELS = (0.25, 0.5, 1.0, 2.0)


def detector(amplitude, law, offset, sign):
    # scale keeps the square-law reading near 6 mV at V1
    scale = 1.0 if law == 1 else 10.0
    return offset + sign * scale * amplitude**law


def sample(gain_db, law=1, sign=1, r_test=1000.0, slope=-0.06, gain_ac_db=None, mode_offset_db=0.0):
    out_amplitude = 10 ** (gain_db / 20) * ATT_RATIO * V1 / 2
    values = {
        "v1": V1,
        "att_ratio": ATT_RATIO,
        "r_nominal": 1000.0,
        "slope_db_per_pct": slope,
        "mode_offset_db": mode_offset_db,
        "r_test": r_test,
        "ref_off": 0.30,
        "out_off": 0.32,
        "out_3": detector(out_amplitude, law, 0.32, sign),
        "gain_ac_db": gain_db if gain_ac_db is None else gain_ac_db,
    }
    for step, level in enumerate(LEVELS, 1):
        values[f"ref_{step}"] = detector(level * V1, law, 0.30, sign)
    return values


def write_sample(path, values):
    """The bench's readings and the tester's constants, as two files."""
    path.write_text("".join(f"{key} = {value!r}\n" for key, value in values.items() if key not in CONSTANTS))
    constants = path.with_name("constants.txt")
    write_constants(constants, values, "a test case")
    return path, constants


def gain_of(values):
    ref = [values[f"ref_{step}"] for step in range(1, 5)]
    return estimate_gain(
        values["v1"], values["att_ratio"], values["r_nominal"], values["slope_db_per_pct"], values["mode_offset_db"], values["r_test"],
        values["ref_off"], values["out_off"], ref, values["out_3"],
    )


# GAIN RECOVERY

@pytest.mark.parametrize("law", [1, 2])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset_db", [0.0, 6.0, -6.0, 2.3, -3.7])
def test_detector_law_recovers_gain(law, sign, offset_db):
    corrected, raw = gain_of(sample(NOMINAL_DB + offset_db, law, sign))
    assert raw == pytest.approx(NOMINAL_DB + offset_db, abs=0.01)
    assert corrected == raw


def test_nominal_case_file(run_cli):
    code, figures, _ = run_cli("tester", CASES / "tester_nominal.txt", CASES / "tester_constants_nominal.txt")
    assert code == 0
    assert figures["gain_est_db"] == pytest.approx(20 * math.log10(8), abs=1e-6)
    assert figures["gain_est_raw_db"] == pytest.approx(20 * math.log10(8), abs=1e-6)
    assert figures["gain_ac_db"] == 18.2
    assert figures["error_db"] == pytest.approx(18.2 - 20 * math.log10(8), abs=1e-6)


@pytest.mark.parametrize("r_test, correction", [(1050.0, -0.3), (950.0, +0.3)])
def test_resistance_correction_sign(r_test, correction):
    corrected, raw = gain_of(sample(NOMINAL_DB, r_test=r_test, slope=-0.06))
    assert raw == pytest.approx(NOMINAL_DB, abs=0.01)
    assert corrected - raw == pytest.approx(correction, abs=1e-9)


@pytest.mark.parametrize("gain_ac_db, signed", [(NOMINAL_DB - 0.4, 0.4), (NOMINAL_DB + 0.4, -0.4)])
def test_error_is_absolute_and_signed_keeps_sign(gain_ac_db, signed, tmp_path, run_cli):
    paths = write_sample(tmp_path / "tester.txt", sample(NOMINAL_DB, gain_ac_db=gain_ac_db))
    code, figures, _ = run_cli("tester", *paths)
    assert code == 0
    assert figures["error_db"] == pytest.approx(0.4, abs=1e-6)
    assert figures["signed_error_db"] == pytest.approx(signed, abs=1e-6)


def test_corrected_estimate_sets_error(tmp_path, run_cli):
    values = sample(NOMINAL_DB, r_test=1050.0, gain_ac_db=NOMINAL_DB)
    code, figures, _ = run_cli("tester", *write_sample(tmp_path / "tester.txt", values))
    assert code == 0
    assert figures["gain_est_db"] == pytest.approx(NOMINAL_DB - 0.3, abs=1e-6)
    assert figures["error_db"] == pytest.approx(0.3, abs=1e-6)


# PROCEDURE FAILURES

@pytest.mark.parametrize("offset_db", [6.5, -12.5])
def test_det_out_outside_det_ref_range_fails(offset_db, tmp_path, cli_fails):
    values = sample(NOMINAL_DB + offset_db)
    with pytest.raises(InputError, match="outside the det_ref range"):
        gain_of(values)
    cli_fails("tester", *write_sample(tmp_path / "tester.txt", values))


def test_non_monotonic_det_ref_fails(tmp_path, cli_fails):
    values = sample(NOMINAL_DB)
    values["ref_2"], values["ref_3"] = values["ref_3"], values["ref_2"]
    with pytest.raises(InputError, match="monotonic"):
        gain_of(values)
    cli_fails("tester", *write_sample(tmp_path / "tester.txt", values))


def test_detectors_moving_apart_fail():
    values = sample(NOMINAL_DB)
    values["out_3"] = 2 * values["out_off"] - values["out_3"]
    with pytest.raises(InputError, match="both directions"):
        gain_of(values)


def test_small_reading_at_v1_fails():
    values = sample(NOMINAL_DB)
    for key in ("ref_1", "ref_2", "ref_3", "ref_4"):
        values[key] = values["ref_off"] + (values[key] - values["ref_off"]) / 30
    values["out_3"] = values["out_off"] + (values["out_3"] - values["out_off"]) / 30
    with pytest.raises(InputError, match="under"):
        gain_of(values)


# BAD INPUT

def test_missing_key_fails(tmp_path, cli_fails):
    values = sample(NOMINAL_DB)
    del values["out_3"]
    path, constants = write_sample(tmp_path / "tester.txt", values)
    with pytest.raises(InputError, match="missing out_3"):
        read_tester_file(path)
    cli_fails("tester", path, constants)


@pytest.mark.parametrize(
    "line, message",
    [
        ("ref_2 = 0.27x", "not a number"),
        ("ref_2 = nan", "not finite"),
        ("ref_2 0.276", "key = value"),
        ("ref_2 = ", "key = value"),
        ("ref 2 = 0.276", "key = value"),
        ("ref_3 = 0.276", "given twice"),
    ],
)
def test_garbled_line_fails(line, message, tmp_path, cli_fails):
    text = (CASES / "tester_nominal.txt").read_text().replace("ref_2 = 0.276", line)
    path = tmp_path / "tester.txt"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_tester_file(path)
    cli_fails("tester", path, CASES / "tester_constants_nominal.txt")


def test_missing_and_empty_file_fail(tmp_path, cli_fails):
    constants = CASES / "tester_constants_nominal.txt"
    cli_fails("tester", tmp_path / "none.txt", constants)
    cli_fails("tester", CASES / "tester_nominal.txt", tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    assert "empty" in cli_fails("tester", tmp_path / "empty.txt", constants)
    assert "empty" in cli_fails("tester", CASES / "tester_nominal.txt", tmp_path / "empty.txt")


# CONSTANTS FILE

def test_constants_round_trip(tmp_path):
    values = {"att_ratio": 0.3512, "r_nominal": 271.4, "slope_db_per_pct": 0.0613, "mode_offset_db": -0.094}
    write_constants(tmp_path / "constants.txt", values, "the design at tt")
    assert read_constants(tmp_path / "constants.txt") == values
    assert (tmp_path / "constants.txt").read_text().startswith(HEADER + " wrote this from the design at tt.")


def test_project_constants_file_reads():
    constants = read_constants()
    assert 0 < constants["att_ratio"] < 1 and constants["r_nominal"] > 0


def test_constants_file_without_its_header_fails(tmp_path):
    text = (CASES / "tester_constants_nominal.txt").read_text().split("\n", 1)[1]
    (tmp_path / "constants.txt").write_text(text)
    with pytest.raises(InputError, match="first line"):
        read_constants(tmp_path / "constants.txt")


@pytest.mark.parametrize("edit, message", [("r_nominal", "missing r_nominal"), ("v1", "unexpected")])
def test_constants_file_with_wrong_keys_fails(edit, message, tmp_path):
    text = (CASES / "tester_constants_nominal.txt").read_text()
    text = text.replace("r_nominal = 1000\n", "") if edit == "r_nominal" else text + "v1 = 0.024\n"
    (tmp_path / "constants.txt").write_text(text)
    with pytest.raises(InputError, match=message):
        read_constants(tmp_path / "constants.txt")


def test_readings_with_a_constant_fail(tmp_path):
    text = (CASES / "tester_nominal.txt").read_text() + "att_ratio = 0.25\n"
    (tmp_path / "tester.txt").write_text(text)
    with pytest.raises(InputError, match="unexpected att_ratio"):
        read_tester_file(tmp_path / "tester.txt")


def test_det_out_step_is_printed(run_cli):
    _, figures, _ = run_cli("tester", CASES / "tester_nominal.txt", CASES / "tester_constants_nominal.txt")
    assert figures["det_out_step_mv"] == pytest.approx(48.0, abs=1e-9)


@pytest.mark.parametrize("mode_offset_db", [-0.35, 0.4])
def test_mode_offset_is_added(mode_offset_db):
    corrected, raw = gain_of(sample(NOMINAL_DB, mode_offset_db=mode_offset_db))
    assert corrected - raw == pytest.approx(mode_offset_db, abs=1e-9)
