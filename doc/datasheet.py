import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from witness_pulse.compression import read_steps, step_amplitudes
from witness_pulse.pulse import read_noise, spot_factor
from witness_pulse.readers import InputError, spice_number
from witness_pulse.runs import limit_text, list_table, load_config, read_values
from witness_pulse.supply import read_curve, transfer_at
from witness_pulse.tester import read_constants

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CLOCKS_MHZ = [10, 20, 25, 40, 50]
PAD_CAPACITANCE_FF = [0, 50, 100, 200]
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.M)

SYNC_CYCLES = 3  # two synchroniser stages and the output register, checked by the logic bench

OVERVIEW = """witness-pulse is a 3.1 to 5 GHz low-noise amplifier for an impulse-radio UWB
receiver on IHP SG13G2. A cascoded common-source stage behind an L-match, sized
for the lowest pulse-weighted noise figure F_p from a 50 ohm antenna, drives a
source follower into a 150 fF load. A beta-multiplier reference biases the
amplifier at constant gm. For production test, a switched rppd attenuator
feeds a tester tone into the input, and two matched envelope detectors give the
tester a gain estimate that cancels the detector law. A synchronous controller
(mode_ctrl) sequences the test mode.

The views are the top-level schematic (circuits/witness_pulse.sch) and symbol,
the SPICE subcircuits of its blocks with their symbols, the KLayout script of
the drawn core with its GDS and extracted netlist (both made by make build),
the controller's RTL, and the Python noise and test-error model.
"""

CONTROLLER_PINS = """The enables come from mode_ctrl, whose pins are below. Its outputs are
registered, and lna_en, test_req and duty_req pass through two-stage
synchronisers.

"""

CONTROLLER_ROWS = [
    ["clk", "input", "10 to 50 MHz"],
    ["rst_n", "input", "asynchronous reset, active low; every output is 0 during reset"],
    ["lna_en", "input", "normal mode request, asynchronous to clk"],
    ["test_req", "input", "test mode request, asynchronous to clk"],
    ["duty_req", "input", "duty-cycled mode request, asynchronous to clk"],
    ["core_en", "output", "high while lna_en is high or a test sequence runs"],
    ["det_en", "output", "detectors and their bias on, from the first cycle of a test sequence to its release"],
    ["att_en", "output", "attenuator switches closed, after the detectors have settled"],
    ["test_ready", "output", "the tester may start reading"],
    ["duty", "output", "duty-cycled mode on: high while lna_en and duty_req are high, the core has settled and no test runs"],
]

CONDITIONS = [
    ["Supply vdd", "1.08 to 1.32 V", "corners at 1.08, 1.2 and 1.32 V"],
    ["Temperature", "-20 to 85 C", "corners at -20, 27 and 85 C"],
    ["Source", "50 ohm antenna", "noise and gain are referred to a 50 ohm source at 290 K"],
    ["Load on out", "150 fF", "input of the next stage and its wiring"],
    ["Controller clock", "10 to 50 MHz", ""],
    ["Corner tt", "tt, 1.2 V, 27 C", "typical passives"],
    ["Corner ss_hot", "ss, 1.08 V, 85 C", "wcs passives"],
    ["Corner ss_cold", "ss, 1.08 V, -20 C", "wcs passives"],
    ["Corner ff_cold", "ff, 1.32 V, -20 C", "bcs passives"],
]

PERFORMANCE = """Every row of the specification and the project's own rows, with the least,
typical (tt) and largest value over the corners that the row names. Netlist
"extracted core" means that the drawn core was simulated from its extraction
(capacitance only, parallel fingers merged), together with the schematics of
the reference, attenuator and detectors and estimated wire loads for the
wiring between blocks. signoff's own table calls these figures "schematic",
because the configuration is of kind models. Rows on mismatch give the 20
seeds at tt.

"""

ROW_CONDITIONS = """Every bench drives core_en, det_en and att_en through 1 kohm, so the
stability row holds for the drive of att_en that Integration gives. The
startup bench raises core_en with the supply, so the startup row holds
with core_en high during the ramp. mode_ctrl holds core_en low through reset,
and raising core_en after the ramp disturbs the reference again, so its
current and the bias that it delivers settle later.

"""

SPREAD = """The test-error model writes the estimate less the AC gain as the sum of its
terms (detector mismatch over the detector law, attenuator ratio, the residual
of the resistance correction, the mode offset and the loading), with each term
taken from block simulations at the same corner and the kit's mismatch
coefficients. The table sets its prediction beside the transistor run of the
nominal sample at each corner. Both are on the extracted core.

"""

