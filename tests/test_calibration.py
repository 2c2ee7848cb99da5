import math
import re
from pathlib import Path

import pytest

from witness_pulse.calibration import constants_from_runs
from witness_pulse.readers import InputError
from witness_pulse.tester import read_constants, write_constants

CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def read_case(name):
    return {key: float(value) for key, value in FIGURE.findall((CASES / f"{name}_tt.txt").read_text())}


def test_constants_from_the_small_signal_runs():
    mode, attenuator = read_case("testerror_mode"), read_case("testerror_attenuator")
    constants = constants_from_runs(mode, attenuator)

    # shunt arm over both arms, by hand from the case's four resistances
    shunt = 6.1623192796e1 + 4.9768361782
    series = 1.4769864015e1 + 1.8407330706e2
    assert constants["att_ratio"] == pytest.approx(shunt / (shunt + series), rel=1e-9)
    assert constants["r_nominal"] == pytest.approx(267.20754118, rel=1e-9)
    assert constants["slope_db_per_pct"] == pytest.approx(16.922116112 - 16.859928752, rel=1e-9)
    small_signal = 20 * math.log10(2 * 0.90617511103 / constants["att_ratio"])
    assert constants["mode_offset_db"] == pytest.approx(16.922116112 - small_signal, rel=1e-9)


def test_a_higher_output_lowers_the_mode_offset():
    mode, attenuator = read_case("testerror_mode"), read_case("testerror_attenuator")
    base = constants_from_runs(mode, attenuator)["mode_offset_db"]
    louder = constants_from_runs(dict(mode, out_over_test=2 * mode["out_over_test"]), attenuator)["mode_offset_db"]
    assert louder - base == pytest.approx(-20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("deck, key", [("mode", "gain_source_db"), ("mode", "out_over_test"), ("attenuator", "r_sh")])
def test_missing_figure_fails(deck, key):
    runs = {"mode": read_case("testerror_mode"), "attenuator": read_case("testerror_attenuator")}
    del runs[deck][key]
    with pytest.raises(InputError, match=key):
        constants_from_runs(runs["mode"], runs["attenuator"])


def test_written_constants_read_back(tmp_path):
    constants = constants_from_runs(read_case("testerror_mode"), read_case("testerror_attenuator"))
    write_constants(tmp_path / "constants.txt", constants, "a test case")
    for key, value in read_constants(tmp_path / "constants.txt").items():
        assert value == pytest.approx(constants[key], rel=1e-7)


def test_constants_command_outside_signoff_fails(monkeypatch, cli_fails):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert "SIGNOFF_HEADER" in cli_fails("constants")
