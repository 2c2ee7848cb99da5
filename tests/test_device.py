import math

import numpy as np
import pytest

from witness_pulse import model
from witness_pulse.constants import BOLTZMANN
from witness_pulse.device import TwoPort, cascode_gain, cascode_noise, check_copy, cross_spectrum, device_figures, drain_current_noise, follower_noise, m1_device, read_two_port
from witness_pulse.readers import InputError
from witness_pulse.spice import run_deck

KT4 = 4 * BOLTZMANN * 300.15  # ngspice's default 27 C
INCLUDE = model.BENCHES / "two_port_noise.inc"

HAND_DECK = """* two-port hand case
.param gate_dc=0 drain_dc=0
{network}
.include "{include}"
.end
"""

# A resistor between the ports: both see its noise, with opposite signs.
RESISTOR = "rbridge gate drain 1k"

# An internal node x with a noisy 1 kohm to ground, coupled to the gate by
# 50 fF and driving the drain through 40 mS, and a 500 ohm from the drain to
# ground. The gate current is -j omega C v(x), the drain current gm v(x).
COUPLED = """rx x 0 1k
cx gate x 50f
gx drain 0 x 0 40m
rd drain 0 500"""


def run_hand(tmp_path, network):
    values = run_deck(HAND_DECK.format(network=network, include=INCLUDE), tmp_path, "hand")
    return read_two_port(tmp_path, values)


# SENSING AGAINST HAND CASES
def test_resistor_between_the_ports(tmp_path):
    two_port = run_hand(tmp_path, RESISTOR)
    noise = KT4 / 1e3
    assert np.allclose(two_port.s11, noise, rtol=1e-5)
    assert np.allclose(two_port.s22, noise, rtol=1e-5)
    assert np.allclose(two_port.s12, -noise, rtol=0, atol=1e-4 * noise)
    assert np.allclose(two_port.y11, 1e-3, rtol=1e-6)
    assert np.allclose(two_port.y21, -1e-3, rtol=1e-6)
    assert np.allclose(two_port.y22, 1e-3, rtol=1e-6)
    assert np.allclose(two_port.y12, -1e-3, rtol=1e-6)


def test_coupled_node_gives_a_turned_correlation(tmp_path):
    two_port = run_hand(tmp_path, COUPLED)
    omega = 2 * np.pi * two_port.freq
    r, c, gm, rd = 1e3, 50e-15, 40e-3, 500.0
    z = r / (1 + 1j * omega * r * c)
    vx2 = np.abs(z) ** 2 * KT4 / r
    s11 = (omega * c) ** 2 * vx2
    s22 = gm ** 2 * vx2 + KT4 / rd
    s12 = -1j * omega * c * gm * vx2
    assert np.allclose(two_port.s11, s11, rtol=1e-5)
    assert np.allclose(two_port.s22, s22, rtol=1e-5)
    assert np.allclose(two_port.s12, s12, rtol=0, atol=1e-4 * np.sqrt(s11 * s22))
    assert np.allclose(two_port.y21, gm * 1j * omega * r * c / (1 + 1j * omega * r * c), rtol=1e-6)
    assert np.allclose(two_port.y11, 1j * omega * c / (1 + 1j * omega * r * c), rtol=1e-6)


def test_cross_spectrum_known_answer():
    freq = np.array([4e9])
    drain, gate, cross = 2.0, 0.5, 0.3 - 0.4j  # cross = mean of i_gate conj(i_drain)
    a_b = np.conj(cross)  # the sense outputs carry -i_drain and -i_gate
    gain, inductance = 3.0, 1e-9
    reactance = 2 * np.pi * 4e9 * inductance
    total = drain + gain ** 2 * gate + 2 * gain * a_b.real
    turned = drain + reactance ** 2 * gate + 2 * np.real(a_b * np.conj(1j * reactance))
    assert cross_spectrum(freq, drain, gate, total, turned, gain, inductance)[0] == pytest.approx(cross)


# FILES
@pytest.fixture
def coupled_run(tmp_path):
    values = run_deck(HAND_DECK.format(network=COUPLED, include=INCLUDE), tmp_path, "hand")
    return tmp_path, values


@pytest.mark.parametrize("name", ["ac", "output", "drain", "gate", "sum", "quad"])
def test_missing_file_fails(coupled_run, name):
    folder, values = coupled_run
    (folder / f"two_port_{name}.txt").unlink()
    with pytest.raises(InputError, match="cannot read"):
        read_two_port(folder, values)


def test_missing_sense_constant_fails(coupled_run):
    folder, values = coupled_run
    del values["sense_l"]
    with pytest.raises(InputError, match="sense_l"):
        read_two_port(folder, values)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_garbled_files_fail(coupled_run):
    folder, values = coupled_run
    edit(folder / "two_port_ac.txt", "y21_im", "y22_im")
    with pytest.raises(InputError, match="y21_im"):
        read_two_port(folder, values)