TIMING = """A request on test_req raises det_en {sync} cycles after the clock edge that
samples it, att_en {settle} cycles later and test_ready {attach} cycles after
that, {ready} cycles in all. Sampling adds up to one more cycle. Release takes
{sync} cycles from test_req low to att_en low, and det_en falls one cycle
later. In the duty-cycled mode a request first drops duty and raises det_en
one cycle later. The settling count was sized at 50 MHz, the fastest clock,
where both detectors were within {unsettled:.1f} uV of their settled value when
test_ready rose (pulse bench, every corner). A slower clock waits longer.

"""

PROCEDURE = """The tester reads the gain of every die untrimmed. The procedure holds with
rf_in open, as at wafer sort before the antenna is attached, with a 4 GHz tone
from a 50 ohm source on test_in and nothing but high-impedance probes on the
detector outputs. Each 10 fF of load on det_ref or det_out adds about 4 ns of
settling.

1. Power up, release rst_n and run clk at 10 to 50 MHz. Assert test_req and
   wait for test_ready.
2. Force 0.1 V on test_in through 50 ohm and read the DC resistance R from
   test_in to vss ({r_span} ohm over the corners). Return test_in to 0 V DC.
3. With the tone off, wait 150 ns and read det_ref and det_out, averaged over
   20 ns, as their offsets.
4. Apply the tone at {quarter:g}, {half:g}, {v1:g} and {double:g} mV (open circuit). Wait
   150 ns after each level and read det_ref over 20 ns; at {v1:g} mV read det_out
   too. Subtract the offsets. The readings fall with the tone, by about
   {step:.1f} mV at {v1:g} mV on det_ref at tt.
5. Interpolate the det_out reading on the det_ref readings in log-log between
   the two levels that bracket it, which gives the tone amplitude V_out that
   det_ref would need for the same reading.
6. Report G = 20 log10(2 V_out / (A V1)) + slope x 100 (R - r_nominal) / r_nominal
   + mode offset, with V1 = {v1:g} mV and the constants below.

A reading outside the det_ref range means a gain more than 6 dB from nominal,
and the die fails. Nothing is trimmed.

"""

ANTENNA = """With a 50 ohm antenna left on rf_in during the test, the estimate reads
{tt:+.2f} dB against the AC gain at tt ({span} dB over the corners, bench
testmode_antenna, extracted core), because the antenna shares the attenuator's
output with the core's input. Test with rf_in open. The figure is the stretch
row test_error_antenna, which gates nothing.

"""

INTEGRATION = """* La ({la:.3g} nH, series, DC block to the gate) and Lpk ({lpk:.3g} nH, shunt
  peaking to vdd) are off the drawn core. They were simulated as lumped coils
  with a Q of {coil_q:.3g} at 4 GHz.
* The DC block is a {cdc_w:.3g} by {cdc_l:.3g} um MIM in the top level, {cdc:.2f} pF at tt,
  absorbed into the series reactance of the match, so the antenna needs no DC
  path.
* La was sized with a total gate capacitance Cb of {cb:.0f} fF at tt, which
  holds {wiring:.0f} fF of drawn wiring on the gate, and with {c_rf:.0f} fF on rf_in
  from the switched-off attenuator and the wiring to it. Pad and ESD
  capacitance beyond that shifts the match. The noise model gives its cost in
  F_p at tt with La and the gate capacitance as drawn, and the model bench
  prints the best La and Cb for a new pad.
* att_en must be driven from about 1 kohm or more, as every bench drives it,
  or from a minimum-size logic output such as mode_ctrl's. The gates of the
  off attenuator switches then damp rf_in below 1 GHz. If att_en is held low
  from a stiffer source, such as a tie to vss or a strong buffer, the input
  resistance at rf_in falls below zero below 1 GHz, where M1's gate-drain
  feedback and the cascode's gate loop give a negative input conductance,
  and mu falls below 1.
* The benches supply vdd through 0.2 ohm from an ideal source. Package and bond
  inductance and the supply decoupling were not simulated. The noise that the
  supply may carry is given under Supply requirement.

"""

MATCH = """The model bench gives, at each corner, the total gate capacitance Cb with
its drawn wiring, the La and Cb of the F_p minimum, and how far the drawn
match sits above that minimum (extracted core). La, Lpk and the DC block's
size above come from the .param lines of the netlist that the runs simulated,
and Cb, the wiring on rf_in and the gate, the DC block's capacitance and the
coil Q from the model run at tt.

"""

