import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from m1_case import tt_device
from witness_pulse import model, testerror
from witness_pulse.match import Rest
from witness_pulse.readers import InputError
from witness_pulse.tester import CONSTANTS, LEVELS, interpolate_amplitude
from witness_pulse.testerror import (
    LV_NMOS, RPPD, Arms, Procedure, attenuator_load_db, detector_term_db, error_figures, mim_sigma, mos_sigmas, open_circuit_ratio,
    procedure_constants, resistance_term_db, resistor_sigma, segment_law, step_change, thevenin, worst_of, yield_pct,
)

CASES = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
DECKS = ("testerror_mode", "testerror_attenuator", "testerror_bias", "testerror_detector")
TERMS = ("detector", "ratio", "resistance", "mode", "loading")

# Figures of the core view and gate MIM at tt, extracted core
CORE_VIEW_TT = {
    "la": 3e-9, "cin": 4.71018e-13, "gin": 9.42236e-4, "gain_gate": 2.93465, "cdc": 3.04465e-12,
    "coil_q": 10.0, "g_rf": 3.98449e-4, "c_rf": 1.08839e-13,
    "cin_held": 3.47285e-13, "gin_held": 6.03257e-05,
}
GRID = np.linspace(3.1e9, 5e9, 20)
REST_TT = Rest(GRID, np.full(20, 0.30e-9 ** 2), np.full(20, 0.12e-9 ** 2), np.full(20, 0.25e-9 ** 2))
CM_TT = 9.728e-14
TESTER_TT = Procedure(v1=0.024, att_ratio=0.2507, r_nominal=265.5, slope_db_per_pct=0.0565, mode_offset_db=-0.345)


def read_case(name):
    return {key: float(value) for key, value in FIGURE.findall((CASES / f"{name}_tt.txt").read_text())}


def geometry():
    netlist = CASES / "testerror_cells.spice"
    return {key: model.instance_geometry(netlist, *key) for key in model.MISMATCH_DEVICES}


def core_net():
    return model.core_and_network(CORE_VIEW_TT, CM_TT, 27.0, tt_device(), REST_TT)


def figures_of(blocks, tester=TESTER_TT):
    return error_figures(tester, *(blocks[name] for name in DECKS), geometry(), *core_net())


# DETECTOR TERM
@pytest.mark.parametrize("law", [1, 2])
@pytest.mark.parametrize("delta", [0.02, -0.02, 0.005])
def test_detector_mismatch_through_the_tester_interpolation(law, delta):
    # det_out read on det_ref's own curve, det_out's conversion gain 1 + delta higher
    v1, level, gain = 0.024, 0.8, 3.0
    amplitudes = [step * v1 for step in LEVELS]
    readings = [gain * amplitude ** law for amplitude in amplitudes]
    out_reading = gain * (1 + delta) * (level * v1) ** law
    error_db = 20 * math.log10(interpolate_amplitude(amplitudes, readings, out_reading) / (level * v1))
    assert error_db == pytest.approx(detector_term_db(delta, law), abs=1e-12)


@pytest.mark.parametrize("law, expected", [(1, 0.1720), (2, 0.0860)])
def test_two_percent_detector_mismatch(law, expected):
    assert detector_term_db(0.02, law) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("reading, law", [(0.4, 1.0), (1.0, 2.0), (10.0, 3.0)])
def test_law_of_the_bracketing_segment(reading, law):
    # law 1, then 2, then 3 between the tester's levels
    readings = [0.25, 0.5, 2.0, 16.0]
    assert segment_law(readings, reading) == pytest.approx(law)


@pytest.mark.parametrize("reading", [0.2, 17.0])
def test_reading_outside_the_levels_fails(reading):
    with pytest.raises(InputError, match="outside"):
        segment_law([0.25, 0.5, 2.0, 16.0], reading)


# ATTENUATOR AND RESISTANCE TERMS
def test_ratio_and_thevenin_of_the_arms():
    arms = Arms(s1=15.0, se=185.0, sh=62.0, s2=5.0)
    assert open_circuit_ratio(arms) == pytest.approx(67 / 267)
    assert thevenin(arms) == pytest.approx(250 * 67 / 317)


