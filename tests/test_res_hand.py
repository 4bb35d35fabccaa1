import re

import pytest
from kit_ngspice import MODELS, SimulationError, printed, run_deck

from rocksalt import build
from rocksalt.compiler.units import RPPD_HEAD_OHM_UM, RPPD_SHEET_OHM, RPPD_WIDTH_OFFSET_UM, Unit
from rocksalt.primitives import res_pair

AGREEMENT = 0.10

DECK = """rppd resistance at 1 V
.lib {models}/cornerRES.lib res_typ
{include}
.temp 27
{sources}
{devices}
.control
set num_threads=1
set strict_errorhandling
op
{measures}
.endc
.end
"""


# HAND CALCULATION

def hand_ohm(w_um, l_um):
    return RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) + 2 * RPPD_HEAD_OHM_UM / w_um


def pair_by_hand():
    """One side of res_pair: its stacks of series units in parallel."""
    cell = res_pair()
    stacks = cell.pattern.count("A")
    assert stacks == cell.pattern.count("B")
    return cell.series * hand_ohm(cell.unit.w_um, cell.unit.l_um) / stacks


# NGSPICE

def read_resistance(output, node):
    """The resistance in Ohm from the current that the deck printed for one node driven at 1 V."""
    name = f"i_{node}_a"
    return 1 / printed(output, name, "a resistance's current")


def simulate_ohm(folder, nodes, devices, include=""):
    """Resistance in Ohm from each node to ground, every node driven at 1 V DC."""
    sources = "\n".join(f"Vdrive_{node} {node} 0 dc 1" for node in nodes)
    measures = "\n".join(f"let i_{node}_a = -i(vdrive_{node})\n"
                         f'echo "i_{node}_a = $&i_{node}_a"' for node in nodes)
    output = run_deck(folder, DECK.format(models=MODELS, include=include, sources=sources,
                                          devices="\n".join(devices), measures=measures))
    return {node: read_resistance(output, node) for node in nodes}


@pytest.fixture(scope="module")
def res_pair_netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert build.main(["res_pair", "--out", str(out)]) == 0
    return out / "spice" / "res_pair.spice"


# ONE UNIT

def test_kit_figures_behind_the_hand_values():
    typical = re.search(r"^\.LIB res_typ\n(.*?)^\.ENDL", (MODELS / "cornerRES.lib").read_text(),
                        re.MULTILINE | re.DOTALL | re.IGNORECASE)
    sheet = re.search(r"rsh_rppd\s*=\s*(\S+)", typical.group(1))
    rppd = re.search(r"^\.subckt rppd .*?^\.ends rppd", (MODELS / "resistors_mod.lib").read_text(),
                     re.MULTILINE | re.DOTALL)
    head = re.search(r"rzspec\s*=\s*(\S+)", rppd.group(0))
    offset = re.search(r"weff\s*=\s*w\s*\+\s*(\S+)", rppd.group(0))
    assert float(sheet.group(1)) == pytest.approx(RPPD_SHEET_OHM)
    assert float(head.group(1)) * 1e6 == pytest.approx(RPPD_HEAD_OHM_UM)
    assert float(offset.group(1)) * 1e6 == pytest.approx(RPPD_WIDTH_OFFSET_UM)


def test_unit_by_hand():
    # 48 / 0.506 squares of 260 Ohm and two heads of 35 Ohm um / 0.5 um
    assert hand_ohm(0.5, 48) == pytest.approx(24664.03 + 140, abs=0.01)
    assert Unit("rppd", "0.5u", "48u").resistance_ohm == pytest.approx(hand_ohm(0.5, 48))


def test_unit_against_ngspice(tmp_path):
    simulated = simulate_ohm(tmp_path, ["top"], ["xunit top 0 0 rppd w=0.5u l=48u"])
    assert simulated["top"] == pytest.approx(hand_ohm(0.5, 48), rel=AGREEMENT)


# WHOLE PAIR

def test_res_pair_by_hand():
    # two stacks of 8 units in parallel
    assert pair_by_hand() == pytest.approx(8 * 24804.03 / 2, abs=0.1)


def test_res_pair_against_two_stacks(tmp_path, res_pair_netlist):
    simulated = simulate_ohm(tmp_path, ["a1", "b1"], ["xdut a1 0 b1 0 0 res_pair"],
                             include=f".include {res_pair_netlist}")
    assert simulated["a1"] == pytest.approx(pair_by_hand(), rel=AGREEMENT)
    assert simulated["b1"] == pytest.approx(pair_by_hand(), rel=AGREEMENT)


# BROKEN RUNS

@pytest.mark.parametrize("output", [
    "",
    "No. of Data Rows : 1\n",
    "i_top_a = \n",
    "i_top_a = 4.O7913e-05\n",
    "i_top_a = nan\n",
    "i_top_a = inf\n",
    "i_top_a = -0\n",
    "i_top_a = -4.07913e-05\n",
    "i_top_a = 4.07913e-05\ni_top_a = 4.07913e-05\n",
])
def test_garbled_output_raises(output):
    with pytest.raises(SimulationError):
        read_resistance(output, "top")


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited"):
        simulate_ohm(tmp_path, ["top"], ["xunit top 0 0 rppdx w=0.5u l=48u"])


def test_unconnected_unit_raises(tmp_path):
    # The driven node carries nothing but its source, which ngspice reports as -0 with exit status 0
    with pytest.raises(SimulationError, match="not a resistance"):
        simulate_ohm(tmp_path, ["top"], ["xunit other 0 0 rppd w=0.5u l=48u"])
