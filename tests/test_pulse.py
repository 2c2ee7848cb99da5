import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from witness_pulse.constants import BOLTZMANN, T0
from witness_pulse.pulse import pulse_spectrum, pulse_weighted_factor, read_noise, spot_factor
from witness_pulse.readers import InputError

CASES = Path(__file__).parent / "cases"
RS = 50.0

# With f_peak at 4 GHz, 0.4753 of the in-band pulse energy lies below 4 GHz and 0.5247 above,
# so F = 1.5 and 3.0 in the two halves give F_p = 1 / (0.4753 / 1.5 + 0.5247 / 3.0) = 2.0334.
HAND_FP_DB = 3.0823


def inoise_for(factor, rs=RS):
    return np.sqrt(factor * 4 * BOLTZMANN * T0 * rs)


def write_noise(path, frequency, inoise):
    path.write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in zip(frequency, inoise)))
    return path


def pulse_energy(f, f_peak):
    x = f / f_peak
    return x**4 * math.exp(-2 * x**2)


# SPOT FACTOR

def test_reference_source_gives_unit_factor():
    inoise = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert spot_factor(inoise, 50) == pytest.approx(1.0, rel=1e-12)


def test_spot_factor_literal():
    # 4 k 290 50 = 8.0077642e-19 V^2/Hz
    assert spot_factor(1e-9, 50) == pytest.approx(1e-18 / 8.0077642e-19, rel=1e-9)
    assert spot_factor(2e-9, 100) == pytest.approx(2 * spot_factor(1e-9, 50), rel=1e-12)


def test_pulse_spectrum_peaks_at_f_peak():
    f = np.linspace(1e9, 8e9, 7001)
    for f_peak in (3.5e9, 4e9, 4.5e9):
        assert f[np.argmax(pulse_spectrum(f, f_peak))] == pytest.approx(f_peak, abs=1e6)


# PULSE-WEIGHTED FACTOR

def test_flat_factor_returns_spot_figure(tmp_path, run_cli):
    f = np.linspace(3e9, 5.2e9, 45)
    path = write_noise(tmp_path / "noise.txt", f, inoise_for(2.0) * np.ones_like(f))
    code, figures, _ = run_cli("fp", path)
    assert code == 0
    for name in ("fp_db", "nf_4g_db", "nf_min_db", "nf_max_db"):
        assert figures[name] == pytest.approx(3.0103, abs=1e-4)
        assert figures[name] == pytest.approx(10 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("slope", [+1, -1])
def test_pulse_toward_quiet_edge_lowers_fp(slope):
    f = np.linspace(3.1e9, 5e9, 191)
    F = 2.0 + slope * (f - 4e9) / 1e9
    low = pulse_weighted_factor(f, F, 3.5e9, 3.1e9, 5e9)
    high = pulse_weighted_factor(f, F, 4.5e9, 3.1e9, 5e9)
    if slope > 0:
        assert low < high - 0.05
    else:
        assert high < low - 0.05


def test_two_level_factor_against_hand_value(tmp_path, run_cli):
    # F is 1.5 below 4 GHz and 3.0 from 4 GHz up. The file spans more than the band.
    f = np.arange(2500, 5501) * 1e6
    F = np.where(f < 4e9, 1.5, 3.0)
    below = quad(pulse_energy, 3.1e9, 4e9, args=(4e9,))[0]
    above = quad(pulse_energy, 4e9, 5e9, args=(4e9,))[0]
    expected = 10 * math.log10((below + above) / (below / 1.5 + above / 3.0))
    assert expected == pytest.approx(HAND_FP_DB, abs=1e-4)

    path = write_noise(tmp_path / "noise.txt", f, inoise_for(F))
    code, figures, _ = run_cli("fp", path)
    assert code == 0
    assert figures["fp_db"] == pytest.approx(expected, abs=2e-3)
    assert figures["nf_4g_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert figures["nf_min_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-6)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)


def test_swapped_band_edges_fail(tmp_path, cli_fails):
    f = np.linspace(3e9, 5.2e9, 45)
    with pytest.raises(InputError, match="not below"):
        pulse_weighted_factor(f, np.full_like(f, 2.0), 4e9, 5e9, 3.1e9)
    path = write_noise(tmp_path / "noise.txt", f, inoise_for(2.0) * np.ones_like(f))
    cli_fails("fp", path, "--f-lo", "5e9", "--f-hi", "3.1e9")


# BAD INPUT

@pytest.mark.parametrize(
    "name, message",
    [
        ("missing.txt", "cannot read"),
        ("noise_empty.txt", "empty"),
        ("noise_garbled.txt", "line 2"),
        ("noise_nan.txt", "line 2"),
        ("noise_three_columns.txt", "line 2"),
        ("noise_decreasing.txt", "does not increase"),
    ],
)
def test_bad_noise_file_fails(name, message, cli_fails):
    with pytest.raises(InputError, match=message):
        read_noise(CASES / name)
    cli_fails("fp", CASES / name)


@pytest.mark.parametrize(
    "start, stop, points, message",
    [
        (3.2e9, 5.2e9, 41, "does not cover"),
        (3.0e9, 4.9e9, 39, "does not cover"),
        (3.0e9, 5.0e9, 11, "at least 11"),
    ],
)
def test_band_not_covered_fails(start, stop, points, message, tmp_path, cli_fails):
    f = np.linspace(start, stop, points)
    with pytest.raises(InputError, match=message):
        pulse_weighted_factor(f, np.full_like(f, 2.0), 4e9, 3.1e9, 5e9)
    path = write_noise(tmp_path / "noise.txt", f, inoise_for(2.0) * np.ones_like(f))
    assert cli_fails("fp", path)


def test_factor_below_one_fails(tmp_path, cli_fails):
    f = np.linspace(3e9, 5.2e9, 45)
    path = write_noise(tmp_path / "noise.txt", f, inoise_for(2.0) * np.ones_like(f))
    assert "below 1" in cli_fails("fp", path, "--rs", "200")


# NGSPICE LAYOUTS

def test_header_and_repeated_scale_are_read(tmp_path):
    f = np.linspace(3e9, 5.2e9, 45)
    inoise = inoise_for(2.0) * np.ones_like(f)
    onoise = 3 * inoise
    lines = [" frequency       inoise_spectrum frequency       onoise_spectrum"]
    lines += [f" {a:.8e}  {b:.8e}  {a:.8e}  {c:.8e} " for a, b, c in zip(f, inoise, onoise)]
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    frequency, read = read_noise(path)
    assert np.allclose(frequency, f)
    assert np.allclose(read, inoise, rtol=1e-8)
