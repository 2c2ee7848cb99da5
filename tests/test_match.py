import dataclasses
import math

import numpy as np
import pytest

from witness_pulse.constants import BOLTZMANN, T0
from witness_pulse.device import TwoPort, device_from_two_port
from witness_pulse.match import BAND, Core, Device, Network, Rest, best_match, coil_flatness, flatness, gain, noise_factor, noise_terms, pulse_shares, pulse_weighted
from witness_pulse.readers import InputError

FREQ = np.linspace(3.1e9, 5e9, 39)
GRID = np.linspace(*BAND, 20)


def flat_device(en2, delta_over_gamma=0.0, correlation=0.0, cgs=62e-15, gm=0.043):
    ones = np.ones_like(GRID)
    return Device(GRID, en2 * ones, delta_over_gamma * ones, correlation * ones.astype(complex), cgs, gm * ones)


def flat_rest(load=0.0, cascode=0.0, follower=0.0):
    ones = np.ones_like(GRID)
    return Rest(GRID, load * ones, cascode * ones, follower * ones)


# Values near the amplifier's at tt: Cgs 0.33 pF, M1's drain noise 0.57 nV/rtHz
# at the gate, load 0.30, cascode 0.12 and follower 0.25 nV/rtHz.
M1 = flat_device((0.57e-9) ** 2, 2.9, 0.38)
REST = flat_rest((0.30e-9) ** 2, (0.12e-9) ** 2, (0.25e-9) ** 2)
CORE = Core(cgs=0.33e-12, gin=0.7e-3, rest=REST, rg=19e3, device=M1, miller=0.12e-12, miller_g=0.6e-3, gain_gate=2.1)
NET = Network(la=3e-9, cb=0.42e-12, cdc=3e-12)


def quiet_core():
    return Core(cgs=0.3e-12, gin=0.0, rest=flat_rest(), rg=1e30, device=flat_device(0.0))


def lossless(net):
    return dataclasses.replace(net, coil_q=1e12)


def source_impedance(net):
    omega = 2 * np.pi * FREQ
    return net.rs + 1j * omega * net.la + 1 / (1j * omega * net.cdc)


# NOISE FACTOR
def test_noiseless_core_and_coil_give_one():
    factor = noise_factor(FREQ, quiet_core(), lossless(NET))
    assert np.allclose(factor, 1.0, atol=1e-12)


def test_coil_loss_adds_its_own_share():
    # Q of 10 at 4 GHz on 3 nH is 7.54 ohm; at 300.15 K against 50 ohm at 290 K
    net = dataclasses.replace(NET, la=3e-9)
    factor = noise_factor(FREQ, quiet_core(), net)
    expected = 1 + (2 * math.pi * 4e9 * 3e-9 / 10) * 300.15 / (50 * T0)
    assert np.allclose(factor, expected, rtol=1e-9)


@pytest.mark.parametrize("part", Rest.PARTS)
def test_drain_noise_of_the_rest_sees_the_whole_gate(part):
    core = dataclasses.replace(quiet_core(), rest=flat_rest(**{part: 1e-18}), miller=0.1e-12)
    net = lossless(NET)
    expected = 1 + 1e-18 * np.abs(1 + source_impedance(net) * 2j * np.pi * FREQ * net.cb) ** 2 / (4 * BOLTZMANN * T0 * net.rs)
    assert np.allclose(noise_factor(FREQ, core, net), expected, rtol=1e-9)


def test_rest_follows_its_block_runs_over_frequency():
    # a part that rises fourfold across the band is read at each frequency
    rising = Rest(GRID, np.linspace(1e-19, 4e-19, GRID.size), np.zeros_like(GRID), np.zeros_like(GRID))
    core = dataclasses.replace(quiet_core(), rest=rising)
    net = lossless(Network(la=0.0, cb=1e-18, cdc=1e3))
    expected = 1 + np.interp(FREQ, GRID, rising.load) / (4 * BOLTZMANN * T0 * net.rs)
    assert np.allclose(noise_factor(FREQ, core, net), expected, rtol=1e-6)


def test_twice_the_load_noise_moves_fp_by_its_share():
    # F_p's slope against a term is its share over the term itself
    doubled = dataclasses.replace(CORE, rest=flat_rest((0.30e-9) ** 2 * 2, (0.12e-9) ** 2, (0.25e-9) ** 2))
    share = pulse_shares(CORE, NET)["load"]
    rise = pulse_weighted(doubled, NET) - pulse_weighted(CORE, NET)
    assert rise == pytest.approx(share, rel=0.05)
    assert 0.05 < share < 0.5