SUPPLY = """RL (through Lpk) and the follower's gate bias hang from vdd, so the output
follows the supply. At low frequency the follower's gate follows vdd through
its bias resistor. Higher up, Cc ties the follower's gate to the cascode's
drain, which follows vdd through RL and Lpk. The curves give the transfer
from the vdd pin to out in normal mode, with 50 ohm on rf_in and 150 fF on
out (bench supply, extracted core).

"""

SUPPLY_NOISE = """Each density in the table is flat from 3.1 to 5 GHz and raises F_p by 0.1 dB
at its corner, referred to the input through the supply transfer and the gain
from the source. Noise on vdd in the band must stay below the least of them,
{least:.2f} nV/rtHz, for F_p to rise by at most 0.1 dB. A tone on vdd in the band,
such as a harmonic of the controller's clock, reaches the input at least
{input_least:.1f} dB below its own level, referred to the open-circuit voltage of the
50 ohm source.

"""

NOT_EXTRACTED = """
Not extracted:

* M1's distributed gate resistance, about 0.8 ohm, which costs about 0.04 dB of
  F_p (schematic run with a series resistor).
* Inductance and wiring resistance of the drawn core (the extraction is
  capacitance only).
* The reference, attenuator, detectors, DC block and the wiring between blocks,
  which are schematics with estimated wire loads.
"""

# what each configuration simulates, for the table's netlist column
CONFIGS = {
    "witness-pulse": "signoff/witness-pulse.toml",
    "lna_core": "signoff/lna_core.toml",
    "witness-pulse-schematic": "signoff/witness-pulse-schematic.toml",
}
NETLIST = {
    "model": "model",
    "logic": "RTL (Icarus)",
    "flow": "routed (OpenROAD)",
}


# RUN RESULTS

def printed(paths, names=None):
    """Figures printed as name = value in the first of paths that exist, merged in order."""
    figures, found = {}, []
    for path in paths if isinstance(paths, (list, tuple)) else [paths]:
        if path.is_file():
            found.append(path)
            for key, value in PRINTED.findall(path.read_text()):
                figures.setdefault(key, float(value))
    if not found:
        raise InputError(f"none of {', '.join(str(path) for path in paths)} exists")
    missing = [name for name in names or [] if name not in figures]
    if missing:
        raise InputError(f"{', '.join(str(path) for path in found)} printed no {', '.join(missing)}")
    return figures


def bench_logs(runs, bench, where, run="witness-pulse"):
    folder = runs / run / "spec" / bench / where
    return [folder / "post.log", folder / "command.log", folder / "run.log", folder / f"{bench}.txt"]


def read_figures(runs, config):
    path = runs / config / "report.json"
    if not path.is_file():
        raise InputError(f"{path} is missing")
    return json.loads(path.read_text()).get("figures", {})


# TABLES

def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def rst_table(header, rows, widths):
    return "\n".join(list_table(header, rows, widths)) + "\n"


def row_lines(runs):
    lines = []
    for config, path in CONFIGS.items():
        values = read_values(runs / config / "spec" / "values.csv")
        for row in load_config(ROOT / path).get("spec", []):
            name = row["name"]
            found = {where: value for (row_name, where), (value, _) in values.items() if row_name == name}
            if not found:
                raise InputError(f"row {name} of {path} has no value in the run")
            bench = row["figure"].split(".")[0]
            netlist = "schematic" if config == "witness-pulse-schematic" else NETLIST.get(bench, "extracted core")
            numbers = list(found.values())
            if row.get("samples"):
                statistic = row.get("statistic")
                where = f"{statistic} of {row['samples']} seeds" if statistic else f"{row['samples']} seeds"
                typical = None
            else:
                typical = found.get("tt")
                where = ", ".join(found) if len(found) < len(CORNERS) else "4 corners"
            limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
            lines.append([name, row.get("about", ""), number(min(numbers)), "" if typical is None else number(typical),
                          number(max(numbers)), row.get("unit", ""), limit, netlist, f"``signoff run {path}``, {where}"])
    return lines


# CURVES

def save(figure, path, source):
    figure.suptitle(f"Generated by doc/datasheet.py: {source}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def label(axis, x, y):
    axis.set_xlabel(x)
    axis.set_ylabel(y)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)


