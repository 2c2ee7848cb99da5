import dataclasses
import math
import re
from pathlib import Path

import numpy as np
from scipy import integrate, stats

from .match import gain
from .readers import InputError
from .spice import need
from .tester import CONSTANTS, CONSTANTS_FILE, LEVELS, bracket, interpolate_amplitude, read_constants

TESTER_ECHO = re.compile(r'^\s*echo\s+"(\w+) = (\S+)"\s*>>?\s*testmode\.txt', re.M)
TESTER_SOURCE = 50.0  # ohm
LIMIT_DB = 1.5
SAMPLES = 20
LOAD = 150e-15  # F, the next stage on out, as in the decks

ATTENUATOR_SWITCHES = ("xs1", "xs2")
ATTENUATOR_RESISTORS = ("xrse", "xrsh")
DETECTOR_DEVICES = ("xrectifier", "xdiode")
ARMS = ("r_s1", "r_se", "r_sh", "r_s2")


# KIT MISMATCH COEFFICIENTS
# One sigma of each local variation as the SG13G2_dev model library draws it
# in a mismatch run. A MOS threshold and mobility factor shrink with the
# square root of m W L (um2, all fingers), while its drawn length and width
# move by a fixed amount. A resistor's sheet resistance shrinks with the root
# of its area, its width with the root of its length and its length with the
# root of its width. A MIM's area factor shrinks with the root of its area.
@dataclasses.dataclass(frozen=True)
class MosMismatch:
    threshold: float  # V um
    mobility: float   # um, relative
    length: float     # m
    width: float      # m


@dataclasses.dataclass(frozen=True)
class ResistorMismatch:
    sheet: float      # um, relative
    width: float      # um^1.5
    length: float     # um^1.5


# SG13G2_dev model library, MOS mismatch parameters sg13g2_lv_nmos_delvto_mm, _factuo_mm, _dl_mm and _dw_mm
LV_NMOS = MosMismatch(threshold=3.9e-3, mobility=0.005, length=2e-9, width=4e-9)
# SG13G2_dev model library, MOS mismatch parameters sg13g2_lv_pmos_delvto_mm, _factuo_mm, _dl_mm and _dw_mm
LV_PMOS = MosMismatch(threshold=2.2e-3, mobility=0.0033, length=2e-9, width=4e-9)
# SG13G2_dev model library, rppd mismatch section, model res_rppd: smm_rsh, smm_w and smm_l
RPPD = ResistorMismatch(sheet=0.015, width=0.01, length=0.01)
# SG13G2_dev model library, cap_cmim mismatch section: cap_carea_mm, 1 % at 1 um2
CMIM_AREA = 0.01


def mos_sigmas(kit, w, l, m=1):
    area = m * w * l * 1e12
    return {
        "delvto": kit.threshold / math.sqrt(area),
        "factuo": kit.mobility / math.sqrt(area),
        "l": kit.length / l,
        "w": kit.width / w,
    }


def resistor_sigma(kit, w, l):
    w_um, l_um = w * 1e6, l * 1e6
    sheet = kit.sheet / math.sqrt(w_um * l_um)
    width = kit.width / math.sqrt(l_um) / w_um
    length = kit.length / math.sqrt(w_um) / l_um
    return math.hypot(sheet, width, length)


def resistor_draw_mean(kit, w, l):
    # The kit draws each of the three with a mean of one sigma, not zero,
    # so a mismatch run shifts every resistor by this much on average.
    w_um, l_um = w * 1e6, l * 1e6
    return kit.sheet / math.sqrt(w_um * l_um) - kit.width / math.sqrt(l_um) / w_um + kit.length / math.sqrt(w_um) / l_um


def mim_sigma(w, l):
    return CMIM_AREA / math.sqrt(w * l * 1e12)


# TESTER
@dataclasses.dataclass(frozen=True)
class Procedure:
    v1: float
    att_ratio: float
    r_nominal: float
    slope_db_per_pct: float
    mode_offset_db: float


