import pytest

from witness_pulse.readers import InputError
from witness_pulse.runs import limit_text, load_config, read_values

VALUES = """row,where,value,unit,netlist
fp,tt,2.04,dB,schematic
fp,ss_hot,2.77,dB,schematic
test_error_mismatch,tt sample 12,0.06,dB,schematic
"""


def test_values_by_row_and_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = read_values(path)
    assert values["fp", "ss_hot"] == (2.77, "schematic")
    assert values["test_error_mismatch", "tt sample 12"] == (0.06, "schematic")
    assert len(values) == 3


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nfp,tt,two,dB,schematic\n",
    "row,where,unit,netlist\nfp,tt,dB,schematic\n",
])
def test_empty_or_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(InputError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(InputError, match="missing"):
        read_values(tmp_path / "values.csv")


def test_included_rows_come_first(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\nfigure = "a.b"\nmax = 1\n')
    (tmp_path / "own.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "own"\nfigure = "a.c"\nmin = 2\n')
    config = load_config(tmp_path / "own.toml")
    assert [row["name"] for row in config["spec"]] == ["locked", "own"]
    assert "include" not in config


@pytest.mark.parametrize("row, text", [
    ({"max": 5.0}, "at most 5"),
    ({"min": 12}, "at least 12"),
    ({"min": 0.76, "max": 1.46}, "at least 0.76 and at most 1.46"),
])
def test_limit_text(row, text):
    assert limit_text(row) == text
