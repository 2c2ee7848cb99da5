import pytest

from witness_pulse.model import CORE_FIGURES, core_and_network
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


# PARAMETERS THROUGH NGSPICE
def test_csparam_reads_back(tmp_path):
    values = run_deck(CSPARAM_DECK.format(param=".param la=3.0n"), tmp_path, "csparam")
    assert values["la"] == pytest.approx(3e-9)


def test_undefined_csparam_fails(tmp_path):
    with pytest.raises(InputError, match="ngspice failed"):
        run_deck(CSPARAM_DECK.format(param=""), tmp_path, "csparam")
