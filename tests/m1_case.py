import numpy as np

from witness_pulse.constants import BOLTZMANN
from witness_pulse.device import NOISE_FILES, TwoPort, device_from_two_port

# M1 near its values at tt from benches/m1_noise.sp on the extracted core:
# gamma 0.84 against gm, gate noise 4.6e-25 A^2/Hz at 4 GHz rising as f^2,
# correlation j0.38, intrinsic Cgs 61.8 fF and Cgg with overlap 207.5 fF.
GM = 0.0426
CGS = 61.8e-15
CGG = 207.5e-15
PROBES_TT = {
    "xm1_w": 160e-6, "xm1_l": 0.13e-6, "xm1_nf": 100.0, "xm1_mult": 1.0,
    "copy_w": 160e-6, "copy_l": 0.13e-6, "copy_nf": 100.0, "copy_mult": 1.0,
    "ids": 4.863e-3, "gm": GM, "cgs": CGS, "cgg": 69.3e-15, "cgsol": 70.0e-15, "cgdol": 68.2e-15,
    "sense_gain": 30.0, "sense_l": 1.2e-9,
}


def tt_two_port():
    freq = np.linspace(3.1e9, 5e9, 20)
    omega = 2 * np.pi * freq
    s22 = 4 * BOLTZMANN * 300.15 * 0.836 * GM * np.ones_like(freq)
    s11 = 4.6e-25 * (freq / 4e9) ** 2
    s12 = 0.38j * np.sqrt(s11 * s22)
    y11 = 1.7e-5 * (freq / 4e9) ** 2 + 1j * omega * CGG
    y21 = GM * np.exp(-0.059j * freq / 4e9)
    y22 = 4e-3 + 1j * omega * 150e-15
    return TwoPort(freq, y11, y21, s11, s22, s12, y22)


def tt_device():
    return device_from_two_port(tt_two_port(), CGS)


def write_two_port(folder, two_port, gain=30.0, inductance=1.2e-9):
    """The files of benches/two_port_noise.inc for a given two-port, as wrdata writes them."""
    freq = two_port.freq
    a_b = np.conj(two_port.s12)  # the sense outputs carry minus each port current
    reactance = 2 * np.pi * freq * inductance
    powers = {
        "drain": two_port.s22,
        "gate": two_port.s11,
        "sum": two_port.s22 + gain ** 2 * two_port.s11 + 2 * gain * a_b.real,
        "quad": two_port.s22 + reactance ** 2 * two_port.s11 + 2 * reactance * a_b.imag,
    }
    columns = [two_port.y11.real, two_port.y11.imag, two_port.y21.real, two_port.y21.imag]
    rows = [" frequency y11_re y11_im y21_re y21_im"]
    rows += [" ".join(f"{value:.10e}" for value in row) for row in zip(freq, *columns)]
    (folder / "two_port_ac.txt").write_text("\n".join(rows) + "\n")
    reverse = np.zeros_like(freq) if two_port.y12 is None else two_port.y12
    rows = [" frequency y12_re y12_im y22_re y22_im"]
    rows += [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}" for f, a, b in zip(freq, reverse, two_port.y22)]
    (folder / "two_port_output.txt").write_text("\n".join(rows) + "\n")
    for name in NOISE_FILES:
        rows = [" frequency onoise_spectrum"] + [f"{f:.10e} {p ** 0.5:.10e}" for f, p in zip(freq, powers[name])]
        (folder / f"two_port_{name}.txt").write_text("\n".join(rows) + "\n")
