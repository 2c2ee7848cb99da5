import dataclasses
from pathlib import Path

import numpy as np
import pytest

from m1_case import PROBES_TT, tt_device, tt_two_port, write_two_port
from witness_pulse import model
from witness_pulse.device import TwoPort, cascode_gain
from witness_pulse.match import Rest, pulse_shares, pulse_weighted
from witness_pulse.model import CORE_FIGURES, bench_deck, block_params, core_and_network, core_from_logs, gate_wiring, instance_geometry, net_wiring
from witness_pulse.readers import InputError
from witness_pulse.spice import run_deck

# Figures as the core view echoes them at tt, extracted core
CORE_VIEW_TT = {
    "la": 3e-9, "cin": 4.71018e-13, "gin": 9.42239e-4, "gain_gate": 2.93465, "cdc": 3.04465e-12,
    "coil_q": 10.0, "g_rf": 3.98449e-4, "c_rf": 1.08839e-13,
    "cin_held": 3.47285e-13, "gin_held": 6.03257e-05, "m1_vg": 0.660857, "m1_vd": 0.332277,
    "m2_vg": 1.04018, "m2_vd": 0.840124, "follower_vg": 1.19829, "follower_vs": 0.57, "sink_vg": 0.506505,
}
CM_TT = 9.728e-14
FREQ = np.linspace(3.1e9, 5e9, 20)
REST_TT = Rest(FREQ, np.full(20, 0.30e-9 ** 2), np.full(20, 0.12e-9 ** 2), np.full(20, 0.25e-9 ** 2))

# Block runs near tt: M2 as a common-gate two-port of 55 mS with its channel
# noise from drain to source, the load's current noise at d2, and the
# follower as a plain transconductance of 30 mS with its output noise, 3.45
# times M1's gate voltage at its own gate.
M2_GM = 0.055
M2_NOISE = 4 * 1.380649e-23 * 300.15 * 0.9 * M2_GM
LOAD_NOISE = 1.33e-11  # A/rtHz
FOLLOWER_GM = 0.03
FOLLOWER_NOISE = 7.0e-22  # A^2/Hz at the output
FOLLOWER_GAIN = 3.45

CSPARAM_DECK = """* csparam read back
{param}
.csparam la=la
r1 a 0 1
v1 a 0 1
.control
op
echo "la = $&la"
.endc
.end
"""


# CORE AND NETWORK
def test_values_reach_core_and_network():
    core, net = core_and_network(CORE_VIEW_TT, CM_TT, 27.0, tt_device(), REST_TT)
    assert core.cgs == pytest.approx(4.71018e-13 - 9.728e-14)
    assert core.rest_en2()[0] == pytest.approx(0.30e-9 ** 2 + 0.12e-9 ** 2 + 0.25e-9 ** 2)
    assert core.miller == pytest.approx(4.71018e-13 - 3.47285e-13)
    assert core.miller_g == pytest.approx(9.42239e-4 - 6.03257e-05)
    assert core.temp_k == pytest.approx(300.15)
    assert (net.la, net.cb, net.cdc, net.coil_q) == (3e-9, 4.71018e-13, 3.04465e-12, 10.0)


@pytest.mark.parametrize("name", CORE_FIGURES)
def test_missing_figure_fails(name):
    values = {key: value for key, value in CORE_VIEW_TT.items() if key != name}
    with pytest.raises(InputError, match=name):
        core_and_network(values, CM_TT, 27.0, tt_device(), REST_TT)


def test_gate_not_reached_fails():
    # a top level without a net g leaves the gate drive on a dangling node
    values = dict(CORE_VIEW_TT, cin=0.0)
    with pytest.raises(InputError, match="xwp.g"):
        core_and_network(values, CM_TT, 27.0, tt_device(), REST_TT)


def test_hold_on_no_drain_fails():
    # a hold on a node that is not M1's drain leaves Cin as it was
    values = dict(CORE_VIEW_TT, cin_held=CORE_VIEW_TT["cin"], gin_held=CORE_VIEW_TT["gin"])
    with pytest.raises(InputError, match="d1"):
        core_and_network(values, CM_TT, 27.0, tt_device(), REST_TT)


@pytest.mark.parametrize("part", Rest.PARTS)
def test_block_run_without_noise_fails(part):
    silent = dataclasses.replace(REST_TT, **{part: np.zeros(20)})
    with pytest.raises(InputError, match=part):
        core_and_network(CORE_VIEW_TT, CM_TT, 27.0, tt_device(), silent)


