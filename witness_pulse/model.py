import math
import re
from pathlib import Path

import numpy as np

from .device import cascode_gain, cascode_noise, device_figures, drain_current_noise, follower_noise, m1_device, read_two_port
from .match import FLATNESS_LIMIT, NOISE_TERMS, SPOT, Core, Network, Rest, best_match, coil_flatness, flatness, gain, pulse_shares, pulse_weighted
from .pulse import noise_figures, read_noise
from .readers import InputError, named_columns, spice_number
from .spice import ECHOED, need, run_deck
from .testerror import detector_drive, error_figures, procedure_constants

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SCHEMATIC = ROOT / "circuits" / "lna_core.spice"
RELATIVE_INCLUDE = re.compile(r'^\.include\s+"?([^"/\s][^"\s]*)"?\s*$', re.I | re.M)
RG_NOMINAL = 19e3  # gate bias rhigh; its noise is under 0.02 dB of F_p

# devices whose mismatch the test-error model takes, by block and instance
MISMATCH_DEVICES = [
    ("attenuator", "xs1"), ("attenuator", "xs2"), ("attenuator", "xrse"), ("attenuator", "xrsh"),
    ("env_detector", "xrectifier"), ("env_detector", "xdiode"), ("env_detector", "xload"), ("env_detector", "xcouple"),
    ("beta_ref", "xp_det_a"),
]



def subckt_lines(netlist, block):
    """Field lists of the lines inside one subcircuit of the netlist, comments dropped."""
    inside, found, lines = False, False, []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split(";")[0].split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == block
            found = found or inside
        elif word == ".ends":
            inside = False
        elif inside:
            lines.append(fields)
    if not found:
        raise InputError(f"{netlist} holds no {block}")
    return lines


def net_wiring(netlist, net):
    """Capacitors on one net inside lna_core: drawn wiring, or nothing on a schematic."""
    total = 0.0
    for fields in subckt_lines(netlist, "lna_core"):
        if fields[0].lower().startswith("c") and net in (name.lower() for name in fields[1:3]):
            if len(fields) < 4:
                raise InputError(f"{netlist}: capacitor without a value: {' '.join(fields)}")
            total += spice_value(fields[3], netlist)
    return total


def gate_wiring(netlist):
    return net_wiring(netlist, "g")


def spice_value(text, netlist, what="a capacitance"):
    try:
        return spice_number(text, netlist)
    except InputError:
        raise InputError(f"{netlist}: {text} is not {what}") from None


def instance_geometry(netlist, block, instance):
    """w, l and m of one device line inside a subcircuit of the netlist."""
    try:
        lines = subckt_lines(netlist, block)
    except InputError:
        raise InputError(f"{netlist} has no {instance} in {block}, nor any {block}") from None
    for fields in lines:
        if fields[0].lower() != instance:
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if "w" not in sizes or "l" not in sizes:
            raise InputError(f"{netlist}: {instance} in {block} has no w and l")
        w, l = (spice_value(sizes[key], netlist, "a size") for key in ("w", "l"))
        m = spice_value(sizes.get("m", "1"), netlist, "a multiplier")
        if not (w > 0 and l > 0 and m >= 1):
            raise InputError(f"{netlist}: {instance} in {block} has w={w:g}, l={l:g}, m={m:g}")
        return w, l, m
    raise InputError(f"{netlist} has no {instance} in {block}")


CORE_FIGURES = ["la", "cin", "gin", "gain_gate", "cdc", "coil_q", "g_rf", "c_rf", "cin_held", "gin_held"]
OPERATING_POINT = ["m1_vg", "m1_vd", "m2_vg", "m2_vd", "follower_vg", "follower_vs", "sink_vg"]

# Holding M1's drain must take off at least this share of Cin. A drain node
# that does not exist in the netlist leaves Cin as it was.
MIN_MILLER_SHARE = 0.01