def procedure_constants(paths, constants=CONSTANTS_FILE):
    """V1 as the test-mode benches set it, and the constants of the tester's file."""
    found = {}
    for path in paths:
        for key, text in TESTER_ECHO.findall(Path(path).read_text()):
            if key in CONSTANTS:
                raise InputError(f"{path}: tester constant {key} is set by the bench, but it belongs in {constants}")
            if key != "v1":
                continue
            try:
                value = float(text)
            except ValueError:
                raise InputError(f"{path}: tester level {key} = {text} is not a number") from None
            if found.setdefault(key, value) != value:
                raise InputError(f"{path}: tester level {key} = {text} differs from {found[key]:g}")
    if "v1" not in found:
        raise InputError(f"no tester level v1 in {', '.join(map(str, paths))}")
    return Procedure(v1=found["v1"], **read_constants(constants))


# ATTENUATOR
@dataclasses.dataclass(frozen=True)
class Arms:
    s1: float
    se: float
    sh: float
    s2: float


def open_circuit_ratio(arms):
    return (arms.sh + arms.s2) / (arms.s1 + arms.se + arms.sh + arms.s2)


def thevenin(arms):
    series = TESTER_SOURCE + arms.s1 + arms.se
    shunt = arms.sh + arms.s2
    return series * shunt / (series + shunt)


def scaled(arms, factor):
    return Arms(*(factor * value for value in dataclasses.astuple(arms)))


def percent(value, reference):
    return 100 * (value - reference) / reference


def thevenin_step_pct(arms, r_test, tester):
    # Thevenin resistance against that of the same attenuator scaled to the
    # tester's nominal DC resistance, which the slope correction assumes
    return percent(thevenin(arms), thevenin(scaled(arms, tester.r_nominal / r_test)))


# TERMS
def detector_term_db(delta, law):
    return 20 * math.log10(1 + delta) / law


def ratio_term_db(arms, tester):
    return 20 * math.log10(open_circuit_ratio(arms) / tester.att_ratio)


def resistance_term_db(arms, r_test, source_slope, tester):
    correction = tester.slope_db_per_pct * percent(r_test, tester.r_nominal)
    return correction - source_slope * thevenin_step_pct(arms, r_test, tester)


def mode_term_db(load_db, tester):
    return tester.mode_offset_db + load_db


def loading_term_db(corner_offset_db, load_db, source_slope, thevenin_pct, interpolation_db):
    return -corner_offset_db - load_db + source_slope * thevenin_pct + interpolation_db


def attenuator_load_db(core, net, off_g, off_c):
    bare = dataclasses.replace(net, g_rf=net.g_rf - off_g, c_rf=net.c_rf - off_c)
    at = np.array([4e9])
    return 20 * math.log10(float(gain(at, core, bare)[0]) / float(gain(at, core, net)[0]))


def corner_mode_offset_db(gain_ac_db, out_over_test, ratio):
    return gain_ac_db - 20 * math.log10(2 * out_over_test / ratio)


def interpolation_db(readings, reading, level, v1):
    amplitudes = [step * v1 for step in LEVELS]
    return 20 * math.log10(interpolate_amplitude(amplitudes, readings, reading) / (level * v1))


def segment_law(readings, reading):
    index = bracket(readings, reading)
    return math.log(readings[index + 1] / readings[index]) / math.log(LEVELS[index + 1] / LEVELS[index])


# SPREAD STATISTICS
def worst_of(count, mean, sigma):
    if sigma == 0:
        return abs(mean)

    def below(x):
        return stats.norm.cdf((x - mean) / sigma) - stats.norm.cdf((-x - mean) / sigma)

    top = abs(mean) + 15 * sigma
    value, _ = integrate.quad(lambda x: 1 - below(x) ** count, 0, top, limit=200, points=[abs(mean)])
    return value


def yield_pct(limit, mean, sigma):
    if sigma == 0:
        return 100.0 if abs(mean) <= limit else 0.0
    return 100 * (stats.norm.cdf((limit - mean) / sigma) - stats.norm.cdf((-limit - mean) / sigma))


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


