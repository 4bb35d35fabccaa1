import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rocksalt.blocks import ota
from rocksalt.views.symbol import DIRECTIONS, SIDES, SymbolError, block_symbol, symbol

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "tests" / "cases" / "ota_symbol.sch"
COMMITTED = ROOT / "views" / "symbols" / "ota.sym"
SPICE = ROOT / "build" / "spice" / "ota.spice"
INSTANCE = "xamp"


def subckt_ports():
    if not SPICE.exists():
        pytest.fail(f"{SPICE} is missing; make writes it")
    line = next((line for line in SPICE.read_text().splitlines() if line.startswith(".subckt ota ")), None)
    if line is None:
        pytest.fail(f"{SPICE} holds no .subckt ota line")
    return line.split()[2:]


def schematic_nets():
    """Each label's net, mapped to the port it is named for (inp_a is on INP)."""
    nets = re.findall(r"\blab=(\S+?)\}", SCHEMATIC.read_text())
    return {net: net.removesuffix("_a").upper() for net in nets}


def netlist(symbols, folder):
    """Instance nodes of the test schematic, netlisted by xschem with the symbol found in symbols."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    out = folder / "netlist"
    out.mkdir()

    # Own library path, so that no other ota.sym is found first. Undo is kept in memory because some of
    # ten or more runs started within one second exit 1 with the undo on disk.
    rcfile = folder / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH {{{symbols}}}\n"
                      "append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices\n"
                      "set undo_type memory\n")
    done = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(out), str(SCHEMATIC)],
                          cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "HOME": str(home)})
    assert done.returncode == 0, f"xschem exited {done.returncode}: {done.stdout}{done.stderr}"
    written = out / f"{SCHEMATIC.stem}.spice"
    assert written.exists(), f"xschem wrote no {written.name}: {done.stdout}{done.stderr}"
    lines = [line.split() for line in written.read_text().splitlines()]
    instances = [words for words in lines if words and words[0] == INSTANCE]
    assert len(instances) == 1, written.read_text()
    assert instances[0][-1] == "ota"
    return instances[0][1:-1]


def mismatches(nodes, ports):
    """Positions where the instance's net, mapped back to a port, differs from the subcircuit's port."""
    nets = schematic_nets()
    mapped = [nets.get(node, f"?{node}") for node in nodes]
    if len(mapped) != len(ports):
        return [f"{len(mapped)} nodes against {len(ports)} ports"]
    return [f"node {index + 1}: {node} is on {port}, the subcircuit has {expected}"
            for index, (node, port, expected) in enumerate(zip(nodes, mapped, ports)) if port != expected]


# SCHEMATIC

def test_schematic_names_a_net_for_every_port():
    nets = schematic_nets()
    assert sorted(nets.values()) == sorted(ota().ports)
    assert not set(nets) & set(ota().ports)


# NETLIST ORDER

def test_instance_nodes_follow_the_subckt(tmp_path):
    nodes = netlist(COMMITTED.parent, tmp_path)
    assert nodes == ["inp_a", "inn_a", "out_a", "ibias_a", "vdd_a", "vss_a"]
    assert mismatches(nodes, subckt_ports()) == []


def test_swapped_symbol_fails_the_comparison(tmp_path):
    ports = list(ota().ports)
    ports[0], ports[1] = ports[1], ports[0]
    symbols = tmp_path / "symbols"
    symbols.mkdir()
    (symbols / "ota.sym").write_text(symbol("ota", ports, SIDES["ota"], DIRECTIONS["ota"]))

    nodes = netlist(symbols, tmp_path)
    assert nodes[:2] == ["inn_a", "inp_a"]
    assert mismatches(nodes, subckt_ports()) == [
        "node 1: inn_a is on INN, the subcircuit has INP",
        "node 2: inp_a is on INP, the subcircuit has INN",
    ]


# GENERATOR

def test_committed_symbol_is_a_fresh_generation():
    assert COMMITTED.read_text() == block_symbol("ota")


def test_symbol_pins_and_sides():
    text = block_symbol("ota")
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)
    assert [pin[4] for pin in pins] == list(ota().ports)
    assert {pin[4]: pin[5] for pin in pins} == DIRECTIONS["ota"]
    centres = {pin[4]: ((float(pin[0]) + float(pin[2])) / 2, (float(pin[1]) + float(pin[3])) / 2) for pin in pins}
    assert centres["INP"][0] < 0 and centres["INN"][0] < 0 and centres["INP"][1] < centres["INN"][1]
    assert centres["OUT"][0] > 0
    assert centres["VDD"][1] < 0
    assert centres["IBIAS"][1] > 0 and centres["VSS"][1] > 0
    assert "type=subcircuit" in text
    assert 'format="@name @@INP @@INN @@OUT @@IBIAS @@VDD @@VSS @symname"' in text


def test_missing_block_fails_in_one_line(tmp_path):
    out = tmp_path / "symbol.sym"
    done = subprocess.run([sys.executable, "-m", "rocksalt.views.symbol", "no_such_block", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    lines = done.stderr.splitlines()
    assert len(lines) == 1, done.stderr
    assert "no_such_block" in lines[0]
    assert not out.exists()


def test_port_on_no_side_fails():
    with pytest.raises(SymbolError, match="port VREF is placed on no side"):
        symbol("ota", list(ota().ports) + ["VREF"], SIDES["ota"], {**DIRECTIONS["ota"], "VREF": "in"})


def test_side_pin_that_is_no_port_fails():
    sides = {**SIDES["ota"], "top": ("VDD", "VREF")}
    with pytest.raises(SymbolError, match="side pin VREF is not a port of ota"):
        symbol("ota", list(ota().ports), sides, DIRECTIONS["ota"])
