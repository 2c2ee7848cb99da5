import dataclasses

import numpy as np
from scipy import optimize

from .constants import BOLTZMANN, T0
from .pulse import pulse_spectrum, pulse_weighted_factor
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


def interpolate(grid, values, freq, what):
    freq = np.asarray(freq, dtype=float)
    if freq.min() < grid[0] * (1 - 1e-9) or freq.max() > grid[-1] * (1 + 1e-9):
        raise InputError(f"{what} values span {grid[0]:g} to {grid[-1]:g} Hz, asked for {freq.min():g} to {freq.max():g} Hz")
    return np.interp(freq, grid, values)


@dataclasses.dataclass
class Rest:
    """Drain-side noise at the gate other than M1's own, from block runs, one value per frequency (V^2/Hz).

    Each part is referred to M1's gate with the gate held, as M1's own drain
    noise is.
    """

    freq: np.ndarray
    load: np.ndarray       # RL and Lpk
    cascode: np.ndarray    # M2
    follower: np.ndarray   # follower and its sink

    PARTS = ("load", "cascode", "follower")

    def at(self, freq):
        return {name: interpolate(self.freq, getattr(self, name), freq, "block noise") for name in self.PARTS}


@dataclasses.dataclass
class Core:
    """The amplifier seen from its gate, with values taken from transistor runs at one corner."""

    cgs: float             # gate capacitance of the core without its gate MIM (F)
    gin: float             # real part of the gate admittance at 4 GHz less 1/rg (S), noiseless feedback loss
    rest: Rest             # load, cascode and follower noise at the gate
    rg: float              # gate bias resistor (ohm)
    device: Device         # M1 alone
    miller: float = 0.0    # part of cgs that M1's drain voltage feeds back (F)
    miller_g: float = 0.0  # part of gin that M1's drain voltage feeds back, at 4 GHz (S)
    gain_gate: float = 1.0  # output over gate voltage at 4 GHz
    temp_k: float = 300.15
    wiring: float = 0.0     # part of cgs that is drawn wiring on the gate (F)
    gain_freq: np.ndarray = None   # frequencies of gain_band (Hz)
    gain_band: np.ndarray = None   # output over gate voltage across the band, in place of gain_gate

    def rest_en2(self, freq=SPOT):
        """Load, cascode and follower noise at the gate together (V^2/Hz)."""
        return sum(self.rest.at(np.atleast_1d(freq)).values())

    def gate_gain(self, freq):
        if self.gain_band is None:
            return self.gain_gate * np.ones_like(freq)
        return interpolate(self.gain_freq, self.gain_band, freq, "core gain")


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


NOISE_TERMS = ("source", "attenuator", "coil", "m1_drain", "m1_gate", "rg", "load", "cascode", "follower")


def noise_terms(freq, core, net):
    """Noise of each part at the source's port, in units of 4kTR of a resistor (V^2/Hz); source at 290 K."""
    omega = 2 * np.pi * freq
    kt = 4 * BOLTZMANN * core.temp_k

    # source as seen past the rf_in shunt
    y_rf = rf_admittance(freq, net)
    lift = 1 + net.rs * y_rf
    zsa = net.rs / lift + series_impedance(freq, net)
    carried = np.abs(lift) ** 2

    # M1's drain noise, with the part of its gate noise correlated to it
    # The Miller part of the gate admittance is M1's own drain voltage fed
    # back, which M1's drain noise drives as well, so this term sees the gate
    # with M1's drain held.
    en2, delta_over_gamma, correlation = core.device.at(freq)
    channel = core.device.cgs
    kappa = correlation * np.sqrt(delta_over_gamma / 5)
    held = net.cb - core.miller
    held_loss = core.gin - core.miller_g
    alone = en2 * np.abs(1 + zsa * gate_admittance(freq, core, net, held, held_loss)) ** 2
    drain = en2 * np.abs(1 + zsa * gate_admittance(freq, core, net, held - kappa * channel, held_loss)) ** 2

    # uncorrelated gate noise on the intrinsic channel capacitance
    induced = delta_over_gamma * en2 * (omega * channel) ** 2 / 5 * (1 - np.abs(correlation) ** 2)

    # load, cascode and follower, uncorrelated and without induced gate noise
    whole = np.abs(1 + zsa * gate_admittance(freq, core, net, net.cb)) ** 2
    rest = core.rest.at(freq)

    return {
        "source": 4 * BOLTZMANN * T0 * net.rs * np.ones_like(freq),
        "attenuator": kt * y_rf.real * net.rs ** 2,
        "coil": carried * kt * coil_resistance(net),
        "m1_drain": carried * alone,
        "m1_gate": carried * (drain - alone + induced * np.abs(zsa) ** 2),
        "rg": carried * kt / core.rg * np.abs(zsa) ** 2,
        **{name: carried * rest[name] * whole for name in Rest.PARTS},
    }


