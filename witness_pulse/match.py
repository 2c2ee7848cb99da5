import dataclasses

import numpy as np
from scipy import optimize

from .constants import BOLTZMANN, T0
from .pulse import pulse_weighted_factor
from .readers import InputError

BAND = (3.1e9, 5e9)
SPOT = 4e9  # Hz, frequency of the core view


@dataclasses.dataclass
class Device:
    """M1 alone from a two-port run at its operating point, one value per frequency.

    en2 is its drain noise referred to its gate, and the gate noise is
    delta_over_gamma en2 (omega cgs)^2 / 5 with the intrinsic cgs, as in the
    long-channel form but with the device's own ratio and correlation.
    """

    freq: np.ndarray
    en2: np.ndarray               # V^2/Hz
    delta_over_gamma: np.ndarray
    correlation: np.ndarray       # complex, 0.395 for a long channel
    cgs: float                    # intrinsic gate-source capacitance, no overlap (F)
    gm: np.ndarray                # magnitude of y21 (S)

    def at(self, freq):
        """en2, delta_over_gamma and correlation interpolated at freq, which must lie inside the device's sweep."""
        freq = np.asarray(freq, dtype=float)
        if freq.min() < self.freq[0] * (1 - 1e-9) or freq.max() > self.freq[-1] * (1 + 1e-9):
            raise InputError(f"M1 values span {self.freq[0]:g} to {self.freq[-1]:g} Hz, asked for {freq.min():g} to {freq.max():g} Hz")

        def line(values):
            return np.interp(freq, self.freq, values.real) + 1j * np.interp(freq, self.freq, values.imag)

        return line(self.en2).real, line(self.delta_over_gamma).real, line(self.correlation)


@dataclasses.dataclass
class Core:
    """The amplifier seen from its gate, with values taken from transistor runs at one corner."""

    cgs: float             # gate capacitance of the core without its gate MIM (F)
    gin: float             # real part of the gate admittance at 4 GHz less 1/rg (S), noiseless feedback loss
    en2: float             # all drain-side noise referred to the gate with the gate shorted, at 4 GHz (V^2/Hz)
    rg: float              # gate bias resistor (ohm)
    device: Device         # M1 alone
    miller: float = 0.0    # part of cgs that M1's drain voltage feeds back (F)
    miller_g: float = 0.0  # part of gin that M1's drain voltage feeds back, at 4 GHz (S)
    gain_gate: float = 1.0  # output over gate voltage at 4 GHz
    temp_k: float = 300.15
    wiring: float = 0.0     # part of cgs that is drawn wiring on the gate (F)

    def rest_en2(self):
        """Drain-side noise at the gate other than M1's own (load, cascode, follower), at 4 GHz."""
        own, _, _ = self.device.at([SPOT])
        return self.en2 - own[0]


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


def gate_admittance(freq, core, net, cap, gin=None):
    omega = 2 * np.pi * freq
    loss = core.gin if gin is None else gin
    return 1j * omega * cap + loss * (freq / SPOT) ** 2 + 1 / core.rg


def noise_factor(freq, core, net):
    """Spot noise factor of source, rf_in shunt, L-match and core; source at 290 K."""
    omega = 2 * np.pi * freq
    kt = 4 * BOLTZMANN * core.temp_k

    # source as seen past the rf_in shunt
    y_rf = rf_admittance(freq, net)
    lift = 1 + net.rs * y_rf
    zsa = net.rs / lift + series_impedance(freq, net)

    # M1's drain noise, with the part of its gate noise correlated to it
    # The Miller part of the gate admittance is M1's own drain voltage fed
    # back, which M1's drain noise drives as well, so this term sees the gate
    # with M1's drain held.
    en2, delta_over_gamma, correlation = core.device.at(freq)
    channel = core.device.cgs
    kappa = correlation * np.sqrt(delta_over_gamma / 5)
    held = gate_admittance(freq, core, net, net.cb - core.miller - kappa * channel, core.gin - core.miller_g)
    drain = en2 * np.abs(1 + zsa * held) ** 2

    # load, cascode and follower, uncorrelated and without induced gate noise
    rest = core.rest_en2() * np.abs(1 + zsa * gate_admittance(freq, core, net, net.cb)) ** 2

    # uncorrelated gate noise on the intrinsic channel capacitance
    induced = delta_over_gamma * en2 * (omega * channel) ** 2 / 5 * (1 - np.abs(correlation) ** 2)
    gate = (induced + kt / core.rg) * np.abs(zsa) ** 2

    coil = kt * coil_resistance(net) * np.ones_like(freq)
    shunt = kt * y_rf.real * net.rs ** 2
    source = 4 * BOLTZMANN * T0 * net.rs
    return (source + shunt + np.abs(lift) ** 2 * (coil + gate + drain + rest)) / source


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
