import re

import pytest
from kit_ngspice import MODELS, SimulationError, printed, run_deck

from rocksalt import build
from rocksalt.compiler.units import CMIM_AREA_FF, CMIM_EDGE_FF, Unit

UNITS_PER_CAPACITOR = 16

DECK = """cap_cmim capacitance at 32.768 kHz
.lib {models}/cornerCAP.lib cap_typ
{include}
.temp 27
{sources}
{devices}
.control
set num_threads=1
set strict_errorhandling
ac lin 1 32.768k 32.768k
{measures}
.endc
.end
"""


# HAND CALCULATION

def hand_ff(w_um, l_um):
    return CMIM_AREA_FF * w_um * l_um + CMIM_EDGE_FF * 2 * (w_um + l_um)


# NGSPICE

def read_capacitance(output, node):
    """The capacitance in fF that the deck printed for one driven node."""
    name = f"c_{node}_ff"
    return printed(output, name, "a capacitance")


def simulate_ff(folder, nodes, devices, include=""):
    """Capacitance in fF to ground of each node, every node driven with the same 1 V AC."""
    sources = "\n".join(f"Vdrive_{node} {node} 0 dc 0 ac 1" for node in nodes)
    measures = "\n".join(
        f"let c_{node}_ff = -imag(i(vdrive_{node})) / (2 * pi * 32.768k) / 1f\n"
        f'echo "c_{node}_ff = $&c_{node}_ff"' for node in nodes)
    output = run_deck(folder, DECK.format(models=MODELS, include=include, sources=sources,
                                          devices="\n".join(devices), measures=measures))
    return {node: read_capacitance(output, node) for node in nodes}


@pytest.fixture(scope="module")
def load_caps_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["load_caps", "--out", str(out)]) == 0
    return out / "spice" / "load_caps.spice"


# ONE UNIT

def test_kit_figures_behind_the_hand_values():
    typical = re.search(r"^\.LIB cap_typ\n(.*?)^\.ENDL", (MODELS / "cornerCAP.lib").read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    area = re.search(r"cap_carea\s*=\s*(\S+)", typical.group(1))
    edge = re.search(r"\.model cmim_core C .*CJSW=(\S+?)\)", (MODELS / "capacitors_mod.lib").read_text())
    assert float(area.group(1)) * 1e15 == pytest.approx(CMIM_AREA_FF)
    assert float(edge.group(1)) * 1e15 == pytest.approx(CMIM_EDGE_FF)


def test_unit_by_hand():
    # 497.7361 um2 of plate and 89.24 um of edge
    assert hand_ff(22.31, 22.31) == pytest.approx(746.60415 + 3.5696)
    assert Unit("cmim", "22.31u", "22.31u").capacitance_ff == pytest.approx(hand_ff(22.31, 22.31))
    assert UNITS_PER_CAPACITOR * hand_ff(22.31, 22.31) == pytest.approx(12000, rel=1e-3)


def test_unit_against_ngspice(tmp_path):
    simulated = simulate_ff(tmp_path, ["top"], ["xunit top 0 cap_cmim w=22.31u l=22.31u"])
    assert simulated["top"] == pytest.approx(hand_ff(22.31, 22.31), rel=0.01)


# WHOLE ARRAY

def test_load_caps_against_sixteen_units(tmp_path, load_caps_netlist):
    simulated = simulate_ff(tmp_path, ["c1", "c2"], ["xdut c1 c2 0 load_caps"],
                            include=f".include {load_caps_netlist}")
    expected = UNITS_PER_CAPACITOR * hand_ff(22.31, 22.31)
    assert simulated["c1"] == pytest.approx(expected, rel=0.01)
    assert simulated["c2"] == pytest.approx(expected, rel=0.01)


# BROKEN RUNS

@pytest.mark.parametrize("output", [
    "",
    "No. of Data Rows : 1\n",
    "c_top_ff = \n",
    "c_top_ff = 7.5O174e+02\n",
    "c_top_ff = nan\n",
    "c_top_ff = -0\n",
    "c_top_ff = 750.174\nc_top_ff = 750.174\n",
])
def test_garbled_output_raises(output):
    with pytest.raises(SimulationError):
        read_capacitance(output, "top")


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited"):
        simulate_ff(tmp_path, ["top"], ["xunit top 0 cap_cmimx w=22.31u l=22.31u"])


def test_unconnected_unit_raises(tmp_path):
    # A floating device solves by gmin stepping and reads -0 with ngspice's exit status 0
    with pytest.raises(SimulationError, match="not a capacitance"):
        simulate_ff(tmp_path, ["top"], ["xunit other 0 cap_cmim w=22.31u l=22.31u"])
