import math
from pathlib import Path

import numpy as np

from .match import Core, Network, best_match, gain, pulse_weighted
from .pulse import noise_figures, read_noise
from .readers import InputError
from .spice import need, run_deck

ROOT = Path(__file__).resolve().parent.parent
RG_NOMINAL = 19e3  # gate bias rhigh; its noise is under 0.02 dB of F_p

# The top level with its input network left out. g is no port of
# witness_pulse, so the gate drive connects to xwp.g, the name that ngspice
# gives the net when it flattens the instance. Without a net g there the drive
# is left on a node of its own, and the Cin check below stops the run.
CORE_VIEW = """* core seen from its gate
.include "{header}"
.include "{netlist}"
.include "{root}/circuits/witness_pulse.spice"
.csparam la=la

vsup sup 0 {{vdd}}
rsup sup vdd 0.2
ven en_src 0 {{vdd}}
ren en_src core_en 1k
ratt att_off 0 1k
rtest test_in 0 50
xwp rf out test_in det_ref det_out core_en 0 att_off vdd 0 witness_pulse input_network=0
cload out 0 150f

* gate drive and rf_in with the test path off
vgate gate_src 0 dc 0 ac 1
cgate gate_src xwp.g 1n
vrf rf 0 dc 0 ac 1

* DC block and La alone
vprobe_dc probe_dc 0 dc 0 ac 1
xprobe_dc probe_dc 0 cap_cmim w={{cdc_w}} l={{cdc_l}}
vprobe_la probe_la 0 dc 0 ac 1
xprobe_la probe_la 0 coil l={{la}}

.control
op
ac lin 1 4g 4g
let w = 2 * pi * 4e9
let y_gate = -i(vgate) / v(xwp.g)
let cin = imag(y_gate) / w
let gin = real(y_gate)
let gain_gate = mag(v(out) / v(xwp.g))
let cdc = -imag(i(vprobe_dc)) / w
let z_la = -1 / i(vprobe_la)
let coil_q = imag(z_la) / real(z_la)
let y_rf = -i(vrf)
let g_rf = real(y_rf)
let c_rf = imag(y_rf) / w
echo "la = $&la"
echo "cin = $&cin"
echo "gin = $&gin"
echo "gain_gate = $&gain_gate"
echo "cdc = $&cdc"
echo "coil_q = $&coil_q"
echo "g_rf = $&g_rf"
echo "c_rf = $&c_rf"
noise v(out) vgate lin 1 4g 4g
setplot noise1
let en = inoise_spectrum
echo "en = $&en"
.endc
.end
"""

# Cm is read from the schematic of lna_core, because an extracted core is flat
# and renumbered and no probe can find its MIM there. LVS holds the drawn MIM
# to the schematic size within 1 %.
GATE_MIM = """* gate MIM of the lna_core schematic
.include "{header}"
.include "{root}/circuits/lna_core.spice"

vsup vdd 0 {{vdd}}
xcore g pk out iref_core iref_sf 0 vdd 0 lna_core

.control
op
let cm = @c.xcore.xcm.c1[capacitance]
echo "cm = $&cm"
.endc
.end
"""

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def gate_wiring(netlist):
    """Capacitors on net g inside lna_core: the drawn gate strap, or nothing on a schematic."""
    total, inside, found = 0.0, False, False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt" and len(fields) > 1 and fields[1].lower() == "lna_core":
            inside = found = True
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c") and "g" in (name.lower() for name in fields[1:3]):
            if len(fields) < 4:
                raise InputError(f"{netlist}: capacitor without a value: {line}")
            total += spice_value(fields[3], netlist)
    if not found:
        raise InputError(f"{netlist} holds no lna_core")
    return total


def spice_value(text, netlist):
    number = text.lower()
    scale = SCALE.get(number[-1], 1.0) if number[-1:].isalpha() else 1.0
    try:
        return float(number[:-1] if scale != 1.0 else number) * scale
    except ValueError:
        raise InputError(f"{netlist}: {text} is not a capacitance") from None


CORE_FIGURES = ["la", "cin", "gin", "gain_gate", "cdc", "coil_q", "g_rf", "c_rf", "en"]


def core_and_network(values, cm, temp_c, wiring=0.0):
    la, cin, gin, gain_gate, cdc, coil_q, g_rf, c_rf, en = need(values, CORE_FIGURES, "core_view")
    if not (cin > cm + wiring and cm > 0):
        raise InputError(f"Cin at xwp.g ({cin:.4g} F) does not exceed Cm ({cm:.4g} F) and the gate wiring ({wiring:.4g} F)")
    core = Core(cgs=cin - cm, gin=gin - 1 / RG_NOMINAL, en2=en ** 2, rg=RG_NOMINAL, gain_gate=gain_gate, temp_k=temp_c + 273.15, wiring=wiring)
    net = Network(la=la, cb=cin, cdc=cdc, g_rf=g_rf, c_rf=c_rf, coil_q=coil_q)
    return core, net


def extract_core(header, netlist, folder, temp_c):
    (cm,) = need(run_deck(GATE_MIM.format(header=header, root=ROOT), folder, "gate_mim"), ["cm"], "gate_mim")
    values = run_deck(CORE_VIEW.format(header=header, netlist=netlist, root=ROOT), folder, "core_view")
    return core_and_network(values, cm, temp_c, gate_wiring(netlist))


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
        "gate_wiring_ff": core.wiring * 1e15,
        "gain_model_4g_db": 20 * math.log10(float(gain(np.array([4e9]), core, net)[0])),
    }