# BLOCK RESULTS
def positive(values, names, deck):
    numbers = need(values, names, deck)
    bad = [name for name, number in zip(names, numbers) if not number > 0]
    if bad:
        raise InputError(f"{deck} printed {', '.join(bad)} not above zero")
    return numbers


def arms_of(values, prefix=""):
    return Arms(*positive(values, [prefix + name for name in ARMS], "testerror_attenuator"))


def steps_of(values, deck):
    threshold, relative = positive(values, ["threshold_step", "relative_step"], deck)
    if not relative > 1:
        raise InputError(f"{deck} printed relative_step = {relative:g}, not above 1")
    return threshold, relative - 1


def step_sigmas(sigmas, threshold, relative):
    # mismatch sigma in units of the deck's step
    return {knob: sigma / (threshold if knob == "delvto" else relative) for knob, sigma in sigmas.items()}


def step_change(value_of, part, knob, nominal):
    # The threshold is stepped both ways, because the rectifier's reading
    # bends over the 5 mV step. Every other step goes one way.
    if knob == "delvto":
        return (value_of(f"{part}_delvto_up") - value_of(f"{part}_delvto_down")) / 2
    return value_of(f"{part}_{knob}") - nominal


# BLOCK SPREAD
# Each function returns the error change at one sigma of every device
# parameter, and the mean shift that the kit's resistor draws give a mismatch
# run.
def attenuator_spread(values, geometry, error_db):
    threshold, relative = steps_of(values, "testerror_attenuator")

    def value_of(name):
        (r_test,) = positive(values, [f"{name}_r_test"], "testerror_attenuator")
        return error_db(arms_of(values, f"{name}_"), r_test)

    (r_test,) = positive(values, ["r_test"], "testerror_attenuator")
    nominal = error_db(arms_of(values), r_test)
    sources, shift = [], 0.0
    for part in ATTENUATOR_SWITCHES:
        w, l, m = geometry["attenuator", part]
        for knob, sigma in step_sigmas(mos_sigmas(LV_NMOS, w, l, m), threshold, relative).items():
            sources.append(step_change(value_of, part, knob, nominal) * sigma)
    for part in ATTENUATOR_RESISTORS:
        w, l, _ = geometry["attenuator", part]
        change = step_change(value_of, part, "body", nominal)
        sources.append(change * resistor_sigma(RPPD, w, l) / relative)
        shift += change * resistor_draw_mean(RPPD, w, l) / relative
    return sources, shift


def mirror_sigma(values, geometry):
    # relative sigma of one detector current from its own mirror device
    threshold, relative = steps_of(values, "testerror_bias")
    (nominal,) = positive(values, ["ref_bias"], "testerror_bias")

    def value_of(name):
        (current,) = positive(values, [f"{name}_bias"], "testerror_bias")
        return current / nominal - 1

    w, l, m = geometry["beta_ref", "xp_det_a"]
    sigmas = step_sigmas(mos_sigmas(LV_PMOS, w, l, m), threshold, relative)
    return root_sum_square(step_change(value_of, "xp_det_a", knob, 0.0) * sigma for knob, sigma in sigmas.items())


def detector_spread(values, geometry, law, current_sigma):
    threshold, relative = steps_of(values, "testerror_detector")
    steps = {}
    for part in DETECTOR_DEVICES:
        w, l, m = geometry["env_detector", part]
        for knob, sigma in step_sigmas(mos_sigmas(LV_NMOS, w, l, m), threshold, relative).items():
            steps[part, knob] = sigma
    w, l, _ = geometry["env_detector", "xload"]
    steps["xload", "body"] = resistor_sigma(RPPD, w, l) / relative
    w, l, _ = geometry["env_detector", "xcouple"]
    steps["xcouple", "scale"] = mim_sigma(w, l) / relative
    steps["bias", "current"] = current_sigma / relative

    # det_out's reading raises the estimate, det_ref's lowers it
    sources, shift = [], 0.0
    for side, sign in (("ref", -1), ("out", +1)):
        (nominal,) = positive(values, [f"{side}_x"], "testerror_detector")

        def value_of(name):
            (reading,) = positive(values, [f"{name}_{side}"], "testerror_detector")
            return sign * 20 * math.log10(reading / nominal) / law

        for (part, knob), sigma in steps.items():
            sources.append(step_change(value_of, part, knob, 0.0) * sigma)
        w, l, _ = geometry["env_detector", "xload"]
        shift += step_change(value_of, "xload", "body", 0.0) * resistor_draw_mean(RPPD, w, l) / relative
    return sources, shift


