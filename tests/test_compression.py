import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from witness_pulse.compression import compression_point, fundamental_amplitude, read_steps, read_wave
from witness_pulse.readers import InputError

TONE = 4e9
R0 = 50.0
LINEAR_GAIN = 10.0
SATURATION = 0.3  # V


def write_wave(path, time, voltage):
    path.write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(time, voltage)))
    return path


def write_steps(folder, powers, waves):
    lines = []
    for index, (power, (time, voltage)) in enumerate(zip(powers, waves)):
        write_wave(folder / f"step{index}.txt", time, voltage)
        lines.append(f"{power:g} step{index}.txt\n")
    path = folder / "steps.txt"
    path.write_text("".join(lines))
    return path


def source_amplitude(power_dbm):
    return math.sqrt(2 * R0 * 10 ** ((power_dbm - 30) / 10))


def tanh_output(time, power_dbm):
    drive = LINEAR_GAIN * source_amplitude(power_dbm) * np.cos(2 * math.pi * TONE * time + 0.4)
    return SATURATION * np.tanh(drive / SATURATION)


def tanh_gain_db(power_dbm):
    drive = LINEAR_GAIN * source_amplitude(power_dbm) / SATURATION
    fundamental = quad(lambda theta: math.tanh(drive * math.cos(theta)) * math.cos(theta), 0, 2 * math.pi)[0]
    return 20 * math.log10(SATURATION * fundamental / math.pi) - power_dbm


def uniform_record(periods=8, points_per_period=250):
    return np.arange(periods * points_per_period) / (points_per_period * TONE)


# FUNDAMENTAL FIT

def test_known_amplitude_on_nonuniform_points():
    rng = np.random.default_rng(11)
    time = np.sort(rng.uniform(2e-9, 4.7e-9, 600))
    voltage = 0.45 + 0.0375 * np.cos(2 * math.pi * TONE * time + 0.7)
    assert fundamental_amplitude(time, voltage, TONE) == pytest.approx(0.0375, rel=1e-9)


def test_third_harmonic_does_not_bias_fundamental():
    rng = np.random.default_rng(12)
    time = np.sort(rng.uniform(0, 2.3 / TONE, 400))
    phase = 2 * math.pi * TONE * time
    voltage = 0.05 * np.cos(phase + 0.3) + 0.04 * np.cos(3 * phase + 1.1) + 0.01 * np.sin(2 * phase) + 0.2
    assert fundamental_amplitude(time, voltage, TONE) == pytest.approx(0.05, rel=1e-9)


def test_record_shorter_than_a_period_fails():
    time = np.linspace(0, 0.8 / TONE, 50)
    with pytest.raises(InputError, match="one period"):
        fundamental_amplitude(time, np.cos(2 * math.pi * TONE * time), TONE)


# COMPRESSION POINT

def test_tanh_amplifier_one_db_point(tmp_path, run_cli):
    powers = np.arange(-40.0, -9.5, 1.0)
    time = uniform_record()
    path = write_steps(tmp_path, powers, [(time, tanh_output(time, power)) for power in powers])

    small_signal = tanh_gain_db(powers[0])
    expected = brentq(lambda power: tanh_gain_db(power) - (small_signal - 1), powers[0], powers[-1], xtol=1e-9)
    assert -24 < expected < -22

    code, figures, _ = run_cli("p1db", path)
    assert code == 0
    assert figures["ip1db_dbm"] == pytest.approx(expected, abs=0.1)
    assert figures["gain_small_db"] == pytest.approx(small_signal, abs=1e-6)
    amplitude = 10 ** ((small_signal + powers[0]) / 20)
    assert figures["amplitude_low_v"] == pytest.approx(amplitude, rel=1e-6)


def test_interpolation_between_steps():
    # 1 dB point is 40 % of the way from -20 to -19 dBm.
    power = np.array([-30.0, -20.0, -19.0, -18.0])
    gain = np.array([12.0, 11.5, 10.25, 9.0])
    assert compression_point(power, gain) == pytest.approx(-19.6, abs=1e-12)


def test_falling_power_order_fails(tmp_path, cli_fails):
    powers = np.arange(-10.0, -40.5, -1.0)
    time = uniform_record()
    path = write_steps(tmp_path, powers, [(time, tanh_output(time, power)) for power in powers])
    with pytest.raises(InputError, match="does not increase"):
        read_steps(path)
    cli_fails("p1db", path)


def test_never_compressing_fails(tmp_path, cli_fails):
    powers = np.arange(-40.0, -29.5, 1.0)
    time = uniform_record()
    path = write_steps(tmp_path, powers, [(time, tanh_output(time, power)) for power in powers])
    assert "never falls" in cli_fails("p1db", path)


# BAD INPUT

def test_missing_steps_file_fails(tmp_path, cli_fails):
    cli_fails("p1db", tmp_path / "steps.txt")


def test_missing_wave_file_fails(tmp_path, cli_fails):
    (tmp_path / "steps.txt").write_text("-40 step0.txt\n-30 step1.txt\n")
    assert "step0.txt" in cli_fails("p1db", tmp_path / "steps.txt")


@pytest.mark.parametrize("line", ["-3O step1.txt", "-30", "-30 step1.txt extra", "nan step1.txt"])
def test_garbled_steps_file_fails(line, tmp_path, cli_fails):
    time = uniform_record()
    path = write_steps(tmp_path, [-40.0, -30.0], [(time, tanh_output(time, -40)), (time, tanh_output(time, -30))])
    path.write_text(f"-40 step0.txt\n{line}\n")
    with pytest.raises(InputError, match="line 2"):
        read_steps(path)
    cli_fails("p1db", path)


@pytest.mark.parametrize("damage", ["text", "columns", "time"])
def test_garbled_wave_file_fails(damage, tmp_path, cli_fails):
    time = uniform_record()
    powers = [-40.0, -30.0, -20.0, -10.0]
    path = write_steps(tmp_path, powers, [(time, tanh_output(time, power)) for power in powers])
    wave = tmp_path / "step2.txt"
    lines = wave.read_text().splitlines()
    if damage == "text":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "columns":
        lines[5] += " 1.0"
    else:
        lines[5], lines[6] = lines[6], lines[5]
    wave.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError):
        read_wave(wave)
    cli_fails("p1db", path)


def test_empty_wave_file_fails(tmp_path, cli_fails):
    time = uniform_record()
    path = write_steps(tmp_path, [-40.0, -10.0], [(time, tanh_output(time, -40)), (time, tanh_output(time, -10))])
    (tmp_path / "step1.txt").write_text("")
    assert "empty" in cli_fails("p1db", path)


def test_single_step_fails(tmp_path, cli_fails):
    time = uniform_record()
    path = write_steps(tmp_path, [-40.0], [(time, tanh_output(time, -40))])
    assert "two power steps" in cli_fails("p1db", path)
