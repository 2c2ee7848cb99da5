import dataclasses
import math
from pathlib import Path

import numpy as np

from .constants import BOLTZMANN
from .match import SPOT, Device
from .readers import InputError, read_columns, require_increasing
from .spice import need

NOISE_FILES = ("drain", "gate", "sum", "quad")
AC_COLUMNS = ("y11_re", "y11_im", "y21_re", "y21_im")
OUTPUT_COLUMNS = ("y12_re", "y12_im", "y22_re", "y22_im")
SIZES = ("w", "l", "nf", "mult")

# Rounding in wrdata lets a correlation of exactly 1 read slightly above it.
CORRELATION_TOLERANCE = 1e-4

# The AC gate capacitance of the copy must be its intrinsic and overlap parts.
CAPACITANCE_TOLERANCE = 0.02


@dataclasses.dataclass
class TwoPort:
    """Y-parameters and short-circuit noise currents, currents taken into the device."""

    freq: np.ndarray
    y11: np.ndarray
    y21: np.ndarray
    s11: np.ndarray   # gate noise current (A^2/Hz)
    s22: np.ndarray   # drain noise current (A^2/Hz)
    s12: np.ndarray   # mean of i_gate conj(i_drain) (A^2/Hz)
    y22: np.ndarray = None
    y12: np.ndarray = None


def column(path, names, table, name):
    if not names or name not in names:
        raise InputError(f"{path} has no column {name}")
    return table[:, names.index(name)]


def cross_spectrum(freq, drain, gate, total, turned, gain, inductance):
    """Mean of i_gate conj(i_drain) from the powers of the four sense outputs.

    The sense outputs carry minus each port current, total is drain plus gain
    times gate, and turned is drain plus j omega inductance times gate.
    """
    reactance = 2 * np.pi * freq * inductance
    real = (total - drain - gain ** 2 * gate) / (2 * gain)
    imaginary = (turned - drain - reactance ** 2 * gate) / (2 * reactance)
    return real - 1j * imaginary


def read_two_port(folder, echoed, prefix="two_port"):
    """The two-port from the files that benches/two_port_noise.inc writes in folder."""
    folder = Path(folder)
    gain, inductance = need(echoed, ["sense_gain", "sense_l"], "two_port_noise.inc")
    if not (gain > 0 and inductance > 0):
        raise InputError(f"sense gain {gain:g} and inductance {inductance:g} H must be positive")

    path = folder / f"{prefix}_ac.txt"
    names, table = read_columns(path, "frequency")
    freq = table[:, 0]
    require_increasing(freq, f"{path}: frequency")
    y11_re, y11_im, y21_re, y21_im = (column(path, names, table, name) for name in AC_COLUMNS)

    def same_sweep(path):
        names, table = read_columns(path, "frequency")
        if table.shape[0] != freq.size or not np.allclose(table[:, 0], freq, rtol=1e-9, atol=0):
            raise InputError(f"{path}: frequencies differ from {prefix}_ac.txt")
        return names, table

    path = folder / f"{prefix}_output.txt"
    y12_re, y12_im, y22_re, y22_im = (column(path, *same_sweep(path), name) for name in OUTPUT_COLUMNS)

    powers = {}
    for name in NOISE_FILES:
        path = folder / f"{prefix}_{name}.txt"
        names, table = same_sweep(path)
        density = column(path, names, table, "onoise_spectrum")
        if np.any(density <= 0):
            raise InputError(f"{path}: noise density not positive")
        powers[name] = density ** 2

    s12 = cross_spectrum(freq, *(powers[name] for name in NOISE_FILES), gain, inductance)
    if np.any(np.abs(s12) ** 2 > powers["gate"] * powers["drain"] * (1 + CORRELATION_TOLERANCE) ** 2):
        raise InputError(f"{folder}: gate and drain noise correlate above 1, so the sense files do not belong together")
    return TwoPort(freq, y11_re + 1j * y11_im, y21_re + 1j * y21_im, powers["gate"], powers["drain"], s12, y22_re + 1j * y22_im, y12_re + 1j * y12_im)


def check_copy(echoed):
    """The copy in benches/m1_noise.sp must have xm1's sizes, and its gate capacitance only intrinsic and overlap parts."""
    original = need(echoed, [f"xm1_{name}" for name in SIZES], "m1_noise")
    copy = need(echoed, [f"copy_{name}" for name in SIZES], "m1_noise")
    for name, want, got in zip(SIZES, original, copy):
        if not (want > 0 and math.isclose(want, got, rel_tol=1e-4)):
            raise InputError(f"the copy of M1 has {name} = {got:g}, xm1 of the lna_core schematic {want:g}")