@pytest.mark.parametrize("slope", [0.03, 0.06, 0.09])
def test_no_residual_at_the_nominal_resistance(slope):
    arms = Arms(14.0, 190.0, 60.0, 6.0)
    assert resistance_term_db(arms, 265.5, slope, TESTER_TT) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("r_test, sign", [(270.0, +1), (260.0, -1)])
def test_uncorrected_resistance_gives_the_tester_correction(r_test, sign):
    arms = Arms(15.0, 185.0, 62.0, 5.0)
    residual = resistance_term_db(arms, r_test, 0.0, TESTER_TT)
    assert residual == pytest.approx(0.0565 * 100 * (r_test - 265.5) / 265.5)
    assert math.copysign(1, residual) == sign


def test_attenuator_load_costs_gain():
    core, net = core_net()
    assert attenuator_load_db(core, net, 0.0, 0.0) == 0.0
    assert attenuator_load_db(core, net, net.g_rf / 2, net.c_rf / 2) > 0


# KIT SIGMAS
def test_mos_sigmas_scale_with_area():
    sigmas = mos_sigmas(LV_NMOS, 8e-6, 0.5e-6)
    assert sigmas["delvto"] == pytest.approx(1.95e-3)
    assert sigmas["factuo"] == pytest.approx(0.0025)
    assert sigmas["l"] == pytest.approx(2e-9 / 0.5e-6)
    assert sigmas["w"] == pytest.approx(4e-9 / 8e-6)
    assert mos_sigmas(LV_NMOS, 8e-6, 0.5e-6, m=4)["delvto"] == pytest.approx(1.95e-3 / 2)


def test_resistor_and_mim_sigmas():
    # 0.15 % sheet, 0.1 % width and 0.01 % length on a 1 by 100 um rppd
    assert resistor_sigma(RPPD, 1e-6, 100e-6) == pytest.approx(math.sqrt(0.0015 ** 2 + 0.001 ** 2 + 0.0001 ** 2))
    assert mim_sigma(14e-6, 14e-6) == pytest.approx(0.01 / 14)


@pytest.mark.parametrize("up, down", [(1.3, 0.9), (0.9, 1.3)])
def test_threshold_steps_both_ways(up, down):
    values = {"x_delvto_up": up, "x_delvto_down": down, "x_l": 1.5}
    change = step_change(values.get, "x", "delvto", 1.0)
    assert change == pytest.approx((up - down) / 2)
    assert step_change(values.get, "x", "l", 1.0) == pytest.approx(0.5)


# SPREAD STATISTICS
def test_worst_of_twenty_standard_normals():
    # mean of the largest |x| from its density, 20 (2 phi(t) - 1)^19 2 phi(t) t, summed on a fine grid
    t = np.linspace(0, 12, 240_001)
    density = 20 * (2 * stats.norm.cdf(t) - 1) ** 19 * 2 * stats.norm.pdf(t)
    assert worst_of(20, 0.0, 1.0) == pytest.approx(np.trapezoid(t * density, t), abs=1e-6)
    assert worst_of(20, 0.0, 1.0) == pytest.approx(2.1666, abs=1e-4)

    draws = np.random.default_rng(2024).standard_normal((200_000, 20))
    assert worst_of(20, 0.0, 1.0) == pytest.approx(np.abs(draws).max(axis=1).mean(), abs=0.005)


@pytest.mark.parametrize("mean", [0.4, -0.4])
def test_worst_of_twenty_with_a_mean(mean):
    draws = np.random.default_rng(7).normal(mean, 0.3, (200_000, 20))
    assert worst_of(20, mean, 0.3) == pytest.approx(np.abs(draws).max(axis=1).mean(), abs=0.003)


def test_yield_of_a_standard_normal():
    assert yield_pct(1.5, 0.0, 1.0) == pytest.approx(86.6386, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.2, -0.2), (-0.2, 0.2)])