def test_other_frequencies_fail(coupled_run):
    folder, values = coupled_run
    path = folder / "two_port_gate.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(InputError, match="frequencies"):
        read_two_port(folder, values)


def test_sum_from_another_run_fails(coupled_run):
    folder, values = coupled_run
    path = folder / "two_port_sum.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[1] = f"{float(fields[1]) * 3:.10e}"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match="correlate above 1"):
        read_two_port(folder, values)


# M1 FROM ITS RUN
PROBES = {
    "xm1_w": 160e-6, "xm1_l": 0.13e-6, "xm1_nf": 100.0, "xm1_mult": 1.0,
    "copy_w": 160e-6, "copy_l": 0.13e-6, "copy_nf": 100.0, "copy_mult": 1.0,
    "ids": 4.86e-3, "gm": 0.0426, "cgs": 50e-15, "cgg": 20e-15, "cgsol": 20e-15, "cgdol": 10e-15,
}


def test_copy_with_another_size_fails():
    with pytest.raises(InputError, match="nf"):
        check_copy(dict(PROBES, copy_nf=1.0))


def test_copy_left_at_its_placeholder_fails():
    with pytest.raises(InputError, match="copy_w"):
        check_copy({key: value for key, value in PROBES.items() if key != "copy_w"})


def test_m1_values_from_the_coupled_case(coupled_run):
    # The hand network has 50 fF of gate capacitance near 4 GHz, all of it "intrinsic" here.
    folder, values = coupled_run
    two_port = read_two_port(folder, values)
    total = np.interp(4e9, two_port.freq, two_port.y11.imag / (2 * np.pi * two_port.freq))
    probes = dict(PROBES, cgs=50e-15, cgg=total, cgsol=0.0, cgdol=0.0)
    device = m1_device(two_port, probes)

    omega = 2 * np.pi * two_port.freq
    assert np.allclose(device.en2, two_port.s22 / np.abs(two_port.y21) ** 2)
    rho = two_port.s12 / np.sqrt(two_port.s11 * two_port.s22)
    assert np.allclose(np.abs(device.correlation), np.abs(rho))
    ratio = 5 * two_port.s11 * np.abs(two_port.y21) ** 2 / (two_port.s22 * (omega * 50e-15) ** 2)
    assert np.allclose(device.delta_over_gamma, ratio)

    figures = device_figures(device, 300.15)
    spot = np.interp(4e9, two_port.freq, two_port.s22)
    gm = np.interp(4e9, two_port.freq, np.abs(two_port.y21))
    assert figures["m1_gamma"] == pytest.approx(spot / (KT4 * gm), rel=1e-3)
    assert figures["m1_cgs_ff"] == pytest.approx(50.0)


def test_gate_capacitance_beyond_intrinsic_and_overlap_fails(coupled_run):
    folder, values = coupled_run
    two_port = read_two_port(folder, values)
    with pytest.raises(InputError, match="intrinsic"):
        m1_device(two_port, dict(PROBES, cgg=10e-15, cgsol=0.0, cgdol=0.0))


def test_device_that_is_off_fails(coupled_run):
    folder, values = coupled_run
    with pytest.raises(InputError, match="not on"):
        m1_device(read_two_port(folder, values), dict(PROBES, ids=0.0))


def test_long_channel_values_read_back():
    # A two-port built from gamma 2/3, delta 4/3 and c = j0.395 (gm = gd0)
    # must read back delta/gamma 2 and the model's correlation 0.395.
    from witness_pulse.device import TwoPort, device_from_two_port

    freq = np.linspace(3.1e9, 5e9, 20)
    omega = 2 * np.pi * freq
    gm, cgs = 0.04, 60e-15
    s22 = KT4 * 2 / 3 * gm * np.ones_like(freq)
    s11 = KT4 * 4 / 3 * (omega * cgs) ** 2 / (5 * gm)
    s12 = 0.395j * np.sqrt(s11 * s22)
    device = device_from_two_port(TwoPort(freq, 1j * omega * cgs, gm * np.ones_like(freq, dtype=complex), s11, s22, s12), cgs)
    assert np.allclose(device.delta_over_gamma, 2.0)
    assert np.allclose(device.correlation, 0.395)
    assert math.isclose(device_figures(device, 300.15)["m1_gamma"], 2 / 3, rel_tol=1e-9)


# CASCODE
def common_gate(freq, gm, noise):
    """A common-gate device whose channel noise runs from drain to source, so its port currents are opposite."""
    ones = np.ones_like(freq)
    return TwoPort(freq, gm * ones + 0j, -gm * ones + 0j, noise * ones, noise * ones, -noise * ones + 0j, 0j * ones)


def input_device(freq, gm):
    ones = np.ones_like(freq)
    return TwoPort(freq, 0j * ones, gm * ones + 0j, ones, ones, 0j * ones, 0j * ones)