def core_and_network(values, cm, temp_c, device, rest, wiring=0.0, gains=None):
    la, cin, gin, gain_gate, cdc, coil_q, g_rf, c_rf, cin_held, gin_held = need(values, CORE_FIGURES, "core_view")
    if not (cin > cm + wiring and cm > 0):
        raise InputError(f"Cin at xwp.g ({cin:.4g} F) does not exceed Cm ({cm:.4g} F) and the gate wiring ({wiring:.4g} F)")
    if not (cm + wiring < cin_held < cin * (1 - MIN_MILLER_SHARE)):
        raise InputError(f"Cin with M1's drain held ({cin_held:.4g} F) is not between Cm and wiring ({cm + wiring:.4g} F) and Cin ({cin:.4g} F): "
                         "core_view holds xwp.xcore.d1, which must be M1's drain")
    for name in Rest.PARTS:
        if not np.all(getattr(rest, name) > 0):
            raise InputError(f"the {name} block run gives no noise at the gate")
    freq, band = (None, None) if gains is None else gains
    core = Core(
        cgs=cin - cm, gin=gin - 1 / RG_NOMINAL, rest=rest, rg=RG_NOMINAL, device=device,
        miller=cin - cin_held, miller_g=gin - gin_held, gain_gate=gain_gate, temp_k=temp_c + 273.15, wiring=wiring,
        gain_freq=freq, gain_band=band,
    )
    net = Network(la=la, cb=cin, cdc=cdc, g_rf=g_rf, c_rf=c_rf, coil_q=coil_q)
    return core, net


# DECKS
def bench_deck(name, header, netlist=None, params=None):
    """A deck of benches/ with the corner's models and cells after its title.

    The deck runs in the bench's own folder, so its relative includes are made
    absolute here and nowhere else. params override its .param values, and go
    in just before the control section because ngspice takes the last
    definition.
    """
    title, rest = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    rest = RELATIVE_INCLUDE.sub(lambda found: f'.include "{(BENCHES / found[1]).resolve()}"', rest)
    includes = [f'.include "{header}"'] + ([f'.include "{netlist}"'] if netlist else [])
    if params:
        overrides = "".join(f".param {key}={value:.10g}\n" for key, value in params.items())
        head, control, tail = rest.partition("\n.control")
        if not control:
            raise InputError(f"benches/{name}.sp has no control section")
        rest = f"{head}\n{overrides}{control}{tail}"
    return "\n".join([title, *includes, rest])


def run_bench(name, header, netlist, folder, params=None):
    return run_deck(bench_deck(name, header, netlist, params), folder, name)


def m1_from_run(folder, echoed):
    return m1_device(read_two_port(folder, echoed), echoed)


def instance_sizes(netlist, block, instance, names):
    """Named sizes of one device line inside a subcircuit, as numbers."""
    for fields in subckt_lines(netlist, block):
        if fields[0].lower() != instance:
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        missing = [name for name in names if name not in sizes]
        if missing:
            raise InputError(f"{netlist}: {instance} in {block} has no {', '.join(missing)}")
        return {name: spice_value(sizes[name], netlist, "a size") for name in names}
    raise InputError(f"{netlist} has no {instance} in {block}")


def block_params(values):
    """Sizes from the lna_core schematic and voltages of the core view for the block decks."""
    vg, vd, m2_vg, m2_vd, follower_vg, follower_vs, sink_vg = need(values, OPERATING_POINT, "core_view")
    if not (0 < vg and 0 < vd < m2_vd and 0 < sink_vg and vd < m2_vg and 0 < follower_vs < follower_vg):
        raise InputError(f"core_view puts M1 at vg {vg:g} V and vd {vd:g} V, M2 at vg {m2_vg:g} V and vd {m2_vd:g} V, "
                         f"the follower at vg {follower_vg:g} V and vs {follower_vs:g} V and the sink's gate at {sink_vg:g} V")
    m2 = instance_sizes(SCHEMATIC, "lna_core", "xm2", ["w", "l", "ng"])
    load = instance_sizes(SCHEMATIC, "lna_core", "xrl", ["w", "l"])
    follower = instance_sizes(SCHEMATIC, "lna_core", "xmsf", ["w", "l", "ng"])
    sink = instance_sizes(SCHEMATIC, "lna_core", "xms", ["w", "l", "ng"])
    return {
        "m1_noise": {"gate_dc": vg, "drain_dc": vd},
        "cascode_noise": {**{f"m2_{key}": value for key, value in m2.items()}, "casg_dc": m2_vg, "gate_dc": vd, "drain_dc": m2_vd},
        "load_noise": {"rl_w": load["w"], "rl_l": load["l"], "drain_dc": m2_vd},
        "follower_noise": {**{f"sf_{key}": value for key, value in follower.items()},
                           **{f"sink_{key}": value for key, value in sink.items()}, "gate_dc": follower_vg, "drain_dc": follower_vs, "sink_dc": sink_vg},
    }


