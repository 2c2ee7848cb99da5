import dataclasses

import numpy as np
from scipy import optimize

from .constants import BOLTZMANN, T0
from .pulse import pulse_weighted_factor

LONG_CHANNEL_DELTA_OVER_GAMMA = 2.0
LONG_CHANNEL_CORRELATION = 0.395
BAND = (3.1e9, 5e9)


@dataclasses.dataclass
class Core:
    """The amplifier seen from its gate, with values taken from a transistor run at one corner."""

    cgs: float             # gate capacitance of the core without its gate MIM (F)
    gin: float             # real part of the gate admittance at 4 GHz (S), noiseless feedback loss
    en2: float             # drain-side noise referred to the gate with the gate shorted (V^2/Hz)
    rg: float              # gate bias resistor (ohm)
    gain_gate: float = 1.0  # output over gate voltage at 4 GHz
    temp_k: float = 300.15
    delta_over_gamma: float = LONG_CHANNEL_DELTA_OVER_GAMMA
    correlation: float = LONG_CHANNEL_CORRELATION
    wiring: float = 0.0     # part of cgs that is drawn wiring and makes no induced gate noise (F)


@dataclasses.dataclass
class Network:
    la: float                 # series coil (H)
    cb: float                 # total shunt capacitance at the gate (F)
    cdc: float = 3e-12        # input DC block (F)
    g_rf: float = 0.0         # shunt conductance on rf_in at 4 GHz, test path off (S)
    c_rf: float = 0.0         # shunt capacitance on rf_in (F)
    rs: float = 50.0
    coil_q: float = 10.0
    coil_q_freq: float = 4e9


def coil_resistance(net):
    return 2 * np.pi * net.coil_q_freq * net.la / net.coil_q


def series_impedance(freq, net):
    omega = 2 * np.pi * freq
    return coil_resistance(net) + 1j * omega * net.la + 1 / (1j * omega * net.cdc)


def rf_admittance(freq, net):
    # the off branch is a resistor behind a capacitor, so its loss rises as f^2
    return net.g_rf * (freq / 4e9) ** 2 + 1j * 2 * np.pi * freq * net.c_rf


def gate_admittance(freq, core, net, cap):
    omega = 2 * np.pi * freq
    return 1j * omega * cap + core.gin * (freq / 4e9) ** 2 + 1 / core.rg


def noise_factor(freq, core, net):
    """Spot noise factor of source, rf_in shunt, L-match and core; source at 290 K."""
    omega = 2 * np.pi * freq
    kt = 4 * BOLTZMANN * core.temp_k

    # source as seen past the rf_in shunt
    y_rf = rf_admittance(freq, net)
    lift = 1 + net.rs * y_rf
    zsa = net.rs / lift + series_impedance(freq, net)

    # drain noise, with the part of the gate noise correlated to it
    channel = core.cgs - core.wiring
    gamma_ratio = np.sqrt(core.delta_over_gamma / 5)
    kappa = core.correlation * gamma_ratio
    yb = gate_admittance(freq, core, net, net.cb - kappa * channel)
    drain = core.en2 * np.abs(1 + zsa * yb) ** 2

    # uncorrelated gate noise, with delta = (delta/gamma) gamma and 4kT gamma / gm = en2
    induced = core.delta_over_gamma * core.en2 * (omega * channel) ** 2 / 5 * (1 - core.correlation ** 2)
    gate = (induced + kt / core.rg) * np.abs(zsa) ** 2

    coil = kt * coil_resistance(net) * np.ones_like(freq)
    shunt = kt * y_rf.real * net.rs ** 2
    source = 4 * BOLTZMANN * T0 * net.rs
    return (source + shunt + np.abs(lift) ** 2 * (coil + gate + drain)) / source


def gain(freq, core, net):
    """Output over half the source's open-circuit voltage."""
    lift = 1 + net.rs * rf_admittance(freq, net)
    zsa = net.rs / lift + series_impedance(freq, net)
    yb = gate_admittance(freq, core, net, net.cb)
    return np.abs(2 / lift / (1 + zsa * yb)) * core.gain_gate


def pulse_weighted(core, net, f_peak=4e9, points=191):
    freq = np.linspace(*BAND, points)
    return pulse_weighted_factor(freq, noise_factor(freq, core, net), f_peak, *BAND)


def best_match(core, net, f_peak=4e9):
    """La and Cb that minimise F_p with La >= 0 and Cb >= Cgs, the rest of the network kept."""

    def trial(x):
        return dataclasses.replace(net, la=x[0] * 1e-9, cb=x[1] * 1e-12)

    start = [max(net.la * 1e9, 0.5), max(net.cb, core.cgs) * 1e12]
    bounds = [(0.0, 20.0), (core.cgs * 1e12, 10.0)]
    found = optimize.minimize(lambda x: pulse_weighted(core, trial(x), f_peak), start, bounds=bounds, method="L-BFGS-B")
    if not found.success:
        raise RuntimeError(f"match search did not converge: {found.message}")
    return trial(found.x), found.fun