def noise_factor(freq, core, net):
    """Spot noise factor of source, rf_in shunt, L-match and core; source at 290 K."""
    terms = noise_terms(freq, core, net)
    return sum(terms.values()) / terms["source"]


def gain(freq, core, net):
    """Output over half the source's open-circuit voltage."""
    lift = 1 + net.rs * rf_admittance(freq, net)
    zsa = net.rs / lift + series_impedance(freq, net)
    yb = gate_admittance(freq, core, net, net.cb)
    return np.abs(2 / lift / (1 + zsa * yb)) * core.gate_gain(freq)


def flatness(core, net, points=39):
    """Largest deviation of the gain in dB from its 4 GHz value across the band, on the ac bench's grid."""
    freq = np.linspace(*BAND, points)
    level = 20 * np.log10(gain(freq, core, net))
    centre = np.interp(SPOT, freq, level)
    return float(max(level.max() - centre, centre - level.min()))


def pulse_weighted(core, net, f_peak=4e9, points=191):
    freq = np.linspace(*BAND, points)
    return pulse_weighted_factor(freq, noise_factor(freq, core, net), f_peak, *BAND)


def pulse_shares(core, net, f_peak=4e9, points=191):
    """Part of F_p that each noise term carries; the parts add up to F_p.

    F_p is a weighted harmonic mean of F, so each term is weighted by the
    pulse energy over F squared, which is F_p's slope against F at that
    frequency.
    """
    freq = np.linspace(*BAND, points)
    terms = noise_terms(freq, core, net)
    factor = sum(terms.values()) / terms["source"]
    energy = pulse_spectrum(freq, f_peak) ** 2
    fp = np.trapezoid(energy, freq) / np.trapezoid(energy / factor, freq)
    scale = fp / np.trapezoid(energy / factor, freq)
    return {name: scale * np.trapezoid(energy * value / terms["source"] / factor ** 2, freq) for name, value in terms.items()}


# Flatness allowed to the model's match with La 5 % off either way, against
# 3.0 dB in the flatness row. The room is for wiring resistance, which the
# capacitance-only extraction leaves out and which took a fast, cold corner
# with wcs passives and La 5 % high to 3.02 dB.
FLATNESS_LIMIT = 2.5  # dB
LA_SPREAD = 0.05
LA_STEP = 0.02  # nH
CB_REACH = 0.2  # pF of gate MIM above Cgs searched under the flatness limit


def coil_flatness(core, net):
    """Worse flatness of the match with La 5 % low and 5 % high."""
    return max(flatness(core, dataclasses.replace(net, la=net.la * (1 + sign * LA_SPREAD))) for sign in (-1, 1))


def best_match(core, net, f_peak=4e9, flatness_limit=None):
    """La and Cb that minimise F_p with La >= 0 and Cb >= Cgs, the rest of the network kept.

    With a flatness limit the match must also keep coil_flatness within it.
    """

    def trial(x):
        return dataclasses.replace(net, la=x[0] * 1e-9, cb=x[1] * 1e-12)

    def objective(x):
        return pulse_weighted(core, trial(x), f_peak)

    bounds = [(0.0, 20.0), (core.cgs * 1e12, 10.0)]
    start = [max(net.la * 1e9, 0.5), max(net.cb, core.cgs) * 1e12]
    found = optimize.minimize(objective, start, bounds=bounds, method="L-BFGS-B")
    if not found.success:
        raise RuntimeError(f"match search did not converge: {found.message}")
    if flatness_limit is None or coil_flatness(core, trial(found.x)) <= flatness_limit:
        return trial(found.x), found.fun

    # Flatness is a largest deviation with corners, so the limit is met by
    # stepping La down from the best La at each Cb of a grid. F_p has one
    # minimum in La, so the first La that keeps the limit is the best there.
    def constrained(cb):
        free = optimize.minimize_scalar(lambda la: objective([la, cb]), bounds=(0.5, 20.0), method="bounded").x
        la = free
        while coil_flatness(core, trial([la, cb])) > flatness_limit:
            la -= LA_STEP
            if la < 0.5:
                return None
        if la < free:
            low, high = la, la + LA_STEP
            for _ in range(20):
                middle = (low + high) / 2
                low, high = (middle, high) if coil_flatness(core, trial([middle, cb])) <= flatness_limit else (low, middle)
            la = low
        return [la, cb], objective([la, cb])

    trials = [result for result in map(constrained, np.linspace(bounds[1][0], bounds[1][0] + CB_REACH, 21)) if result]
    if not trials:
        raise RuntimeError(f"no match keeps the flatness within {flatness_limit:g} dB with La {LA_SPREAD:.0%} off")
    x, value = min(trials, key=lambda result: result[1])
    return trial(x), value