def test_block_params_take_sizes_and_voltages():
    params = block_params(CORE_VIEW_TT)
    assert params["m1_noise"] == {"gate_dc": 0.660857, "drain_dc": 0.332277}
    cascode = params["cascode_noise"]
    assert (cascode["gate_dc"], cascode["drain_dc"], cascode["casg_dc"]) == (0.332277, 0.840124, 1.04018)
    assert cascode["m2_w"] > 0 and cascode["m2_l"] > 0 and cascode["m2_ng"] >= 1
    assert params["load_noise"]["drain_dc"] == 0.840124
    assert params["follower_noise"]["gate_dc"] == 1.19829 and params["follower_noise"]["sink_dc"] == 0.506505
    assert params["follower_noise"]["drain_dc"] == 0.57


def test_block_params_refuse_a_cascode_below_its_source():
    with pytest.raises(InputError, match="M2"):
        block_params(dict(CORE_VIEW_TT, m2_vd=0.3))


# GATE WIRING
EXTRACTED = """* lna_core, extracted
.subckt beta_ref iref vdd vss
Cw0 g vss 1e-12
.ends beta_ref
.subckt lna_core g pk out iref_core iref_sf core_en vdd vss
X0 d1 g vss vss sg13_lv_nmos w=1.6u l=0.13u m=100
Cw1 d1 g 8.5f
Cw2 g vss 3.6e-14
Cw3 d1 vss 2.4e-14
Cw4 VSS G 1f
.ends lna_core
"""