def corner_curves(runs, plots):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.8), sharex=True)
    for corner in CORNERS:
        gain = np.loadtxt(runs / "witness-pulse/spec/ac" / corner / "gain.txt")
        frequency, inoise = read_noise(runs / "witness-pulse/spec/noise" / corner / "noise.txt")
        top.plot(gain[:, 0] / 1e9, gain[:, 1], label=corner)
        bottom.plot(frequency / 1e9, 10 * np.log10(spot_factor(inoise, 50.0)), label=corner)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("spot NF (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize=7, ncol=2)
    return save(figure, plots / "datasheet_gain_nf.png", "benches ac and noise, extracted core")


def compression_curves(runs, plots):
    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    for corner in CORNERS:
        power, paths = read_steps(runs / "witness-pulse/spec/compression" / corner / "steps.txt")
        gain = 20 * np.log10(np.array(step_amplitudes(paths, 4e9))) - power
        axis.plot(power, gain - gain[0], marker=".", label=corner)
    axis.axhline(-1.0, color="0.5", linestyle="--", linewidth=0.8)
    label(axis, "available input power at 4 GHz (dBm)", "gain change (dB)")
    return save(figure, plots / "datasheet_compression.png", "bench compression, extracted core")


def seed_errors(runs):
    folder = runs / "witness-pulse/spec/testmode"
    samples = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise InputError(f"{folder} holds no mismatch samples")
    return np.array([printed([path / "post.log"], ["signed_error_db"])["signed_error_db"] for path in samples])


def spread_curve(errors, mean, sigma, plots):
    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    axis.hist(errors, bins=10, density=True, alpha=0.6, label=f"{len(errors)} seeds, extracted core")
    span = max(4 * sigma, np.max(np.abs(errors - mean)) * 1.2)
    grid = np.linspace(mean - span, mean + span, 200)
    axis.plot(grid, np.exp(-0.5 * ((grid - mean) / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi)), label="model")
    label(axis, "estimate less AC gain at tt (dB)", "density (1/dB)")
    return save(figure, plots / "datasheet_test_error.png", "benches testmode and model")


# TEST MODE

def pin_rows(compression, testmode, constants, cdc):
    out_dc = span((compression[corner]["out_dc_v"] for corner in CORNERS))
    idle = span((testmode[corner]["ref_off"] for corner in CORNERS))
    r_test = span((testmode[corner]["r_test"] for corner in CORNERS), 1)
    return [
        ["rf_in", "input", f"AC-coupled through the {cdc * 1e12:.1f} pF DC block", "antenna, through La to the core's gate"],
        ["out", "output", f"DC {out_dc} V over the corners", "source follower into 150 fF"],
        ["test_in", "input", f"0 V DC, tone up to {constants['v1'] * 2e3:g} mV from 50 ohm",
         f"tester tone; {r_test} ohm to vss in test mode"],
        ["det_ref", "output", f"DC, {idle} V with the tone off", "detector on test_in, driven from about 100 kohm"],
        ["det_out", "output", "DC, as det_ref", "detector on out, driven from about 100 kohm"],
        ["core_en", "input", "CMOS, 0 or vdd", "amplifier bias on"],
        ["det_en", "input", "CMOS, 0 or vdd", "detectors on"],
        ["att_en", "input", "CMOS, 0 or vdd, from about 1 kohm or more (Integration)", "attenuator switches closed"],
        ["slot", "input", "CMOS, 0 or vdd", "receive window; with duty high the core and follower draw current only while slot is high"],
        ["duty", "input", "CMOS, 0 or vdd", "duty-cycled mode, from mode_ctrl; low makes slot ignored"],
        ["vdd", "supply", "1.08 to 1.32 V", ""],
        ["vss", "supply", "0 V", ""],
    ]


def tester_constants(runs):
    """V1 as the tt run of the test-mode bench set it, and the constants the tester read."""
    v1 = printed([runs / "witness-pulse/spec/testmode/tt/testmode.txt"], ["v1"])["v1"]
    return {"v1": v1, **read_constants()}


def corner_figures(runs, bench, names):
    return {corner: printed(bench_logs(runs, bench, corner), names) for corner in CORNERS}




def rtl_parameter(name):
    text = (ROOT / "rtl/mode_ctrl.sv").read_text()
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not found:
        raise InputError(f"rtl/mode_ctrl.sv has no parameter {name}")
    return int(found.group(1))


def span(values, digits=2):
    values = list(values)
    return f"{min(values):.{digits}f} to {max(values):.{digits}f}"


# NETLIST AND MATCH

PARAMETER = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
NETLIST_PARAMETERS = ["la", "lpk", "cdc_w", "cdc_l"]
MODEL_MATCH = ["la_design_nh", "la_best_nh", "cb_design_pf", "cb_best_pf", "gate_wiring_ff", "fp_gap_db"]


def netlist_parameters(path, names=NETLIST_PARAMETERS):
    """Top-level .param values of a netlist, the last definition of each as ngspice takes it."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    found, depth = {}, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        code = line.split(";")[0].strip()
        word = code.split()[0].lower() if code else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth = max(depth - 1, 0)
        elif word == ".param" and depth == 0:
            for name, value in PARAMETER.findall(code[len(".param"):]):
                found[name.lower()] = (value, f"{path} line {number}")
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path} has no .param {', '.join(missing)}")
    return {name: spice_number(*found[name]) for name in names}


def integration_notes(parameters, core_view, match):
    """The integration notes from the netlist's parameters, the model's core view at tt and its match per corner."""
    if not math.isclose(core_view["la"], parameters["la"], rel_tol=1e-6):
        raise InputError(f"the model run simulated La {core_view['la'] * 1e9:g} nH, its netlist gives {parameters['la'] * 1e9:g} nH")
    typical = match["tt"]
    if not math.isclose(typical["la_design_nh"], parameters["la"] * 1e9, rel_tol=1e-6):
        raise InputError(f"the model run's la_design_nh {typical['la_design_nh']:g} differs from the netlist's La")
    text = INTEGRATION.format(
        la=parameters["la"] * 1e9, lpk=parameters["lpk"] * 1e9, coil_q=core_view["coil_q"],
        cdc_w=parameters["cdc_w"] * 1e6, cdc_l=parameters["cdc_l"] * 1e6, cdc=core_view["cdc"] * 1e12,
        cb=typical["cb_design_pf"] * 1e3, wiring=typical["gate_wiring_ff"], c_rf=core_view["c_rf"] * 1e15,
    )
    rows = [[corner, f"{figure['cb_design_pf'] * 1e3:.0f}", f"{figure['gate_wiring_ff']:.1f}", f"{figure['la_best_nh']:.2f}",
             f"{figure['cb_best_pf'] * 1e3:.0f}", f"{figure['fp_gap_db']:.3f}"] for corner, figure in match.items()]
    return text, rows


def core_view_figures(runs, names):
    return printed([runs / "witness-pulse/spec/model/tt/core_view.log"], names)


def dc_block(runs):
    return core_view_figures(runs, ["cdc"])["cdc"]


def match_figures(runs):
    core_view = core_view_figures(runs, ["la", "cdc", "coil_q", "c_rf"])
    parameters = netlist_parameters(runs / "witness-pulse/spec/noise/tt/run.sp")
    return integration_notes(parameters, core_view, corner_figures(runs, "model", MODEL_MATCH))


# SUPPLY

SUPPLY_POINTS = [1e6, 1e7, 1e8, 1e9, 4e9]
SUPPLY_CURVES = ["tt", "ss_hot"]
# make supply runs the bench with signoff sim, because no row uses it
SUPPLY_RUN = "witness-pulse-supply"


def supply_curve(runs, plots):
    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    for corner in SUPPLY_CURVES:
        frequency, level, _ = read_curve(runs / SUPPLY_RUN / "spec/supply" / corner / "supply.txt")
        axis.semilogx(frequency, level, label=corner)
    axis.axvspan(3.1e9, 5e9, color="0.85", zorder=0, label="3.1 to 5 GHz")
    label(axis, "frequency (Hz)", "vdd to out (dB)")
    return save(figure, plots / "datasheet_supply.png", "bench supply, extracted core")


def supply_rows(runs):
    names = ["supply_noise_nv", "supply_band_max_db", "supply_input_max_db"]
    figures = {corner: printed(bench_logs(runs, "supply", corner, SUPPLY_RUN), names) for corner in CORNERS}
    rows = []
    for corner in CORNERS:
        frequency, level, _ = read_curve(runs / SUPPLY_RUN / "spec/supply" / corner / "supply.txt")
        points = transfer_at(frequency, level, SUPPLY_POINTS)
        figure = figures[corner]
        rows.append([corner, *(f"{value:.1f}" for value in points), f"{figure['supply_band_max_db']:.1f}",
                     f"{figure['supply_noise_nv']:.2f}"])
    return rows, figures


# DUTY-CYCLED MODE

# make duty-sweep runs the power bench at several slot widths at tt
DUTY_RUN = "witness-pulse-duty"
DUTY_POINTS = 3

DUTY = """In the duty-cycled mode the core and follower currents flow only while slot
is high. mode_ctrl raises duty once lna_en and duty_req are high and the core
has run for its settling count, and drops it for a test. With duty low, slot
does nothing, so normal and test modes are those of the sections above.

Between slots the reference keeps running and every bias node holds its
charge: M1's gate on the DC block, the cascode's replica gate, the follower's
gate (clamped to vdd) and the sink's gate. The slot gates the current through
logic gates alone, so it needs no clock and may be as short as its use. The
amplifier draws {off_uw:.0f} uW between slots at tt, which is the reference.

The slot must open at least {lead:g} ns before the first pulse to be received
(the lead of the duty_function bench, with the wake-up below inside it). A slot
shorter than the lead plus the burst loses the burst's start. The core and
follower biases are refreshed while a slot is open. Slots of {shortest:g} ns (lead
plus one {burst:g} ns burst) gave a pulse gain within 0.03 dB of that with {width:g} ns slots
at tt and ss_cold (``signoff sim signoff/witness-pulse.toml duty_function
--at slot_width={shortest:g}n``, extracted core), and shorter slots were not run.

"""


def duty_figures(runs):
    wake = corner_figures(runs, "wake", ["wake_ns", "final_db"])
    function = corner_figures(runs, "duty_function", ["gain_4g_db", "duty_us"])
    rows = [[corner, f"{wake[corner]['wake_ns']:.2f}", f"{wake[corner]['final_db']:+.2f}",
             f"{function[corner]['gain_4g_db']:.2f}"] for corner in CORNERS]
    return rows


def duty_power(runs):
    """Average power against duty cycle at tt from make duty-sweep, the duty cycle from each run's deck."""
    folders = sorted((runs / DUTY_RUN / "spec/duty_power").glob("tt_slot_width_*"))
    points = []
    for folder in folders:
        deck = netlist_parameters(folder / "run.sp", ["slot_width", "period"])
        figures = printed(bench_logs(runs, "duty_power", folder.name, DUTY_RUN), ["duty_power_mw", "off_power_mw"])
        points.append((100 * deck["slot_width"] / deck["period"], figures["duty_power_mw"], figures["off_power_mw"]))
    if len(points) < DUTY_POINTS:
        raise InputError(f"{runs / DUTY_RUN} holds {len(points)} duty cycles, at least {DUTY_POINTS} are needed (make duty-sweep)")
    return sorted(points)


def slot_timing(runs):
    """Lead, burst, slot width and period in ns, as the duty_function deck set them."""
    deck = netlist_parameters(runs / "witness-pulse/spec/duty_function/tt/run.sp", ["lead", "burst", "slot_width", "slot_period"])
    return {name: value * 1e9 for name, value in deck.items()}


def duty_curve(points, continuous_mw, plots):
    figure, axis = plt.subplots(figsize=(5.2, 3.0))
    duty = [point[0] for point in points]
    axis.plot(duty, [point[1] for point in points], "o-", label="duty_power bench, tt")
    axis.plot([0, 100], [points[0][2], continuous_mw], "--", color="0.5", label="between slots to continuous")
    axis.axhline(1.3, color="0.3", linewidth=0.8, label="1.3 mW at 10 %")
    label(axis, "slot duty cycle (%)", "average power (mW)")
    return save(figure, plots / "datasheet_duty.png", "bench duty_power at tt, extracted core (make duty-sweep)")


# PAD CAPACITANCE

def pad_cost(runs):
    """F_p at tt with extra capacitance on rf_in, match as drawn, from the noise model."""
    from witness_pulse.match import pulse_weighted
    from witness_pulse.model import core_from_logs

    core, net = core_from_logs(runs / "witness-pulse/spec/model/tt")
    base = 10 * math.log10(pulse_weighted(core, net))
    rows = []
    for extra in PAD_CAPACITANCE_FF:
        trial = type(net)(**{**net.__dict__, "c_rf": net.c_rf + extra * 1e-15})
        rows.append((extra, 10 * math.log10(pulse_weighted(core, trial)) - base))
    return rows


# DATASHEET

def compose(runs, plots):
    rows = row_lines(runs)
    figures = read_figures(runs, "witness-pulse")
    constants = tester_constants(runs)
    testmode = corner_figures(runs, "testmode", ["signed_error_db", "r_test", "ref_off", "ref_3", "out_3", "iref_ua"])
    antenna = corner_figures(runs, "testmode_antenna", ["signed_error_db"])
    model = corner_figures(runs, "model", ["test_mean_db", "test_sigma_db", "test_worst20_db", "test_yield_pct"])
    compression = corner_figures(runs, "compression", ["out_dc_v"])
    pulse = corner_figures(runs, "pulse", ["det_unsettled_uv"])
    errors = seed_errors(runs)
    settle_cycles = rtl_parameter("SETTLE_CYCLES")
    attach_cycles = rtl_parameter("ATTACH_CYCLES")
    ready_cycles = SYNC_CYCLES + settle_cycles + attach_cycles

    gain_plot = corner_curves(runs, plots)
    compression_plot = compression_curves(runs, plots)
    spread_plot = spread_curve(errors, model["tt"]["test_mean_db"], model["tt"]["test_sigma_db"], plots)
    pads = pad_cost(runs)

    text = []
    add = text.append
    add(".. Generated by doc/datasheet.py (make datasheet) from the signoff runs in\n"
        "   build/signoff and the noise and test-error model. Edit the generator,\n"
        "   not this file.\n")
    add("witness-pulse datasheet\n=======================\n")
    add(OVERVIEW)

    add("Pins\n----\n")
    add(rst_table(["Pin", "Direction", "Level", "Function"], pin_rows(compression, testmode, constants, dc_block(runs)), [12, 10, 30, 48]))
    add(CONTROLLER_PINS)
    add(rst_table(["Pin", "Direction", "Function"], CONTROLLER_ROWS, [12, 10, 78]))

    add("Operating conditions\n--------------------\n")
    add(rst_table(["Quantity", "Range", "Note"], CONDITIONS, [25, 25, 50]))

    add("Performance\n-----------\n")
    add(PERFORMANCE)
    table = rows
    add(rst_table(["Row", "Figure", "Min", "Typ", "Max", "Unit", "Limit", "Netlist", "Run"], table,
                  [10, 26, 6, 6, 6, 5, 10, 9, 22]))
    ratio = figures.get("test_sigma_ratio")
    if ratio is None:
        raise InputError("the run's report holds no test_sigma_ratio")
    add(f"The model's sigma of the test-mode error at tt is {ratio:.2f} times the sigma of the 20-seed run "
        "(goal test_sigma_ratio of signoff/witness-pulse.toml).\n")
    add(ROW_CONDITIONS)

    add("Curves\n------\n")
    add(f"Gain and spot noise figure at the four corners (extracted core, runs of the ac and noise benches in "
        f"``signoff run signoff/witness-pulse.toml``), 3.1 to 5 GHz.\n\n"
        f".. image:: plots/{gain_plot.name}\n")
    add(f"Gain change against available input power at 4 GHz (compression bench, extracted core). The dashed line "
        f"marks 1 dB of compression.\n\n.. image:: plots/{compression_plot.name}\n")

    add("Test-mode error\n---------------\n")
    add(SPREAD)
    spread = []
    for corner in CORNERS:
        figure = model[corner]
        spread.append([corner, f"{testmode[corner]['signed_error_db']:+.3f}", f"{figure['test_mean_db']:+.3f}",
                       f"{figure['test_sigma_db']:.3f}", f"{figure['test_worst20_db']:.3f}", f"{figure['test_yield_pct']:.6g}"])
    add(rst_table(["Corner", "Transistors (dB)", "Model mean (dB)", "Model sigma (dB)", "Model worst of 20 (dB)",
                   "Yield within 1.5 dB (%)"], spread, [12, 16, 16, 16, 20, 20]))
    add(f"The 20 seeds at tt (extracted core, bench testmode) have a mean of {errors.mean():+.3f} dB, a sigma of "
        f"{errors.std(ddof=1):.3f} dB and a worst error of {np.max(np.abs(errors)):.3f} dB.\n\n"
        f".. image:: plots/{spread_plot.name}\n")

    add("Test-mode timing\n----------------\n")
    add(TIMING.format(sync=SYNC_CYCLES, settle=settle_cycles, attach=attach_cycles, ready=ready_cycles,
                      unsettled=max(pulse[corner]["det_unsettled_uv"] for corner in CORNERS)))
    timing = [[f"{clock}", f"{SYNC_CYCLES / clock * 1e3:.0f}", f"{(SYNC_CYCLES + settle_cycles) / clock:.2f}",
               f"{ready_cycles / clock:.2f}"] for clock in CLOCKS_MHZ]
    add(rst_table(["Clock (MHz)", "det_en after test_req (ns)", "att_en after test_req (us)", "test_ready after test_req (us)"],
                  timing, [16, 28, 28, 28]))

    add("Tester procedure\n----------------\n")
    add(PROCEDURE.format(v1=constants["v1"] * 1e3, quarter=constants["v1"] * 250, half=constants["v1"] * 500,
                         double=constants["v1"] * 2e3, ratio=constants["att_ratio"], r_nominal=constants["r_nominal"],
                         slope=constants["slope_db_per_pct"], offset=constants["mode_offset_db"],
                         r_span=span((testmode[corner]["r_test"] for corner in CORNERS), 1),
                         step=(testmode["tt"]["ref_off"] - testmode["tt"]["ref_3"]) * 1e3))
    add(rst_table(["Constant", "Value", "Source"], [
        ["A", f"{constants['att_ratio']:.4f}", "open-circuit ratio of the attenuator at tt"],
        ["r_nominal", f"{constants['r_nominal']:.1f} ohm", "DC resistance of test_in in test mode at tt"],
        ["slope", f"{constants['slope_db_per_pct']:.4f} dB/%", "fall of the 4 GHz gain per percent of source resistance at tt"],
        ["mode offset", f"{constants['mode_offset_db']:.3f} dB", "small-signal estimate less the AC gain at tt"],
    ], [20, 20, 60]))
    add("``make tester-constants`` takes the constants from the small-signal runs of the design at tt and writes\n"
        "them to ``witness_pulse/tester_constants.txt``, the file the tester reads. They are taken again after\n"
        "every design change, and the row test_error_tt fails while they are stale.\n")
    add(ANTENNA.format(tt=antenna["tt"]["signed_error_db"], span=span((antenna[corner]["signed_error_db"] for corner in CORNERS))))

    add("Duty-cycled mode\n----------------\n")
    points = duty_power(runs)
    power = printed(bench_logs(runs, "power", "tt"), ["power_mw"])["power_mw"]
    timing = slot_timing(runs)
    add(DUTY.format(off_uw=points[0][2] * 1e3, lead=timing["lead"], burst=timing["burst"],
                    shortest=timing["lead"] + timing["burst"], width=timing["slot_width"]))
    add(rst_table(["Corner", "Wake-up to within 1 dB (ns)", "Gain left to settle at 20 ns (dB)",
                   "Pulse gain in slots, 4 GHz (dB)"], duty_figures(runs), [12, 28, 30, 30]))
    add("Wake-up is timed from the slot's 50 % point with a -40 dBm tone at 4 GHz after 70 ns without a slot\n"
        "(bench wake). The pulse gain is that of the whole circuit with its controller, bursts of eight pulses\n"
        f"{timing['lead']:g} ns after each slot opens, slots of {timing['slot_width']:g} ns every {timing['slot_period']:g} ns (bench duty_function). Both are on the\n"
        "extracted core.\n")
    add(rst_table(["Slot duty cycle (%)", "Average power at tt (mW)"],
                  [[f"{duty:g}", f"{mw:.3f}"] for duty, mw, _ in points], [30, 30]))
    add(f"One run of the bench duty_power for each slot width (``make duty-sweep``). Continuous operation draws "
        f"{power:.2f} mW at tt.\n\n.. image:: plots/{duty_curve(points, power, plots).name}\n")

    add("Supply requirement\n------------------\n")
    add(SUPPLY)
    add(f".. image:: plots/{supply_curve(runs, plots).name}\n")
    supply, supply_figures = supply_rows(runs)
    add(rst_table(["Corner", "1 MHz (dB)", "10 MHz (dB)", "100 MHz (dB)", "1 GHz (dB)", "4 GHz (dB)",
                   "Largest, 3.1 to 5 GHz (dB)", "Noise on vdd for 0.1 dB of F_p (nV/rtHz)"], supply,
                  [10, 10, 10, 10, 10, 10, 18, 22]))
    add(SUPPLY_NOISE.format(least=min(figure["supply_noise_nv"] for figure in supply_figures.values()),
                            input_least=-max(figure["supply_input_max_db"] for figure in supply_figures.values())))

    add("Integration\n-----------\n")
    integration, match = match_figures(runs)
    add(integration)
    add(rst_table(["Extra capacitance on rf_in (fF)", "F_p change at tt, match as drawn (dB)"],
                  [[f"{extra}", f"{cost:+.3f}"] for extra, cost in pads], [50, 50]))
    add(MATCH)
    add(rst_table(["Corner", "Cb (fF)", "Gate wiring (fF)", "Best La (nH)", "Best Cb (fF)", "F_p above the minimum (dB)"],
                  match, [12, 14, 16, 16, 16, 26]))
    add(NOT_EXTRACTED)
    return "\n".join(text)


def main(argv):
    runs = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/datasheet.rst"
    try:
        text = compose(runs, out.parent / "plots")
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
