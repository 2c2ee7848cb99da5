import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parent.parent / "layout/merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

EXTRACTED = [
    "* lna_core, extracted",
    ".subckt lna_core g d1 vss",
    "X0 vss g d1 vss sg13_lv_nmos ad=0.2p pd=2u as=0.6p ps=4u w=1.6u l=0.13u pre_layout=0",
    "X1 d1 g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1.6u l=0.13u pre_layout=0",
    "X2 d1 g vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=3u w=1.6u l=0.5u pre_layout=0",
    "X3 g vss cap_cmim w=8u l=8u",
    "Cw0 d1 g 8.5e-15",
    ".ends lna_core",
]


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_mirrored_fingers_merge_with_mean_areas():
    lines, devices = merge_fingers.merge(EXTRACTED)
    assert devices == 2
    merged = parameters(lines[2])
    assert lines[2].split()[1:5] == ["d1", "g", "vss", "vss"]
    assert merged["m"] == "2"
    # X0 is drawn mirrored, so its as is the drain side of X1
    assert float(merged["ad"]) == pytest.approx(0.4e-12)
    assert float(merged["as"]) == pytest.approx(0.2e-12)
    assert float(merged["pd"]) == pytest.approx(3e-6)


def test_other_length_and_other_lines_stay():
    lines, _ = merge_fingers.merge(EXTRACTED)
    assert "m" not in parameters(lines[3])
    assert "X3 g vss cap_cmim w=8u l=8u" in lines
    assert "Cw0 d1 g 8.5e-15" in lines
    assert len(lines) == len(EXTRACTED) - 1


@pytest.mark.parametrize("bad, reason", [
    ("X4 d1 g vss vss sg13_lv_nmos w=1.6u l=0.13u m=2", "m other than 1"),
    ("X4 d1 g vss vss sg13_lv_nmos w=1.6u", "no l"),
    ("X4 d1 g vss vss sg13_lv_nmos w=1.6x l=0.13u", "not a number"),
    ("X4 d1 g vss vss sg13_lv_nmos w=1.6u l=0.13u stray", "unexpected field"),
])
def test_garbled_device_fails(bad, reason):
    with pytest.raises(merge_fingers.NetlistError, match=reason):
        merge_fingers.merge(EXTRACTED[:-1] + [bad, ".ends lna_core"])