# FIGURES
# mode, attenuator, bias and detector hold the figures of the four testerror
# decks, and geometry maps (block, instance) to (w, l, m) of the netlist.
def error_figures(tester, mode, attenuator, bias, detector, geometry, core, net):
    gain_ac_db, gain_source_db, out_over_test = need(mode, ["gain_ac_db", "gain_source_db", "out_over_test"], "testerror_mode")
    source_slope = gain_ac_db - gain_source_db

    # attenuator at the corner
    arms = arms_of(attenuator)
    (r_test,) = positive(attenuator, ["r_test"], "testerror_attenuator")
    off_g, off_c = need(attenuator, ["off_g", "off_c"], "testerror_attenuator")
    load_db = attenuator_load_db(core, net, off_g, off_c)
    corner_offset_db = corner_mode_offset_db(gain_ac_db, out_over_test, open_circuit_ratio(arms))

    # detectors at the corner
    readings = positive(detector, [f"ref_{step}" for step in range(1, len(LEVELS) + 1)], "testerror_detector")
    ref_x, out_x = positive(detector, ["ref_x", "out_x"], "testerror_detector")
    if any(high <= low for low, high in zip(readings, readings[1:])):
        raise InputError(f"testerror_detector: det_ref readings {readings} do not rise with the tone")
    law = segment_law(readings, ref_x)
    interpolation = interpolation_db(readings, ref_x, out_over_test, tester.v1)

    terms = {
        "detector": detector_term_db(out_x / ref_x - 1, law),
        "ratio": ratio_term_db(arms, tester),
        "resistance": resistance_term_db(arms, r_test, source_slope, tester),
        "mode": mode_term_db(load_db, tester),
        "loading": loading_term_db(corner_offset_db, load_db, source_slope, thevenin_step_pct(arms, r_test, tester), interpolation),
    }

    # The ratio and resistance terms share the attenuator's devices, so each
    # device parameter moves their sum.
    def attenuator_db(arms_now, r_now):
        return ratio_term_db(arms_now, tester) + resistance_term_db(arms_now, r_now, source_slope, tester)

    attenuator_sources, attenuator_shift = attenuator_spread(attenuator, geometry, attenuator_db)
    detector_sources, detector_shift = detector_spread(detector, geometry, law, mirror_sigma(bias, geometry))

    mean = sum(terms.values())
    detector_sigma = root_sum_square(detector_sources)
    attenuator_sigma = root_sum_square(attenuator_sources)
    sigma = math.hypot(detector_sigma, attenuator_sigma)
    figures = {
        "test_mean_db": mean,
        "test_sigma_db": sigma,
        "test_worst20_db": worst_of(SAMPLES, mean, sigma),
        "test_yield_pct": yield_pct(LIMIT_DB, mean, sigma),
    }
    figures.update({f"test_{name}_db": value for name, value in terms.items()})
    figures.update({
        "test_detector_sigma_db": detector_sigma,
        "test_attenuator_sigma_db": attenuator_sigma,
        "test_sample_shift_db": attenuator_shift + detector_shift,
        "test_law": law,
    })
    return figures


def detector_drive(mode):
    # DC level and source resistance of the buffer, without the load the deck puts back
    out_dc, out_re, out_im = need(mode, ["out_dc", "out_re", "out_im"], "testerror_mode")
    node = complex(out_re, out_im)
    if node == 0:
        raise InputError("testerror_mode printed a zero impedance on out")
    source = 1 / (1 / node - 2j * math.pi * 4e9 * LOAD)
    if not source.real > 0:
        raise InputError(f"buffer output resistance {source.real:.4g} ohm is not positive")
    return out_dc, source.real