def test_cascode_passes_what_its_source_node_does_not_take():
    freq = np.linspace(3.1e9, 5e9, 20)
    omega = 2 * np.pi * freq
    alpha = cascode_gain(input_device(freq, 0.045), common_gate(freq, 0.055, 1e-22), 300e-15)
    assert np.allclose(alpha, 0.055 / (0.055 + 1j * omega * 300e-15), rtol=1e-12)


def test_cascode_noise_grows_with_its_source_capacitance():
    # the classic result: M2's channel noise reaches d2 as i omega C / (gm2 + j omega C)
    freq = np.linspace(3.1e9, 5e9, 20)
    omega = 2 * np.pi * freq
    gm1, gm2, noise, capacitance = 0.045, 0.055, 1e-22, 300e-15
    en2 = cascode_noise(input_device(freq, gm1), common_gate(freq, gm2, noise), capacitance)
    assert np.allclose(en2, noise * (omega * capacitance / gm2) ** 2 / gm1 ** 2, rtol=1e-9)
    assert np.allclose(cascode_noise(input_device(freq, gm1), common_gate(freq, gm2, noise), 0.0), 0.0, atol=1e-30)


def test_load_current_is_referred_through_both_devices():
    freq = np.linspace(3.1e9, 5e9, 20)
    en2 = drain_current_noise(input_device(freq, 0.045), common_gate(freq, 0.055, 1e-22), 0.0, 1.6e-22)
    assert np.allclose(en2, 1.6e-22 / 0.045 ** 2, rtol=1e-12)


def test_cascode_on_another_sweep_fails():
    with pytest.raises(InputError, match="sweep"):
        cascode_gain(input_device(np.linspace(3.1e9, 5e9, 20), 0.045), common_gate(np.linspace(3e9, 5e9, 20), 0.055, 1e-22), 0.0)


# FOLLOWER
def test_follower_noise_solves_the_node_equations():
    # The gate node and the output node solved directly: a Norton drive at
    # sfg behind yb, the follower's two-port, and a load yl at the output.
    freq = np.linspace(3.1e9, 5e9, 20)
    omega = 2 * np.pi * freq
    y11, y12 = 1j * omega * 40e-15, -1j * omega * 90e-15
    y21, y22 = -(0.03 + 1j * omega * 90e-15), 0.034 + 1j * omega * 120e-15
    s11, s22 = 2e-25 * np.ones(20), 6e-22 * np.ones(20)
    s12 = 0.3j * np.sqrt(s11 * s22)
    yb, yl = 0.012 + 1j * omega * 0.5e-12, 1j * omega * 180e-15
    follower = TwoPort(freq, y11, y21, s11, s22, s12, y22, y12)

    power, signal, node, out_gain = [], [], [], []
    for k in range(20):
        matrix = np.array([[yb[k] + y11[k], y12[k]], [y21[k], y22[k] + yl[k]]])
        drive = np.linalg.solve(matrix, [1.0, 0.0])
        gate_part = np.linalg.solve(matrix, [-1.0, 0.0])[1]
        drain_part = np.linalg.solve(matrix, [0.0, -1.0])[1]
        power.append(abs(gate_part) ** 2 * s11[k] + abs(drain_part) ** 2 * s22[k] + 2 * (gate_part * np.conj(drain_part) * s12[k]).real)
        signal.append(drive[1])
        node.append(1 / drive[0])
        out_gain.append(drive[1] / drive[0])
    sfg_gain = 3.0
    # a unit gate voltage of M1 gives sfg_gain at sfg, so the output noise over the output per gate volt
    expected = np.array(power) / (np.abs(np.array(signal)) * np.abs(np.array(node)) * sfg_gain) ** 2
    assert np.allclose(follower_noise(follower, np.array(node), np.array(out_gain), sfg_gain), expected, rtol=1e-9)


def test_follower_with_an_ideal_drive_is_its_output_noise_over_gm():
    freq = np.linspace(3.1e9, 5e9, 20)
    ones = np.ones(20)
    follower = TwoPort(freq, 0j * ones, 0.03 * ones + 0j, 0 * ones, 6e-22 * ones, 0j * ones, 0.03 * ones + 0j, 0j * ones)
    en2 = follower_noise(follower, 1e6 * ones + 0j, 0.5 * ones + 0j, 2.0)
    assert np.allclose(en2, 6e-22 / 0.03 ** 2 / 2.0 ** 2, rtol=1e-9)


def test_follower_without_reverse_admittance_fails():
    freq = np.linspace(3.1e9, 5e9, 20)
    ones = np.ones(20)
    follower = TwoPort(freq, 0j * ones, 0.03 * ones + 0j, ones, ones, 0j * ones, ones + 0j)
    with pytest.raises(InputError, match="reverse"):
        follower_noise(follower, ones + 0j, ones + 0j, 1.0)