def test_m1_drain_noise_sees_the_gate_without_miller():
    # M1's own drain voltage drives the Miller part, so it drops out of M1's term
    core = dataclasses.replace(quiet_core(), device=flat_device(1e-18), miller=0.1e-12)
    net = lossless(NET)
    held = 2j * np.pi * FREQ * (net.cb - 0.1e-12)
    expected = 1 + 1e-18 * np.abs(1 + source_impedance(net) * held) ** 2 / (4 * BOLTZMANN * T0 * net.rs)
    assert np.allclose(noise_factor(FREQ, core, net), expected, rtol=1e-9)


def test_two_port_noise_reaches_the_source_as_circuit_theory_says():
    # Equivalent input noise of a two-port, e_n (1 + Zs Y) - Zs i_gate with
    # e_n = i_drain / y21, for a complex correlation and a turned y21.
    s11, s22 = 5e-25 * np.ones_like(GRID), 6e-22 * np.ones_like(GRID)
    s12 = (0.1 + 0.35j) * np.sqrt(s11 * s22)
    y21 = 0.043 * np.exp(-0.2j) * np.ones_like(GRID)
    two_port = TwoPort(GRID, 1j * 2 * np.pi * GRID * 0.2e-12, y21, s11, s22, s12)
    device = device_from_two_port(two_port, 62e-15)
    core = Core(cgs=0.3e-12, gin=0.0, rest=flat_rest(), rg=1e30, device=device)
    net = lossless(NET)

    omega = 2 * np.pi * GRID
    zs = net.rs + 1j * omega * net.la + 1 / (1j * omega * net.cdc)
    a = (1 + zs * 1j * omega * net.cb) / y21[0]
    power = np.abs(a) ** 2 * s22[0] + np.abs(zs) ** 2 * s11[0] - 2 * np.real(a * np.conj(zs) * np.conj(s12[0]))
    expected = 1 + power / (4 * BOLTZMANN * T0 * net.rs)
    assert np.allclose(noise_factor(GRID, core, net), expected, rtol=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_full_correlation_moves_the_gate_capacitance(sign):
    # With |c| = 1 the gate noise is all correlated and acts as a shift of
    # kappa cgs = sqrt(delta/gamma / 5) cgs off the gate capacitance.
    en2, ratio, cgs = 1e-18, 2.9, 62e-15
    correlated = dataclasses.replace(quiet_core(), device=flat_device(en2, ratio, sign, cgs))
    plain = dataclasses.replace(quiet_core(), device=flat_device(en2))
    net = lossless(NET)
    shifted = dataclasses.replace(net, cb=net.cb - sign * math.sqrt(ratio / 5) * cgs)
    assert np.allclose(noise_factor(FREQ, correlated, net), noise_factor(FREQ, plain, shifted), rtol=1e-9)


def test_gate_noise_raises_the_factor():
    without = dataclasses.replace(CORE, device=flat_device((0.57e-9) ** 2, 0.0, 0.0))
    assert pulse_weighted(CORE, NET) > pulse_weighted(without, NET)


def test_rest_outside_its_sweep_fails():
    narrow = dataclasses.replace(REST, freq=np.linspace(3.5e9, 5e9, 20))
    with pytest.raises(InputError, match="span"):
        noise_factor(FREQ, dataclasses.replace(CORE, rest=narrow), NET)


def test_shares_add_up_to_fp():
    shares = pulse_shares(CORE, NET)
    assert sum(shares.values()) == pytest.approx(pulse_weighted(CORE, NET), rel=1e-9)
    assert shares["attenuator"] == 0.0
    assert all(shares[name] > 0 for name in ["coil", "m1_drain", "rg", "load", "cascode", "follower"])


def test_coil_share_of_a_quiet_core_is_its_own_factor():
    # source and coil alone give F = 1 + Rcoil T / (Rs T0) at every frequency
    shares = pulse_shares(quiet_core(), NET)
    expected = (2 * math.pi * 4e9 * 3e-9 / 10) * 300.15 / (50 * T0)
    assert shares["source"] == pytest.approx(1.0, rel=1e-9)
    assert shares["coil"] == pytest.approx(expected, rel=1e-9)


def test_terms_add_up_to_the_factor():
    terms = noise_terms(FREQ, CORE, NET)
    assert np.allclose(sum(terms.values()) / terms["source"], noise_factor(FREQ, CORE, NET), rtol=1e-12)


def test_device_outside_its_sweep_fails():
    narrow = dataclasses.replace(M1, freq=np.linspace(3.5e9, 5e9, 20))
    with pytest.raises(InputError, match="span"):
        noise_factor(FREQ, dataclasses.replace(CORE, device=narrow), NET)


def test_shunt_on_rf_in_adds_noise():
    lossy = dataclasses.replace(NET, g_rf=2e-3)
    assert pulse_weighted(CORE, lossy) > pulse_weighted(CORE, NET)


# GAIN
def test_gain_without_network_is_twice_the_gate_gain():
    core = dataclasses.replace(quiet_core(), gain_gate=3.0)
    net = Network(la=0.0, cb=1e-18, cdc=1e3, rs=50.0, coil_q=1e12)
    assert np.allclose(gain(FREQ, core, net), 6.0, rtol=1e-6)


def test_series_resonance_steps_the_gate_up():
    core = dataclasses.replace(quiet_core(), gain_gate=1.0)
    net = lossless(Network(la=3e-9, cb=0.42e-12, cdc=1e3))
    f0 = 1 / (2 * math.pi * math.sqrt(net.la * net.cb))
    q = 1 / (2 * math.pi * f0 * net.rs * net.cb)
    assert gain(np.array([f0]), core, net)[0] == pytest.approx(2 * q, rel=1e-6)


# MINIMISER
def test_best_match_keeps_its_bounds_and_beats_its_neighbours():
    best, fp = best_match(CORE, NET)
    assert best.la >= 0 and best.cb >= CORE.cgs
    assert fp == pytest.approx(pulse_weighted(CORE, best))
    for la_scale, cb_scale in [(1.1, 1.0), (0.9, 1.0), (1.0, 1.1), (1.0, 0.95)]:
        moved = dataclasses.replace(best, la=best.la * la_scale, cb=max(best.cb * cb_scale, CORE.cgs))
        assert pulse_weighted(CORE, moved) >= fp


def test_best_match_sits_on_cgs_when_the_gate_should_be_small():
    # a large Cgs leaves no room for a gate MIM at the optimum
    core = dataclasses.replace(CORE, cgs=0.6e-12)
    best, _ = best_match(core, NET)
    assert best.cb == pytest.approx(core.cgs, rel=1e-6)


def test_lower_pulse_peak_moves_the_optimum_coil_up():
    low, _ = best_match(CORE, NET, f_peak=3.5e9)
    high, _ = best_match(CORE, NET, f_peak=4.5e9)
    assert low.la > high.la


# FLATNESS
def flat_network():
    return lossless(Network(la=0.0, cb=1e-18, cdc=1e3))


def test_flat_gain_has_no_flatness():
    assert flatness(dataclasses.replace(quiet_core(), gain_gate=3.0), flat_network()) == pytest.approx(0.0, abs=1e-9)


def test_flatness_reads_the_core_gain_over_the_band():
    # 2 dB per GHz about 4 GHz: 2 dB up at 5 GHz, 1.8 dB down at 3.1 GHz
    level = 2.0 * (GRID - 4e9) / 1e9
    core = dataclasses.replace(quiet_core(), gain_freq=GRID, gain_band=10 ** (level / 20))
    assert flatness(core, flat_network()) == pytest.approx(2.0, rel=1e-6)
    assert gain(np.array([4e9]), core, flat_network())[0] == pytest.approx(2.0, rel=1e-6)


def test_core_gain_outside_its_sweep_fails():
    core = dataclasses.replace(quiet_core(), gain_freq=np.linspace(3.5e9, 5e9, 20), gain_band=np.ones(20))
    with pytest.raises(InputError, match="span"):
        flatness(core, flat_network())


def test_coil_flatness_is_the_worse_of_la_off_either_way():
    low = flatness(CORE, dataclasses.replace(NET, la=NET.la * 0.95))
    high = flatness(CORE, dataclasses.replace(NET, la=NET.la * 1.05))
    assert coil_flatness(CORE, NET) == pytest.approx(max(low, high))
    assert low != pytest.approx(high, rel=1e-3)


def test_flatness_limit_pulls_the_coil_down():
    free, fp_free = best_match(CORE, NET)
    limit = coil_flatness(CORE, free) - 0.3
    held, fp_held = best_match(CORE, NET, flatness_limit=limit)
    assert coil_flatness(CORE, held) <= limit + 1e-6
    assert held.la < free.la
    assert fp_free <= fp_held < fp_free * 1.1


def test_loose_flatness_limit_keeps_the_free_minimum():
    free, fp_free = best_match(CORE, NET)
    held, fp_held = best_match(CORE, NET, flatness_limit=coil_flatness(CORE, free) + 1.0)
    assert (held.la, held.cb, fp_held) == (free.la, free.cb, fp_free)


def test_unreachable_flatness_fails():
    with pytest.raises(RuntimeError, match="flatness"):
        best_match(CORE, NET, flatness_limit=0.01)
