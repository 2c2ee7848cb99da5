import pytest

from witness_pulse.match import pulse_weighted
from witness_pulse.model import CORE_FIGURES, core_and_network, gate_wiring
from witness_pulse.readers import InputError
from witness_pulse.spice import run_deck

# Figures as the core view echoes them at tt
CORE_VIEW_TT = {
    "la": 3e-9, "cin": 4.19032e-13, "gin": 6.289e-4, "gain_gate": 3.13687, "cdc": 3.04465e-12,
    "coil_q": 10.0, "g_rf": 3.98449e-4, "c_rf": 1.08839e-13, "en": 7.00185e-10,
}
CM_TT = 9.728e-14

CSPARAM_DECK = """* csparam read back
{param}
.csparam la=la
r1 a 0 1
v1 a 0 1
.control
op
echo "la = $&la"
.endc
.end
"""


# CORE AND NETWORK
def test_values_reach_core_and_network():
    core, net = core_and_network(CORE_VIEW_TT, CM_TT, 27.0)
    assert core.cgs == pytest.approx(4.19032e-13 - 9.728e-14)
    assert core.en2 == pytest.approx(7.00185e-10 ** 2)
    assert core.temp_k == pytest.approx(300.15)
    assert (net.la, net.cb, net.cdc, net.coil_q) == (3e-9, 4.19032e-13, 3.04465e-12, 10.0)


@pytest.mark.parametrize("name", CORE_FIGURES)
def test_missing_figure_fails(name):
    values = {key: value for key, value in CORE_VIEW_TT.items() if key != name}
    with pytest.raises(InputError, match=name):
        core_and_network(values, CM_TT, 27.0)


def test_gate_not_reached_fails():
    # a top level without a net g leaves the gate drive on a dangling node
    values = dict(CORE_VIEW_TT, cin=0.0)
    with pytest.raises(InputError, match="xwp.g"):
        core_and_network(values, CM_TT, 27.0)


# GATE WIRING
EXTRACTED = """* lna_core, extracted
.subckt beta_ref iref vdd vss
Cw0 g vss 1e-12
.ends beta_ref
.subckt lna_core g pk out iref_core iref_sf core_en vdd vss
X0 d1 g vss vss sg13_lv_nmos w=1.6u l=0.13u m=100
Cw1 d1 g 8.5f
Cw2 g vss 3.6e-14
Cw3 d1 vss 2.4e-14
Cw4 VSS G 1f
.ends lna_core
"""


def test_gate_wiring_sums_capacitors_on_g(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert gate_wiring(netlist) == pytest.approx(45.5e-15)


def test_schematic_has_no_gate_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core g pk out iref_core iref_sf core_en vdd vss\nxcm g vss cap_cmim w=8u l=8u\n.ends\n")
    assert gate_wiring(netlist) == 0.0


@pytest.mark.parametrize("text, reason", [
    (EXTRACTED.replace("lna_core", "other_core"), "no lna_core"),
    (EXTRACTED.replace("3.6e-14", "3.6x"), "not a capacitance"),
    (EXTRACTED.replace("Cw2 g vss 3.6e-14", "Cw2 g vss"), "without a value"),
])
def test_garbled_netlist_fails(tmp_path, text, reason):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(InputError, match=reason):
        gate_wiring(netlist)


def test_wiring_makes_no_induced_noise():
    core, net = core_and_network(CORE_VIEW_TT, CM_TT, 27.0)
    wired, _ = core_and_network(CORE_VIEW_TT, CM_TT, 27.0, wiring=45e-15)
    assert wired.cgs == core.cgs
    assert pulse_weighted(wired, net) < pulse_weighted(core, net)


def test_wiring_beyond_gate_capacitance_fails():
    with pytest.raises(InputError, match="gate wiring"):
        core_and_network(CORE_VIEW_TT, CM_TT, 27.0, wiring=CORE_VIEW_TT["cin"])


# PARAMETERS THROUGH NGSPICE
def test_csparam_reads_back(tmp_path):
    values = run_deck(CSPARAM_DECK.format(param=".param la=3.0n"), tmp_path, "csparam")
    assert values["la"] == pytest.approx(3e-9)


def test_undefined_csparam_fails(tmp_path):
    with pytest.raises(InputError, match="ngspice failed"):
        run_deck(CSPARAM_DECK.format(param=""), tmp_path, "csparam")