def test_spread_is_symmetric_in_the_mean(first, second):
    assert worst_of(20, first, 0.5) == pytest.approx(worst_of(20, second, 0.5))
    assert yield_pct(1.5, first, 0.5) == pytest.approx(yield_pct(1.5, second, 0.5))


@pytest.mark.parametrize("mean, worst, passed", [(1.2, 1.2, 100.0), (-1.2, 1.2, 100.0), (-1.6, 1.6, 0.0), (1.6, 1.6, 0.0)])
def test_spread_without_sigma(mean, worst, passed):
    assert worst_of(20, mean, 0.0) == worst
    assert yield_pct(1.5, mean, 0.0) == passed


# WHOLE MODEL
def zero_corner(off_g=2e-4, off_c=60e-15):
    """Block figures of a corner that equals the tester's constants, without mismatch."""
    arms = Arms(15.0, 185.0, 62.0, 5.0)
    r_test, level, source_slope = 267.0, 0.9, 0.06
    core, net = core_net()
    load_db = attenuator_load_db(core, net, off_g, off_c)
    tester = Procedure(v1=0.024, att_ratio=open_circuit_ratio(arms), r_nominal=r_test, slope_db_per_pct=0.0565, mode_offset_db=-load_db)
    gain_ac_db = tester.mode_offset_db + 20 * math.log10(2 * level / tester.att_ratio)

    mode = {"gain_ac_db": gain_ac_db, "gain_source_db": gain_ac_db - source_slope, "out_over_test": level}
    attenuator = {"r_test": r_test, "off_g": off_g, "off_c": off_c, "threshold_step": 5e-3, "relative_step": 1.02}
    names = [f"{part}_{knob}" for part in ("xs1", "xs2") for knob in ("delvto_up", "delvto_down", "factuo", "l", "w")]
    for name in ["", *(f"{name}_" for name in names + ["xrse_body", "xrsh_body"])]:
        attenuator.update({f"{name}r_s1": arms.s1, f"{name}r_se": arms.se, f"{name}r_sh": arms.sh, f"{name}r_s2": arms.s2})
        attenuator[f"{name}r_test"] = r_test

    bias = {"ref_bias": 1e-5, "out_bias": 1e-5, "threshold_step": 5e-3, "relative_step": 1.02}
    bias.update({f"xp_det_a_{knob}_bias": 1e-5 for knob in ("delvto_up", "delvto_down", "factuo", "l", "w")})

    # a square-law detector, det_out as sensitive as det_ref
    reading = 6e-3 * level ** 2
    detector = {f"ref_{step}": 6e-3 * scale ** 2 for step, scale in enumerate(LEVELS, 1)}
    detector.update({"ref_x": reading, "out_x": reading, "threshold_step": 5e-3, "relative_step": 1.02})
    parts = [f"{part}_{knob}" for part in ("xrectifier", "xdiode") for knob in ("delvto_up", "delvto_down", "factuo", "l", "w")]
    for name in parts + ["xload_body", "xcouple_scale", "bias_current"]:
        detector.update({f"{name}_ref": reading, f"{name}_out": reading})
    return tester, {"testerror_mode": mode, "testerror_attenuator": attenuator, "testerror_bias": bias, "testerror_detector": detector}


