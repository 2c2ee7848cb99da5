import math
import re
from pathlib import Path

import numpy as np

from .match import Core, Network, best_match, gain, pulse_weighted
from .pulse import noise_figures, read_noise
from .readers import InputError
from .spice import need, run_deck

ROOT = Path(__file__).resolve().parent.parent
RG_NOMINAL = 19e3  # gate bias rhigh; its noise is under 0.02 dB of F_p

# Loads of the top level that the core sees, repeated here because the
# extraction deck opens the input network that the top level closes.
CORE_VIEW = """* core seen from its gate
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/coil.spice"

vsup sup 0 {{vdd}}
rsup sup vdd 0.2
ven en_src 0 {{vdd}}
ren en_src core_en 1k
xref iref_core iref_sf iref_det_a iref_det_b 0 vdd 0 beta_ref
xcore g pk out iref_core iref_sf core_en vdd 0 lna_core
xlpk pk vdd coil l={lpk}
xdet out det_out iref_det_b vdd 0 env_detector
cload out 0 150f
cw_gate g 0 15f
cw_out out 0 15f

* gate drive and probes
vgate gate_src 0 dc 0 ac 1
cgate gate_src g 1n
vprobe_cm probe_cm 0 dc 0 ac 1
xprobe_cm probe_cm 0 cap_cmim w={cm_w} l={cm_l}
vprobe_dc probe_dc 0 dc 0 ac 1
xprobe_dc probe_dc 0 cap_cmim w={cdc_w} l={cdc_l}

* rf_in with the test path off
vrf rf 0 dc 0 ac 1
xatt test_in rf att_off vdd 0 attenuator
ratt att_off 0 1k
rtest test_in 0 50
xdet_ref test_in det_ref iref_det_a vdd 0 env_detector
cw_rf rf 0 20f
cw_test test_in 0 20f

.control
op
ac lin 1 4g 4g
let w = 2 * pi * 4e9
let y_gate = -i(vgate) / v(g)
let cin = imag(y_gate) / w
let gin = real(y_gate)
let gain_gate = mag(v(out) / v(g))
let cm = -imag(i(vprobe_cm)) / w
let cdc = -imag(i(vprobe_dc)) / w
let y_rf = -i(vrf)
let g_rf = real(y_rf)
let c_rf = imag(y_rf) / w
echo "cin = $&cin"
echo "gin = $&gin"
echo "gain_gate = $&gain_gate"
echo "cm = $&cm"
echo "cdc = $&cdc"
echo "g_rf = $&g_rf"
echo "c_rf = $&c_rf"
noise v(out) vgate lin 1 4g 4g
setplot noise1
let en = inoise_spectrum
echo "en = $&en"
.endc
.end
"""


def design_values():
    """Sizes that the model needs from the netlists: gate MIM, DC block, coils."""
    core = (ROOT / "circuits/lna_core.spice").read_text()
    top = (ROOT / "circuits/witness_pulse.spice").read_text()
    cm = re.search(r"^xcm g vss cap_cmim w=(\S+) l=(\S+)", core, re.M)
    cdc = re.search(r"^xcdc rf_in a cap_cmim w=(\S+) l=(\S+)", top, re.M)
    la = re.search(r"^xla a g coil l=(\S+)", top, re.M)
    lpk = re.search(r"^xlpk pk vdd coil l=(\S+)", top, re.M)
    if not (cm and cdc and la and lpk):
        raise InputError("gate MIM, DC block or coils not found in the netlists")
    return {"cm_w": cm[1], "cm_l": cm[2], "cdc_w": cdc[1], "cdc_l": cdc[2], "la": spice_number(la[1]), "lpk": lpk[1]}


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise InputError(f"{text} is not a SPICE number")
    return float(match[1]) * scale.get(match[2], 1.0)


def extract_core(header, netlist, folder, temp_c):
    sizes = design_values()
    deck = CORE_VIEW.format(header=header, netlist=netlist, root=ROOT, **sizes)
    values = run_deck(deck, folder, "core_view")
    cin, gin, gain_gate, cm, cdc, g_rf, c_rf, en = need(values, ["cin", "gin", "gain_gate", "cm", "cdc", "g_rf", "c_rf", "en"], "core_view")
    core = Core(cgs=cin - cm, gin=gin - 1 / RG_NOMINAL, en2=en ** 2, rg=RG_NOMINAL, gain_gate=gain_gate, temp_k=temp_c + 273.15)
    net = Network(la=sizes["la"], cb=cin, cdc=cdc, g_rf=g_rf, c_rf=c_rf)
    return core, net


def transistor_fp(header, netlist, folder):
    bench = (ROOT / "benches/noise.sp").read_text()
    bench = bench.replace(".include ../circuits/witness_pulse.spice", f'.include "{ROOT}/circuits/witness_pulse.spice"')
    title, rest = bench.split("\n", 1)
    run_deck(f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}', folder, "noise")
    frequency, inoise = read_noise(Path(folder) / "noise.txt")
    return noise_figures(frequency, inoise)["fp_db"]


def model_figures(header, netlist, folder, temp_c):
    core, net = extract_core(header, netlist, folder, temp_c)
    fp_model = 10 * math.log10(pulse_weighted(core, net))
    fp_spice = transistor_fp(header, netlist, folder)
    best, fp_best = best_match(core, net)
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
        "cgs_pf": core.cgs * 1e12,
        "gain_model_4g_db": 20 * math.log10(float(gain(np.array([4e9]), core, net)[0])),
    }
