import importlib.util
from pathlib import Path

import pytest

from witness_pulse.readers import InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

CORE_VIEW = {"la": 4.7e-9, "cdc": 2.31e-12, "coil_q": 12.0, "c_rf": 95.0e-15}


def match(la_nh=4.7):
    figures = {"la_design_nh": la_nh, "la_best_nh": 4.55, "cb_design_pf": 0.512, "cb_best_pf": 0.47,
               "gate_wiring_ff": 41.5, "fp_gap_db": 0.031}
    return {"tt": figures, "ss_hot": dict(figures, cb_design_pf=0.519, fp_gap_db=0.04)}


# NETLIST PARAMETERS

def test_other_match_comes_through():
    parameters = datasheet.netlist_parameters(CASES / "netlist_other_match.spice")
    assert parameters == pytest.approx({"la": 4.7e-9, "lpk": 1.5e-9, "cdc_w": 30e-6, "cdc_l": 40e-6}, rel=1e-12)

    text, rows = datasheet.integration_notes(parameters, CORE_VIEW, match())
    assert "La (4.7 nH" in text
    assert "Lpk (1.5 nH" in text
    assert "30 by 40 um MIM" in text and "2.31 pF at tt" in text
    assert "Cb of 512 fF" in text and "42 fF of drawn wiring" in text and "95 fF on rf_in" in text
    assert "Q of 12 at" in text
    assert "3.0 nH" not in text and "20 fF" not in text
    assert rows == [["tt", "512", "41.5", "4.55", "470", "0.031"], ["ss_hot", "519", "41.5", "4.55", "470", "0.040"]]


def test_netlist_without_la_fails():
    with pytest.raises(InputError, match="no .param la"):
        datasheet.netlist_parameters(CASES / "netlist_no_la.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="missing"):
        datasheet.netlist_parameters(tmp_path / "witness_pulse.spice")


def test_expression_is_no_value(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(".param la={2*lpk} lpk=2n cdc_w=45u cdc_l=45u\n")
    with pytest.raises(InputError, match="line 1"):
        datasheet.netlist_parameters(path)


@pytest.mark.parametrize("text, value", [("3.9n", 3.9e-9), ("45u", 45e-6), ("1meg", 1e6), ("2m", 2e-3), ("1.5e-9", 1.5e-9), ("20fF", 20e-15)])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1x", "3.6x", "n3", ""])
def test_garbled_spice_number_fails(text):
    with pytest.raises(InputError, match="not a number"):
        datasheet.spice_number(text, "here")


def test_model_run_on_another_la_fails():
    parameters = datasheet.netlist_parameters(CASES / "netlist_other_match.spice")
    with pytest.raises(InputError, match="simulated La 3.9 nH"):
        datasheet.integration_notes(parameters, dict(CORE_VIEW, la=3.9e-9), match())
    with pytest.raises(InputError, match="la_design_nh"):
        datasheet.integration_notes(parameters, CORE_VIEW, match(la_nh=3.9))


# SUPPLY

def supply_run(runs, corner, level_db, density_nv):
    folder = runs / datasheet.SUPPLY_RUN / "spec/supply" / corner
    folder.mkdir(parents=True)
    frequency = [1e6, 1e7, 1e8, 1e9, 1e10]
    (folder / "supply.txt").write_text("frequency supply_db supply_deg\n"
                                       + "".join(f"{f:.6e} {level_db - index:.4f} 0\n" for index, f in enumerate(frequency)))
    (folder / "post.log").write_text(f"fp_db = 2\nsupply_band_max_db = -3.1\nsupply_input_max_db = -12.5\nsupply_noise_nv = {density_nv}\n")


def test_supply_rows_per_corner(tmp_path):
    for number, corner in enumerate(datasheet.CORNERS):
        supply_run(tmp_path, corner, -1.0 - number, 0.9 - 0.1 * number)
    rows, figures = datasheet.supply_rows(tmp_path)
    assert [row[0] for row in rows] == datasheet.CORNERS
    # one dB down per decade: 4 GHz lies 0.602 of a decade past 1 GHz
    assert rows[0][1:] == ["-1.0", "-2.0", "-3.0", "-4.0", "-4.6", "-3.1", "0.90"]
    assert rows[3][-1] == "0.60"
    assert figures["ss_cold"]["supply_noise_nv"] == pytest.approx(0.7)


def test_supply_rows_without_a_corner_fail(tmp_path):
    for corner in datasheet.CORNERS[:-1]:
        supply_run(tmp_path, corner, -1.0, 0.9)
    with pytest.raises(InputError):
        datasheet.supply_rows(tmp_path)


# DUTY-CYCLED MODE

def duty_run(root, widths):
    for width in widths:
        folder = root / "witness-pulse-duty/spec/duty_power" / f"tt_slot_width_{width}n"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f".param slot_width=20n period=200n\n.param slot_width={width}n\n")
        power = 0.06 + 10.2 * width / 200
        (folder / "run.log").write_text(f"duty_power_mw = {power:.4f}\noff_power_mw = 0.0610\n")


def test_duty_power_takes_the_duty_cycle_from_each_deck(tmp_path):
    duty_run(tmp_path, [100, 10, 50, 20])
    points = datasheet.duty_power(tmp_path)
    assert [point[0] for point in points] == pytest.approx([5.0, 10.0, 25.0, 50.0])
    assert points[1][1] == pytest.approx(1.08)
    assert all(point[2] == pytest.approx(0.061) for point in points)


def test_duty_power_with_two_widths_fails(tmp_path):
    duty_run(tmp_path, [10, 20])
    with pytest.raises(InputError, match="at least 3"):
        datasheet.duty_power(tmp_path)