def test_gate_wiring_sums_capacitors_on_g(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert gate_wiring(netlist) == pytest.approx(45.5e-15)


# A FINISHED RUN
def echo_log(path, values):
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def m2_two_port():
    ones = np.ones_like(FREQ)
    return TwoPort(FREQ, M2_GM * ones + 0j, -M2_GM * ones + 0j, M2_NOISE * ones, M2_NOISE * ones, -M2_NOISE * ones + 0j, 1e-3 * ones + 0j)


def follower_two_port(noise=FOLLOWER_NOISE):
    ones = np.ones_like(FREQ)
    return TwoPort(FREQ, 0j * ones, FOLLOWER_GM * ones + 0j, 1e-30 * ones, noise * ones, 0j * ones, 2e-3 * ones + 0j, 0j * ones)


def write_band(path, names, columns):
    rows = [" frequency " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(FREQ, *columns)]
    path.write_text("\n".join(rows) + "\n")


def model_folder(tmp_path, temp="85", core_view=None, load=LOAD_NOISE, follower_gain=FOLLOWER_GAIN):
    (tmp_path / "header.spice").write_text(f"* corner\n.temp {temp}\n.param vdd=1.08\n")
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    (tmp_path / "gate_mim.log").write_text(f"cm = {CM_TT}\n")
    echo_log(tmp_path / "core_view.log", CORE_VIEW_TT if core_view is None else core_view)
    echo_log(tmp_path / "m1_noise.log", PROBES_TT)
    write_two_port(tmp_path, tt_two_port())
    (tmp_path / "cascode").mkdir(exist_ok=True)
    echo_log(tmp_path / "cascode" / "cascode_noise.log", {"ids": 4.87e-3, "gm": M2_GM, "sense_gain": 30.0, "sense_l": 1.2e-9})
    write_two_port(tmp_path / "cascode", m2_two_port())
    echo_log(tmp_path / "load_noise.log", {"load_i": -4.9e-3})
    (tmp_path / "follower").mkdir(exist_ok=True)
    echo_log(tmp_path / "follower" / "follower_noise.log", {"sf_ids": 3.1e-3, "sink_ids": 3.1e-3, "sense_gain": 30.0, "sense_l": 1.2e-9})
    write_two_port(tmp_path / "follower", follower_two_port())
    write_band(tmp_path / "load_noise.txt", ["onoise_spectrum"], [np.full(20, load)])
    gains = [np.linspace(2.45, 2.9, 20), np.full(20, follower_gain), np.full(20, 0.8), np.full(20, -0.1)]
    write_band(tmp_path / "core_gain.txt", ["gate_gain", "follower_gain", "out_re", "out_im"], gains)
    write_band(tmp_path / "follower_node.txt", ["sfg_re", "sfg_im"], [np.full(20, 0.012), np.full(20, 0.025)])
    return tmp_path


def test_core_from_logs_reads_the_run(tmp_path):
    core, net = core_from_logs(model_folder(tmp_path))
    assert core.temp_k == pytest.approx(358.15)
    assert core.wiring == pytest.approx(45.5e-15)
    assert core.cgs == pytest.approx(4.71018e-13 - 9.728e-14)
    assert core.device.cgs == pytest.approx(61.8e-15)
    assert np.allclose(core.device.en2, tt_device().en2, rtol=1e-8)
    assert np.allclose(core.device.correlation, tt_device().correlation, rtol=0, atol=1e-6)
    assert net.c_rf == pytest.approx(1.08839e-13)
    assert np.allclose(core.gain_band, np.linspace(2.45, 2.9, 20), rtol=1e-9)


def test_rest_is_built_from_the_block_runs(tmp_path):
    # d1 carries 8.5 fF and 24 fF of wiring in EXTRACTED
    core, _ = core_from_logs(model_folder(tmp_path))
    m1 = tt_two_port()
    alpha = cascode_gain(m1, m2_two_port(), 32.5e-15)
    referred = np.abs(m1.y21 * alpha) ** 2
    omega = 2 * np.pi * FREQ
    assert np.allclose(core.rest.load, LOAD_NOISE ** 2 / referred, rtol=1e-6)
    assert np.allclose(core.rest.follower, FOLLOWER_NOISE / (FOLLOWER_GM * FOLLOWER_GAIN) ** 2, rtol=1e-5)
    node = np.abs(m1.y22 + 1j * omega * 32.5e-15) ** 2
    assert np.allclose(core.rest.cascode, M2_NOISE * node / M2_GM ** 2 / np.abs(m1.y21) ** 2, rtol=1e-6)


def test_half_the_follower_gain_quadruples_its_noise(tmp_path):
    once, half = tmp_path / "once", tmp_path / "half"
    once.mkdir()
    half.mkdir()
    core, _ = core_from_logs(model_folder(once))
    weaker, _ = core_from_logs(model_folder(half, follower_gain=FOLLOWER_GAIN / 2))
    assert np.allclose(weaker.rest.follower, 4 * core.rest.follower, rtol=1e-9)
    assert np.allclose(weaker.rest.load, core.rest.load, rtol=1e-12)


def test_twice_the_load_noise_raises_fp_by_the_load_share(tmp_path):
    once, twice = tmp_path / "once", tmp_path / "twice"
    once.mkdir()
    twice.mkdir()
    core, net = core_from_logs(model_folder(once))
    louder, _ = core_from_logs(model_folder(twice, load=LOAD_NOISE * 2 ** 0.5))
    assert np.allclose(louder.rest.load, 2 * core.rest.load, rtol=1e-6)
    share = pulse_shares(core, net)["load"]
    assert pulse_weighted(louder, net) - pulse_weighted(core, net) == pytest.approx(share, rel=0.05)


@pytest.mark.parametrize("damage", ["no_header", "no_temp", "no_core_view", "short_core_view", "no_m1_noise", "no_two_port", "copy_unsized",
                                    "no_cascode", "cascode_off", "no_load", "no_follower", "no_follower_node", "no_core_gain", "gain_other_sweep"])
def test_core_from_logs_fails_on_an_unfinished_run(tmp_path, damage):
    folder = model_folder(tmp_path)
    if damage == "no_header":
        (folder / "header.spice").unlink()
    elif damage == "no_temp":
        (folder / "header.spice").write_text("* corner\n.param vdd=1.2\n")
    elif damage == "no_core_view":
        (folder / "core_view.log").unlink()
    elif damage == "no_m1_noise":
        (folder / "m1_noise.log").unlink()
    elif damage == "no_two_port":
        (folder / "two_port_quad.txt").unlink()
    elif damage == "copy_unsized":
        echo_log(folder / "m1_noise.log", dict(PROBES_TT, copy_w=1e-6))
    elif damage == "no_cascode":
        (folder / "cascode" / "two_port_output.txt").unlink()
    elif damage == "cascode_off":
        echo_log(folder / "cascode" / "cascode_noise.log", {"ids": 0.0, "sense_gain": 30.0, "sense_l": 1.2e-9})
    elif damage == "no_load":
        (folder / "load_noise.txt").unlink()
    elif damage == "no_follower":
        (folder / "follower" / "follower_noise.log").unlink()
    elif damage == "no_follower_node":
        (folder / "follower_node.txt").unlink()
    elif damage == "no_core_gain":
        (folder / "core_gain.txt").write_text(" frequency gate_gain\n 4e9 2.9\n")
    elif damage == "gain_other_sweep":
        (folder / "core_gain.txt").write_text((folder / "core_gain.txt").read_text().replace("3.1000000000e+09", "3.0000000000e+09"))
    else:
        model_folder(tmp_path, core_view={"la": 3e-9, "cin": 4.19e-13})
    with pytest.raises(InputError):
        core_from_logs(folder)


def test_drain_wiring_sums_capacitors_on_d1(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert net_wiring(netlist, "d1") == pytest.approx(32.5e-15)


def test_schematic_has_no_gate_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core g pk out iref_core iref_sf core_en vdd vss\nxcm g vss cap_cmim w=8u l=8u\n.ends\n")
    assert gate_wiring(netlist) == 0.0


@pytest.mark.parametrize("text, reason", [
    (EXTRACTED.replace("lna_core", "other_core"), "no lna_core"),
    (EXTRACTED.replace("3.6e-14", "3.6x"), "not a capacitance"),
    (EXTRACTED.replace("Cw2 g vss 3.6e-14", "Cw2 g vss"), "without a value"),
])
def test_garbled_netlist_fails(tmp_path, text, reason):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(InputError, match=reason):
        gate_wiring(netlist)


def test_wiring_makes_no_induced_noise():
    # induced gate noise sits on M1's intrinsic capacitance alone
    core, net = core_and_network(CORE_VIEW_TT, CM_TT, 27.0, tt_device(), REST_TT)
    wired, _ = core_and_network(CORE_VIEW_TT, CM_TT, 27.0, tt_device(), REST_TT, wiring=45e-15)
    assert wired.cgs == core.cgs
    assert pulse_weighted(wired, net) == pytest.approx(pulse_weighted(core, net), rel=1e-12)


def test_wiring_beyond_gate_capacitance_fails():
    with pytest.raises(InputError, match="gate wiring"):
        core_and_network(CORE_VIEW_TT, CM_TT, 27.0, tt_device(), REST_TT, wiring=CORE_VIEW_TT["cin"])


# PARAMETERS THROUGH NGSPICE
def test_csparam_reads_back(tmp_path):
    values = run_deck(CSPARAM_DECK.format(param=".param la=3.0n"), tmp_path, "csparam")
    assert values["la"] == pytest.approx(3e-9)


def test_undefined_csparam_fails(tmp_path):
    with pytest.raises(InputError, match="ngspice failed"):
        run_deck(CSPARAM_DECK.format(param=""), tmp_path, "csparam")


# BENCH DECKS
OVERRIDE_DECK = """* parameter override
.include ../circuits/coil.spice
.param level=2
r1 a 0 1
v1 a 0 {level}
.control
op
let level = v(a)
print level
.endc
.end
"""


@pytest.mark.parametrize("name", ["noise", "core_view", "gate_mim", "m1_noise", "cascode_noise", "load_noise", "follower_noise", "testerror_mode", "testerror_attenuator", "testerror_bias", "testerror_detector"])
def test_bench_deck_takes_the_corner_after_its_title(name):
    lines = bench_deck(name, "/corner/header.spice", "/corner/cells.spice").splitlines()
    assert lines[0].startswith("* ")
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    for line in lines[3:]:
        if line.lower().startswith(".include"):
            path = line.split(None, 1)[1].strip('"')
            assert Path(path).is_absolute() and Path(path).is_relative_to(model.ROOT), line


def test_params_override_the_deck(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "override.sp").write_text(OVERRIDE_DECK)
    monkeypatch.setattr(model, "BENCHES", benches)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "coil.spice").write_text("* no coil\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty corner\n")
    deck = bench_deck("override", header, None, {"level": 3.5})
    assert f'.include "{tmp_path / "circuits" / "coil.spice"}"' in deck
    assert run_deck(deck, tmp_path, "override")["level"] == pytest.approx(3.5)


def test_params_need_a_control_section(tmp_path, monkeypatch):
    (tmp_path / "plain.sp").write_text("* no control\nr1 a 0 1\n.end\n")
    monkeypatch.setattr(model, "BENCHES", tmp_path)
    with pytest.raises(InputError, match="control"):
        bench_deck("plain", "header.spice", None, {"level": 1.0})


# DEVICE SIZES
SIZES = """.subckt attenuator test_in rf_in att_en vdd vss
xs1 test_in att_en se vss sg13_lv_nmos w=42u l=0.13u ng=8      ; 15 ohm on, w=1u in a comment
xrse se rf_in vss rppd w=8u l=5.4u b=0 m=2
.ends attenuator
.subckt env_detector in dc ibias vdd vss
xs1 a b c d sg13_lv_nmos w=1u l=1u
xdiode ibias ibias vss vss sg13_lv_nmos l=2u
xload vdd drain vss rppd w=1x l=100u
.ends env_detector
"""


def test_instance_sizes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SIZES)
    assert instance_geometry(netlist, "attenuator", "xs1") == pytest.approx((42e-6, 0.13e-6, 1))
    assert instance_geometry(netlist, "attenuator", "xrse") == pytest.approx((8e-6, 5.4e-6, 2))
    assert instance_geometry(netlist, "env_detector", "xs1") == pytest.approx((1e-6, 1e-6, 1))


@pytest.mark.parametrize("block, instance, reason", [
    ("attenuator", "xs2", "no xs2 in attenuator"),
    ("beta_ref", "xs1", "no xs1 in beta_ref"),
    ("env_detector", "xdiode", "no w and l"),
    ("env_detector", "xload", "not a size"),
])
def test_missing_or_garbled_size_fails(tmp_path, block, instance, reason):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SIZES)
    with pytest.raises(InputError, match=reason):
        instance_geometry(netlist, block, instance)
