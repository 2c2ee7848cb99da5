import math
from pathlib import Path

import numpy as np
import pytest

from witness_pulse.readers import InputError
from witness_pulse.stability import mu_factors, read_s2p

CASES = Path(__file__).parent / "cases"


def write_s2p(path, frequency, s11, s21, s12, s22):
    # Same layout as ngspice wrs2p
    columns = np.broadcast_arrays(np.asarray(frequency, dtype=float), s11, s21, s12, s22)
    lines = [
        "!2-port S-parameter file",
        "# Hz S RI R 50",
        "!freq           ReS11          ImS11          ReS21          ImS21          ReS12          ImS12          ReS22          ImS22",
    ]
    for f, *s in zip(*columns):
        values = " ".join(f"{part: .12e}" for value in s for part in (complex(value).real, complex(value).imag))
        lines.append(f" {f:.6e} {values}")
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_for(tmp_path, run_cli, frequency, s11, s21, s12, s22):
    path = write_s2p(tmp_path / "amp.s2p", frequency, s11, s21, s12, s22)
    code, figures, _ = run_cli("mu", path)
    assert code == 0
    return figures


# KNOWN TWO-PORTS

@pytest.mark.parametrize("s21, mu", [(0.5, 4.0), (math.sqrt(0.5), 2.0)])
def test_matched_pad(s21, mu, tmp_path, run_cli):
    # A matched pad has mu = 1 / |S21|^2, so 4 for 6 dB and 2 for 3 dB.
    figures = figures_for(tmp_path, run_cli, [3e9, 4e9, 5e9], 0, s21, s21, 0)
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(mu, rel=1e-9)


def test_negative_input_resistance_is_unstable(tmp_path, run_cli):
    # -25 ohm at port 1 gives S11 = -3.
    figures = figures_for(tmp_path, run_cli, [4e9], -3, 0.1, 0.1, 0)
    assert figures["mu_min"] == pytest.approx(-200.0, rel=1e-9)
    assert figures["mu_min"] < 1


@pytest.mark.parametrize("swap", [False, True])
def test_unequal_ports_in_both_orders(swap, tmp_path, run_cli):
    # S11 = 0.5, S22 = 0, S21 = 2, S12 = 0.1 gives mu = 0.75 / 0.3 and mu' = 1 / 0.7.
    s11, s22 = (0, 0.5) if swap else (0.5, 0)
    s21, s12 = (0.1, 2) if swap else (2, 0.1)
    figures = figures_for(tmp_path, run_cli, [4e9], s11, s21, s12, s22)
    mu, mu_prime = 2.5, 1 / 0.7
    if swap:
        mu, mu_prime = mu_prime, mu
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(mu_prime, rel=1e-9)


def test_complex_reflections(tmp_path, run_cli):
    # S11 = 0.5j, S22 = 0.3, S21 = 2, S12 = 0.1, so Delta = -0.2 + 0.15j,
    # S22 - conj(S11) Delta = 0.225 - 0.1j and S11 - conj(S22) Delta = 0.06 + 0.455j.
    figures = figures_for(tmp_path, run_cli, [4e9], 0.5j, 2, 0.1, 0.3)
    assert figures["mu_min"] == pytest.approx(0.75 / (math.sqrt(0.060625) + 0.2), rel=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(0.91 / (math.sqrt(0.210625) + 0.2), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_frequency_in_both_orders(order, tmp_path, run_cli):
    # |S11| of 0.2, 0.4 and 0.6 with S21 = 1, S12 = 0.1 gives mu of 8, 6 and 4.
    frequency = np.array([3e9, 4e9, 5e9])
    s11 = np.array([0.2, 0.4, 0.6])[::order] * np.exp(0.5j)
    figures = figures_for(tmp_path, run_cli, frequency, s11, 1.0, 0.1, 0)
    assert figures["mu_min"] == pytest.approx(4.0, rel=1e-9)
    assert figures["mu_prime_min"] == pytest.approx(1 / 0.7, rel=1e-9)
    assert figures["f_mu_min_hz"] == (5e9 if order == 1 else 3e9)


def test_mu_factors_array_shape():
    s = np.array([[[0.5, 0.1], [2.0, 0.0]]], dtype=complex)
    mu, mu_prime = mu_factors(s)
    assert mu.shape == (1,)
    assert mu[0] == pytest.approx(2.5)
    assert mu_prime[0] == pytest.approx(1 / 0.7)


# BAD INPUT

def test_missing_file_fails(tmp_path, cli_fails):
    with pytest.raises(InputError, match="cannot read"):
        read_s2p(tmp_path / "none.s2p")
    cli_fails("mu", tmp_path / "none.s2p")


def test_garbled_file_fails(cli_fails):
    with pytest.raises(InputError):
        read_s2p(CASES / "garbled.s2p")
    cli_fails("mu", CASES / "garbled.s2p")


def test_empty_file_fails(tmp_path, cli_fails):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(InputError):
        read_s2p(path)
    cli_fails("mu", path)


def test_short_row_fails(tmp_path, cli_fails):
    path = write_s2p(tmp_path / "amp.s2p", [3e9, 4e9], 0, 0.5, 0.5, 0)
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:7])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        read_s2p(path)
    cli_fails("mu", path)


def test_falling_frequency_fails(tmp_path, cli_fails):
    path = write_s2p(tmp_path / "amp.s2p", [4e9, 3e9, 5e9], 0, 0.5, 0.5, 0)
    with pytest.raises(InputError, match="falls"):
        read_s2p(path)
    cli_fails("mu", path)