def m1_device(two_port, echoed):
    """M1's values in the noise model's form from its two-port and the probes of the copy."""
    check_copy(echoed)
    ids, gm, cgs, cgg, cgsol, cgdol = need(echoed, ["ids", "gm", "cgs", "cgg", "cgsol", "cgdol"], "m1_noise")
    if not (ids > 0 and gm > 0 and cgs > 0):
        raise InputError(f"the copy of M1 is not on: ids {ids:g} A, gm {gm:g} S, cgs {cgs:g} F")

    omega = 2 * np.pi * two_port.freq
    total = np.interp(SPOT, two_port.freq, two_port.y11.imag / omega)
    if not math.isclose(total, cgg + cgsol + cgdol, rel_tol=CAPACITANCE_TOLERANCE):
        raise InputError(f"M1's AC gate capacitance {total:.4g} F is not its intrinsic {cgg:.4g} F and overlap {cgsol + cgdol:.4g} F")

    return device_from_two_port(two_port, cgs)


def device_from_two_port(two_port, cgs):
    transconductance = np.abs(two_port.y21)
    if np.any(two_port.s11 <= 0) or np.any(two_port.s22 <= 0) or np.any(transconductance <= 0) or not cgs > 0:
        raise InputError("M1's two-port has no gate noise, drain noise, transconductance or gate capacitance")
    omega = 2 * np.pi * two_port.freq
    rho = two_port.s12 / np.sqrt(two_port.s11 * two_port.s22)

    # With the drain noise referred to the gate as i_drain / y21, the gate
    # noise correlated to it is j omega kappa cgs times that voltage, which
    # gives the model's correlation as -j rho turned by the phase of y21.
    return Device(
        freq=two_port.freq,
        en2=two_port.s22 / transconductance ** 2,
        delta_over_gamma=5 * two_port.s11 * transconductance ** 2 / (two_port.s22 * (omega * cgs) ** 2),
        correlation=-1j * rho * two_port.y21 / transconductance,
        cgs=cgs,
        gm=transconductance,
    )


def device_figures(device, temp_k):
    """M1's values at 4 GHz in the usual terms, gamma and delta taken against gm."""
    en2, delta_over_gamma, correlation = (values[0] for values in device.at([SPOT]))
    gm = np.interp(SPOT, device.freq, device.gm)
    gamma = en2 * gm / (4 * BOLTZMANN * temp_k)
    return {
        "m1_gamma": gamma,
        "m1_delta": gamma * delta_over_gamma,
        "m1_delta_over_gamma": delta_over_gamma,
        "m1_c_re": correlation.real,
        "m1_c_im": correlation.imag,
        "m1_cgs_ff": device.cgs * 1e15,
        "m1_en_nv": math.sqrt(en2) * 1e9,
    }


# CASCODE AND LOAD
def cascode_gain(m1, m2, node_capacitance):
    """Share of M1's drain current that M2, as a common-gate stage, passes to d2.

    m2's first port is its source, and node d1 is loaded by M1's output
    admittance and the wiring capacitance on it.
    """
    if m1.y22 is None or not np.allclose(m1.freq, m2.freq, rtol=1e-9, atol=0):
        raise InputError("M1 and M2 two-ports need M1's output admittance on one frequency sweep")
    node = m1.y22 + 1j * 2 * np.pi * m1.freq * node_capacitance
    return -m2.y21 / (m2.y11 + node)


def cascode_noise(m1, m2, node_capacitance):
    """M2's noise at M1's gate (V^2/Hz), M1's gate held.

    The noise current at M2's source port reaches d2 as M1's drain current
    does, so both ports' currents are referred through the cascode's gain and
    M1's y21.
    """
    alpha = cascode_gain(m1, m2, node_capacitance)
    power = m2.s22 + np.abs(alpha) ** 2 * m2.s11 + 2 * (alpha * m2.s12).real
    return power / np.abs(m1.y21 * alpha) ** 2


def drain_current_noise(m1, m2, node_capacitance, power):
    """A noise current at d2 (A^2/Hz) referred to M1's gate (V^2/Hz)."""
    return power / np.abs(m1.y21 * cascode_gain(m1, m2, node_capacitance)) ** 2


# FOLLOWER
def follower_noise(follower, node, out_gain, sfg_gain):
    """Follower and sink noise at M1's gate (V^2/Hz), M1's gate held.

    follower is the two-port from the follower's gate to its output, node the
    whole admittance of sfg in the amplifier, out_gain v(out) / v(sfg) and
    sfg_gain |v(sfg) / v(g)|, all on the two-port's sweep. The noise is
    referred to a current into sfg, whose source admittance is node less the
    follower's own input admittance at its load.
    """
    if follower.y12 is None:
        raise InputError("the follower's two-port has no reverse admittance")
    drive = (node - follower.y12 * out_gain) / follower.y21
    power = np.abs(drive) ** 2 * follower.s22 + follower.s11 - 2 * (drive * np.conj(follower.s12)).real
    return power / (np.abs(node) ** 2 * sfg_gain ** 2)