@pytest.mark.parametrize("off_g, off_c", [(0.0, 0.0), (2e-4, 60e-15)])
def test_every_term_zero_at_the_tester_constants(off_g, off_c):
    tester, blocks = zero_corner(off_g, off_c)
    figures = figures_of(blocks, tester)
    for term in TERMS:
        assert figures[f"test_{term}_db"] == pytest.approx(0.0, abs=1e-9), term
    assert figures["test_mean_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["test_sigma_db"] == 0.0
    assert figures["test_worst20_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["test_yield_pct"] == 100.0


def test_detector_mismatch_moves_sigma_only():
    tester, blocks = zero_corner()
    blocks["testerror_detector"]["xrectifier_factuo_out"] *= 1.01
    figures = figures_of(blocks, tester)
    # one step is 2 %, and the rectifier's mobility sigma is 0.25 %
    expected = 20 * math.log10(1.01) / 2 * 0.0025 / 0.02
    assert figures["test_sigma_db"] == pytest.approx(expected, rel=1e-6)
    assert figures["test_mean_db"] == pytest.approx(0.0, abs=1e-9)


def test_terms_add_up_to_the_small_signal_error():
    blocks = {name: read_case(name) for name in DECKS}
    figures = figures_of(blocks)
    assert figures["test_mean_db"] == pytest.approx(sum(figures[f"test_{term}_db"] for term in TERMS))

    # The tester's own procedure on the block figures: det_out's reading read
    # on det_ref's curve, whose levels are tones and whose level out_over_test
    # gives test_in the amplitude of out.
    mode, attenuator, detector = blocks["testerror_mode"], blocks["testerror_attenuator"], blocks["testerror_detector"]
    readings = [detector[f"ref_{step}"] for step in range(1, 5)]
    amplitudes = [step * TESTER_TT.v1 for step in LEVELS]
    v_out = interpolate_amplitude(amplitudes, readings, detector["out_x"])
    estimate = 20 * math.log10(2 * v_out / (TESTER_TT.att_ratio * TESTER_TT.v1))
    estimate += TESTER_TT.slope_db_per_pct * 100 * (attenuator["r_test"] - 265.5) / 265.5 + TESTER_TT.mode_offset_db
    assert figures["test_mean_db"] == pytest.approx(estimate - mode["gain_ac_db"], abs=1e-9)


def test_case_figures_at_tt():
    figures = figures_of({name: read_case(name) for name in DECKS})
    assert figures["test_law"] == pytest.approx(2.0, abs=0.01)
    assert 0.01 < figures["test_sigma_db"] < 0.1
    assert figures["test_sigma_db"] == pytest.approx(math.hypot(figures["test_detector_sigma_db"], figures["test_attenuator_sigma_db"]))
    assert figures["test_worst20_db"] > abs(figures["test_mean_db"])


# BAD BLOCK RESULTS
@pytest.mark.parametrize("deck, key", [
    ("testerror_mode", "out_over_test"),
    ("testerror_attenuator", "r_sh"),
    ("testerror_attenuator", "xs2_l_r_s2"),
    ("testerror_bias", "xp_det_a_delvto_down_bias"),
    ("testerror_detector", "ref_3"),
    ("testerror_detector", "xdiode_w_out"),
])
def test_missing_block_figure_fails(deck, key):
    blocks = {name: read_case(name) for name in DECKS}
    del blocks[deck][key]
    with pytest.raises(InputError, match=key):
        figures_of(blocks)


@pytest.mark.parametrize("deck, key, value, message", [
    ("testerror_detector", "ref_x", -1e-3, "not above zero"),
    ("testerror_detector", "ref_2", 1e-2, "do not rise"),
    ("testerror_detector", "ref_x", 1.0, "outside"),
    ("testerror_attenuator", "relative_step", 0.98, "not above 1"),
    ("testerror_bias", "ref_bias", 0.0, "not above zero"),
])
def test_garbled_block_figure_fails(deck, key, value, message):
    blocks = {name: read_case(name) for name in DECKS}
    blocks[deck][key] = value
    with pytest.raises(InputError, match=message):
        figures_of(blocks)


# TESTER CONSTANTS
TESTER_LINES = """echo "v1 = 24e-3" > testmode.txt
echo "ref_off = $&ref_off" >> testmode.txt
"""


def constants_file(path, tester=TESTER_TT, drop=None):
    values = {key: getattr(tester, key) for key in CONSTANTS if key != drop}
    lines = ["# make tester-constants format, typed in for a test"] + [f"{key} = {value!r}" for key, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tester_constants_from_the_bench_and_the_file(tmp_path):
    bench = tmp_path / "testmode.inc"
    bench.write_text(TESTER_LINES)
    assert procedure_constants([bench], constants_file(tmp_path / "constants.txt")) == TESTER_TT


def test_project_bench_holds_the_tester_constants():
    tester = procedure_constants(sorted(model.BENCHES.glob("testmode*")))
    assert 0 < tester.att_ratio < 1 and tester.r_nominal > 0 and tester.v1 > 0


def test_missing_tester_constant_fails(tmp_path):
    bench = tmp_path / "testmode.inc"
    bench.write_text(TESTER_LINES)
    with pytest.raises(InputError, match="r_nominal"):
        procedure_constants([bench], constants_file(tmp_path / "constants.txt", drop="r_nominal"))


def test_constant_set_by_a_bench_fails(tmp_path):
    bench = tmp_path / "testmode.inc"
    bench.write_text(TESTER_LINES + 'echo "att_ratio = 0.2507" >> testmode.txt\n')
    with pytest.raises(InputError, match="att_ratio"):
        procedure_constants([bench], constants_file(tmp_path / "constants.txt"))


@pytest.mark.parametrize("names", [("testmode.inc", "testmode_other.inc"), ("testmode_other.inc", "testmode.inc")])
def test_benches_that_disagree_fail(tmp_path, names):
    (tmp_path / "testmode.inc").write_text(TESTER_LINES)
    (tmp_path / "testmode_other.inc").write_text(TESTER_LINES.replace("24e-3", "25e-3"))
    with pytest.raises(InputError, match="v1"):
        procedure_constants([tmp_path / name for name in names], constants_file(tmp_path / "constants.txt"))


# COMMAND LINE
@pytest.fixture
def model_bench(monkeypatch, tmp_path):
    """The model command with canned block figures in place of ngspice."""
    blocks = {name: read_case(name) for name in DECKS}
    for name, value in [("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27")]:
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "testerror_cells.spice"))
    monkeypatch.setattr(model, "extract_core", lambda header, netlist, folder, temp: (*core_net(), 0.94))
    monkeypatch.setattr(model, "transistor_fp", lambda header, netlist, folder: 2.04)
    monkeypatch.setattr(model, "run_bench", lambda name, header, netlist, folder, params=None: dict(blocks[name]))
    return blocks


def test_model_command_prints_the_test_error(model_bench, run_cli):
    code, figures, error = run_cli("model")
    assert code == 0, error
    for name in ("test_mean_db", "test_sigma_db", "test_worst20_db", "test_yield_pct", *(f"test_{term}_db" for term in TERMS)):
        assert name in figures
    assert figures["fp_spice_db"] == 2.04


@pytest.mark.parametrize("deck, key", [("testerror_detector", "out_x"), ("testerror_attenuator", "off_g")])
def test_model_command_fails_on_a_missing_figure(model_bench, cli_fails, deck, key):
    del model_bench[deck][key]
    assert key in cli_fails("model")


def test_model_command_fails_on_a_nan(model_bench, cli_fails):
    model_bench["testerror_detector"]["xrectifier_l_out"] = math.nan
    cli_fails("model")


def test_model_command_fails_on_a_renamed_device(model_bench, cli_fails, monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "testerror_cells.spice").read_text().replace("xrectifier", "xrect"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert "xrectifier" in cli_fails("model")


def test_detector_drive_removes_the_load():
    # a 30 ohm source behind the 150 fF load
    source = 30.0
    load = 2j * math.pi * 4e9 * testerror.LOAD
    node = 1 / (1 / source + load)
    out_dc, resistance = testerror.detector_drive({"out_dc": 0.57, "out_re": node.real, "out_im": node.imag})
    assert (out_dc, resistance) == (0.57, pytest.approx(source))


@pytest.mark.parametrize("out_re, out_im", [(0.0, 0.0), (-5.0, 1.0)])
def test_detector_drive_rejects_a_bad_impedance(out_re, out_im):
    with pytest.raises(InputError):
        testerror.detector_drive({"out_dc": 0.57, "out_re": out_re, "out_im": out_im})
