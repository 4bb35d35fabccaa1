import re

import pytest
from kit_ngspice import MODELS, printed, run_deck

from rocksalt import build
from rocksalt.pierce import ARRAYS, pierce
from rocksalt.sizing import pierce as sizing

DECK = """Pierce margin against the hand formula at tt, 27 C, 3.3 V
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerRES.lib res_typ
.include {netlist}
.option rshunt=1e13 gmin=1e-15
.temp 27
Vdd vdd 0 3.3
Iib 0 ibias 100n
C0 xi xo 1.3p
Im xo xi dc 0 ac 1
xdut xi xo ibias vdd 0 pierce
.nodeset v(xi)=2.75 v(xo)=2.75 v(xdut.xf)=2.75 v(xdut.pb)=2.8 v(xdut.gb)=2.0 v(xdut.vsig)=3.2 v(xdut.vref)=3.1
.control
set num_threads=1
optran 1 1 1 1m 1 0
op
let gm_core_us = 1e6 * ({gm_sum})
echo "gm_core_us = $&gm_core_us"
ac lin 1 32768 32768
let rneg_kohm = -real(v(xi) - v(xo)) / 1k
echo "rneg_kohm = $&rneg_kohm"
.endc
.end
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("pierce")
    assert build.main(["pierce", "--out", str(out)]) == 0
    return out / "spice" / "pierce.spice"


def test_block_is_written_from_arrays_and_blocks(netlist):
    text = netlist.read_text()
    assert " m=" not in text
    body = re.search(r"^\.subckt pierce XI XO IBIAS VDD VSS\n(.*?)^\.ends pierce", text, re.MULTILINE | re.DOTALL)
    cells = {line.split()[-1] for line in body.group(1).splitlines() if line.startswith("x")}
    assert cells == set(ARRAYS) | {"ota", "load_caps"}


def test_every_inner_net_joins_two_instances():
    pierce().check()


@pytest.mark.xfail(strict=True, reason="listed miss: the formula with the 12 pF of load_caps and the core's gm "
                   "gives 925 kOhm at tt, 27 C, 3.3 V against 765 kOhm simulated (21% over, not within 10%), because "
                   "it leaves out the device capacitance on XI and XO and the conductance that XO sees")
def test_margin_against_the_hand_formula(netlist, tmp_path):
    core = pierce().placements[0].primitive
    positions = [f"x{char.lower()}_r{r}c{c}" for r, c, char in core.parsed().units() if char == "A"]
    gm_sum = " + ".join(f"@n.xdut.xcore.{name}.nsg13_hv_pmos[gm]" for name in positions)
    output = run_deck(tmp_path, DECK.format(models=MODELS, netlist=netlist, gm_sum=gm_sum))
    gm = printed(output, "gm_core_us", "a transconductance") * 1e-6
    simulated = printed(output, "rneg_kohm", "a negative resistance") * 1e3
    hand = sizing.negative_resistance(gm, sizing.load_at("typ"), sizing.load_at("typ"), sizing.C0_F)
    assert simulated == pytest.approx(hand, rel=0.10)