def on_sweep(freq, other, path):
    if other.size != freq.size or not np.allclose(other, freq, rtol=1e-9, atol=0):
        raise InputError(f"{path}: frequencies differ from the two-port runs")


def core_from_folder(folder, logs, temp_c, netlist):
    """Core and network from the logs and files of the model's block runs in folder."""
    folder = Path(folder)
    (cm,) = need(logs["gate_mim"], ["cm"], "gate_mim")
    m1 = read_two_port(folder, logs["m1_noise"])
    device = m1_device(m1, logs["m1_noise"])
    m2 = read_two_port(folder / "cascode", logs["cascode_noise"])
    (m2_ids,) = need(logs["cascode_noise"], ["ids"], "cascode_noise")
    if not m2_ids > 0:
        raise InputError(f"the copy of M2 carries {m2_ids:g} A")
    d1 = net_wiring(netlist, "d1")

    path = folder / "load_noise.txt"
    freq, (load,) = named_columns(path, ["onoise_spectrum"])
    on_sweep(m1.freq, freq, path)
    follower = read_two_port(folder / "follower", logs["follower_noise"])
    on_sweep(m1.freq, follower.freq, folder / "follower")
    path = folder / "core_gain.txt"
    freq, (gate_gain, follower_gain, out_re, out_im) = named_columns(path, ["gate_gain", "follower_gain", "out_re", "out_im"])
    on_sweep(m1.freq, freq, path)
    path = folder / "follower_node.txt"
    node_freq, (node_re, node_im) = named_columns(path, ["sfg_re", "sfg_im"])
    on_sweep(m1.freq, node_freq, path)

    rest = Rest(
        freq=m1.freq,
        load=drain_current_noise(m1, m2, d1, load ** 2),
        cascode=cascode_noise(m1, m2, d1),
        follower=follower_noise(follower, node_re + 1j * node_im, out_re + 1j * out_im, follower_gain),
    )
    core, net = core_and_network(logs["core_view"], cm, temp_c, device, rest, gate_wiring(netlist), (freq, gate_gain))
    return core, net, abs(np.interp(SPOT, m1.freq, cascode_gain(m1, m2, d1)))


def extract_core(header, netlist, folder, temp_c):
    """Core and network at one corner from the core view and the block runs at its operating point."""
    folder = Path(folder)
    logs = {"gate_mim": run_bench("gate_mim", header, None, folder), "core_view": run_bench("core_view", header, netlist, folder)}
    params = block_params(logs["core_view"])
    for block in ("cascode", "follower"):
        (folder / block).mkdir(exist_ok=True)
    logs["m1_noise"] = run_bench("m1_noise", header, None, folder, params["m1_noise"])
    logs["cascode_noise"] = run_bench("cascode_noise", header, None, folder / "cascode", params["cascode_noise"])
    logs["load_noise"] = run_bench("load_noise", header, netlist, folder, params["load_noise"])
    logs["follower_noise"] = run_bench("follower_noise", header, None, folder / "follower", params["follower_noise"])
    return core_from_folder(folder, logs, temp_c, netlist)


TEMPERATURE = re.compile(r"^\.temp\s+(\S+)\s*$", re.I | re.M)
LOGS = {"gate_mim": "gate_mim.log", "core_view": "core_view.log", "m1_noise": "m1_noise.log",
        "cascode_noise": "cascode/cascode_noise.log", "load_noise": "load_noise.log", "follower_noise": "follower/follower_noise.log"}


