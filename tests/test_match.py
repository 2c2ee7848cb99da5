import dataclasses
import math

import numpy as np
import pytest

from witness_pulse.constants import BOLTZMANN, T0
from witness_pulse.match import Core, Network, best_match, gain, noise_factor, pulse_weighted

FREQ = np.linspace(3.1e9, 5e9, 39)

# Values near the amplifier's at tt: Cgs 0.33 pF, drain noise 0.76 nV/rtHz at the gate.
CORE = Core(cgs=0.33e-12, gin=0.7e-3, en2=(0.76e-9) ** 2, rg=19e3, gain_gate=2.1)
NET = Network(la=3e-9, cb=0.42e-12, cdc=3e-12)


def quiet_core():
    return Core(cgs=0.3e-12, gin=0.0, en2=0.0, rg=1e30, delta_over_gamma=0.0)


def lossless(net):
    return dataclasses.replace(net, coil_q=1e12)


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


def test_drain_noise_alone_follows_the_gate_transfer():
    core = dataclasses.replace(quiet_core(), en2=1e-18, correlation=0.0)
    net = lossless(NET)
    omega = 2 * np.pi * FREQ
    zsa = net.rs + 1j * omega * net.la + 1 / (1j * omega * net.cdc)
    expected = 1 + 1e-18 * np.abs(1 + zsa * 1j * omega * net.cb) ** 2 / (4 * BOLTZMANN * T0 * net.rs)
    assert np.allclose(noise_factor(FREQ, core, net), expected, rtol=1e-9)


def test_correlation_lowers_the_factor():
    plain = dataclasses.replace(CORE, correlation=0.0)
    assert pulse_weighted(CORE, NET) < pulse_weighted(plain, NET)


def test_gate_noise_raises_the_factor():
    without = dataclasses.replace(CORE, delta_over_gamma=0.0)
    assert pulse_weighted(CORE, NET) > pulse_weighted(without, NET)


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
    # a large intrinsic Cgs leaves no room for a gate MIM at the optimum
    core = dataclasses.replace(CORE, cgs=0.6e-12)
    best, _ = best_match(core, NET)
    assert best.cb == pytest.approx(core.cgs, rel=1e-6)


def test_lower_pulse_peak_moves_the_optimum_coil_up():
    low, _ = best_match(CORE, NET, f_peak=3.5e9)
    high, _ = best_match(CORE, NET, f_peak=4.5e9)
    assert low.la > high.la

