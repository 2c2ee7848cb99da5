import math

import numpy as np
import pytest
from scipy.integrate import quad

from witness_pulse.constants import BOLTZMANN, T0
from witness_pulse.supply import allowed_density, read_band, read_curve, supply_figures, transfer_at
from witness_pulse.readers import InputError

RS = 50.0

# F = 2 and a supply-to-signal ratio of 0.2 everywhere: the density e that
# raises F by 0.1 dB obeys e^2 0.2^2 / (4 k 290 50) = 2 (10^0.01 - 1).
FLAT_DENSITY = 9.6572e-10  # V/rtHz


def inoise_for(factor, rs=RS):
    return np.sqrt(factor * 4 * BOLTZMANN * T0 * rs)


def write_band(path, frequency, columns, names=("inoise", "signal", "supply")):
    lines = [" ".join(["frequency", *names])]
    for index, f in enumerate(frequency):
        lines.append(" ".join(f"{value:.10e}" for value in [f, *(column[index] for column in columns)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def pulse_energy(f, f_peak=4e9):
    x = f / f_peak
    return x**4 * math.exp(-2 * x**2)


# KNOWN ANSWERS

def test_flat_transfer_gives_closed_form():
    f = np.linspace(3e9, 5.2e9, 45)
    density = allowed_density(f, np.full_like(f, 2.0), np.full_like(f, 0.2))
    assert density == pytest.approx(FLAT_DENSITY, rel=1e-4)


def test_density_scales_with_rise_and_transfer():
    f = np.linspace(3e9, 5.2e9, 45)
    F = np.full_like(f, 2.0)
    base = allowed_density(f, F, np.full_like(f, 0.2))
    assert allowed_density(f, F, np.full_like(f, 0.4)) == pytest.approx(base / 2, rel=1e-6)
    rise = math.sqrt((10**0.1 - 1) / (10**0.01 - 1))
    assert allowed_density(f, F, np.full_like(f, 0.2), rise_db=1.0) == pytest.approx(base * rise, rel=1e-6)


def test_two_level_transfer_raises_fp_by_exactly_the_rise():
    # The ratio doubles from 4 GHz up, where 0.5247 of the in-band pulse
    # energy lies, so the answer falls between the two flat answers.
    f = np.arange(3000, 5201) * 1e6
    F = np.full_like(f, 2.0)
    ratio = np.where(f < 4e9, 0.2, 0.4)
    density = allowed_density(f, F, ratio)
    assert FLAT_DENSITY / 2 < density < FLAT_DENSITY

    below = quad(pulse_energy, 3.1e9, 4e9)[0]
    above = quad(pulse_energy, 4e9, 5e9)[0]
    extra = density**2 / (4 * BOLTZMANN * T0 * RS)
    fp = (below + above) / (below / (2 + extra * 0.04) + above / (2 + extra * 0.16))
    assert 10 * math.log10(fp / 2) == pytest.approx(0.1, abs=2e-3)


def test_band_file_through_the_command(tmp_path, run_cli):
    # signal 3 and supply 0.6 give the ratio 0.2; swapping them would give 5
    f = np.linspace(3e9, 5.2e9, 45)
    path = write_band(tmp_path / "supply_band.txt", f,
                      [inoise_for(np.full_like(f, 2.0)), np.full_like(f, 3.0), np.full_like(f, 0.6)])
    code, figures, _ = run_cli("supply", path)
    assert code == 0
    assert figures["supply_noise_nv"] == pytest.approx(FLAT_DENSITY * 1e9, rel=1e-4)
    assert figures["fp_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["supply_band_max_db"] == pytest.approx(20 * math.log10(0.6), abs=1e-6)
    assert figures["supply_input_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)


def test_figures_take_the_worst_supply_in_band():
    f = np.linspace(3e9, 5.2e9, 45)
    supply = np.where(f > 5.05e9, 2.0, np.where(f < 4e9, 0.3, 0.5))
    figures = supply_figures(f, inoise_for(np.full_like(f, 2.0)), np.full_like(f, 3.0), supply)
    assert figures["supply_band_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)


# BAD INPUT

def test_band_file_faults(tmp_path, cli_fails):
    f = np.linspace(3e9, 5.2e9, 45)
    good = [inoise_for(np.full_like(f, 2.0)), np.full_like(f, 3.0), np.full_like(f, 0.6)]

    cli_fails("supply", tmp_path / "missing.txt")

    path = write_band(tmp_path / "no_supply.txt", f, good[:2], names=("inoise", "signal"))
    with pytest.raises(InputError, match="no column supply"):
        read_band(path)
    cli_fails("supply", path)

    path = write_band(tmp_path / "zero.txt", f, [good[0], good[1], np.zeros_like(f)])
    with pytest.raises(InputError, match="supply must be positive"):
        read_band(path)

    path = write_band(tmp_path / "garbled.txt", f, good)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+09", "x+09", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "line 6" in cli_fails("supply", path)

    path = tmp_path / "bare.txt"
    path.write_text("".join(f"{value:.6e} 1e-9 3 0.6\n" for value in f))
    with pytest.raises(InputError, match="no header"):
        read_band(path)


def test_band_not_covered_fails(tmp_path, cli_fails):
    f = np.linspace(3.3e9, 5.2e9, 45)
    path = write_band(tmp_path / "short.txt", f,
                      [inoise_for(np.full_like(f, 2.0)), np.full_like(f, 3.0), np.full_like(f, 0.6)])
    assert "does not cover" in cli_fails("supply", path)


def test_rise_must_be_positive():
    f = np.linspace(3e9, 5.2e9, 45)
    with pytest.raises(InputError, match="not positive"):
        allowed_density(f, np.full_like(f, 2.0), np.full_like(f, 0.2), rise_db=0)


def test_curve_reader(tmp_path):
    f = np.logspace(6, 10, 9)
    path = tmp_path / "supply.txt"
    path.write_text("frequency supply_db supply_deg\n" + "".join(f"{value:.6e} -3.0 -10\n" for value in f))
    frequency, level, phase = read_curve(path)
    assert frequency[-1] == pytest.approx(1e10)
    assert np.all(level == -3.0) and np.all(phase == -10)

    path.write_text("frequency supply_db\n" + "".join(f"{value:.6e} -3.0\n" for value in f))
    with pytest.raises(InputError, match="no column supply_deg"):
        read_curve(path)


def test_transfer_between_points_is_read_in_log_frequency():
    frequency = np.array([1e6, 1e8, 1e10])
    level = np.array([0.0, -4.0, -8.0])
    assert transfer_at(frequency, level, [1e7, 1e9, 1e6]) == pytest.approx([-2.0, -6.0, 0.0])
    with pytest.raises(InputError, match="asked for"):
        transfer_at(frequency, level, [1e5])


def test_band_file_without_vector_names_fails(tmp_path):
    path = tmp_path / "supply_band.txt"
    path.write_text("3.1e9 1e-9 5.0 0.5\n4e9 1e-9 5.0 0.5\n")
    with pytest.raises(InputError, match="no header line"):
        read_band(path)