def core_from_logs(folder):
    """The core and network of a finished model run, from the logs, header and cells in its folder."""
    folder = Path(folder)
    header = folder / "header.spice"
    found = TEMPERATURE.search(header.read_text()) if header.is_file() else None
    if not found:
        raise InputError(f"{header} gives no .temp")
    temp_c = spice_value(found[1], header, "a temperature")
    logs = {}
    for name, log in LOGS.items():
        path = folder / log
        if not path.is_file():
            raise InputError(f"{path} is missing: the model bench has not run there")
        logs[name] = {key: float(value) for key, value in ECHOED.findall(path.read_text())}
    core, net, _ = core_from_folder(folder, logs, temp_c, folder / "cells.spice")
    return core, net


def transistor_fp(header, netlist, folder):
    run_bench("noise", header, netlist, folder)
    frequency, inoise = read_noise(Path(folder) / "noise.txt")
    return noise_figures(frequency, inoise)["fp_db"]


def predicted_test_error(header, netlist, folder, core, net):
    tester = procedure_constants(sorted(BENCHES.glob("testmode*")))
    mode = run_bench("testerror_mode", header, netlist, folder)
    attenuator = run_bench("testerror_attenuator", header, netlist, folder)
    bias = run_bench("testerror_bias", header, netlist, folder)

    # det_out gets the amplitude and drive that the buffer gives it at V1
    (level,) = need(mode, ["out_over_test"], "testerror_mode")
    ref_bias, out_bias = need(bias, ["ref_bias", "out_bias"], "testerror_bias")
    out_dc, r_buffer = detector_drive(mode)
    params = {"v1": tester.v1, "level": level, "ref_bias": ref_bias, "out_bias": out_bias, "out_dc": out_dc, "r_buffer": r_buffer}
    detector = run_bench("testerror_detector", header, netlist, folder, params)

    geometry = {key: instance_geometry(netlist, *key) for key in MISMATCH_DEVICES}
    return error_figures(tester, mode, attenuator, bias, detector, geometry, core, net)


def model_figures(header, netlist, folder, temp_c):
    core, net, cascode_share = extract_core(header, netlist, folder, temp_c)
    fp_model = 10 * math.log10(pulse_weighted(core, net))
    fp_spice = transistor_fp(header, netlist, folder)
    free, fp_free = best_match(core, net)
    best, fp_best = best_match(core, net, flatness_limit=FLATNESS_LIMIT)
    rest = {name: float(value[0]) for name, value in core.rest.at([SPOT]).items()}
    shares = pulse_shares(core, net)
    return {
        "fp_model_db": fp_model,
        "fp_spice_db": fp_spice,
        "fp_error_db": abs(fp_model - fp_spice),
        "fp_best_db": 10 * math.log10(fp_best),
        "fp_gap_db": fp_model - 10 * math.log10(fp_best),
        "la_design_nh": net.la * 1e9,
        "la_best_nh": best.la * 1e9,
        "cb_design_pf": net.cb * 1e12,
        "cb_best_pf": best.cb * 1e12,
        "fp_free_db": 10 * math.log10(fp_free),
        "la_free_nh": free.la * 1e9,
        "cb_free_pf": free.cb * 1e12,
        "flatness_model_db": flatness(core, net),
        "flatness_coil_db": coil_flatness(core, net),
        "flatness_best_db": coil_flatness(core, best),
        "flatness_free_db": coil_flatness(core, free),
        "cgs_pf": core.cgs * 1e12,
        "gate_wiring_ff": core.wiring * 1e15,
        "miller_ff": core.miller * 1e15,
        "rest_en_nv": math.sqrt(float(core.rest_en2()[0])) * 1e9,
        **{f"{name}_en_nv": math.sqrt(value) * 1e9 for name, value in rest.items()},
        "cascode_gain": cascode_share,
        **{f"share_{name}_pct": 100 * shares[name] / sum(shares.values()) for name in NOISE_TERMS},
        **device_figures(core.device, core.temp_k),
        "gain_model_4g_db": 20 * math.log10(float(gain(np.array([SPOT]), core, net)[0])),
        **predicted_test_error(header, netlist, folder, core, net),
    }
