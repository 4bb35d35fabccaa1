"""The command benches' reading of signoff's files and the offset source of startup_off."""

import pytest

from rocksalt.benches import deck

NETLIST = """* pierce
.subckt ota INP INN OUT IBIAS VDD VSS
xpair D1 D2 INP INN CS VSS pair_n
.ends ota
.subckt pierce XI XO IBIAS VDD VSS
xreg VSIG VREF NS IBREG VDD VSS ota
xfilt XI XF XF IBFILT VDD VSS ota
+ 
.ends pierce
.end
"""


def lines(text=NETLIST):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*") and line != ".end"]


def test_offset_source_in_series_with_the_inverting_input():
    out = deck.with_offset(lines(), "pierce", "xreg", 1, "VREF", value=5.7e-3)
    assert "xreg VSIG VREF_os NS IBREG VDD VSS ota" in out
    assert "Vos_reg VREF_os VREF dc 0.0057" in out
    # the follower and the amplifier's own subcircuit are untouched
    assert "xfilt XI XF XF IBFILT VDD VSS ota" in out and "xpair D1 D2 INP INN CS VSS pair_n" in out


def test_offset_refuses_a_netlist_without_the_net():
    with pytest.raises(deck.DeckError, match="is on VREFX, not on VREF"):
        deck.with_offset(lines(NETLIST.replace("VREF", "VREFX")), "pierce", "xreg", 1, "VREF")


def test_offset_refuses_a_netlist_with_the_instance_twice():
    twice = NETLIST.replace("xfilt XI XF XF", "xreg VSIG VREF NS IBREG VDD VSS ota\nxfilt XI XF XF")
    with pytest.raises(deck.DeckError, match="2 instances xreg"):
        deck.with_offset(lines(twice), "pierce", "xreg", 1, "VREF")


def test_offset_refuses_a_netlist_without_the_instance_or_the_block():
    with pytest.raises(deck.DeckError, match="0 instances xreg"):
        deck.with_offset(lines(NETLIST.replace("xreg", "xother")), "pierce", "xreg", 1, "VREF")
    with pytest.raises(deck.DeckError, match="0 subcircuits pierce"):
        deck.with_offset(lines(NETLIST.replace("pierce", "other")), "pierce", "xreg", 1, "VREF")


def test_lines_join_continuations_and_drop_comments(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* a comment\nR1 a b\n+ 1k\n.end\n")
    assert deck.lines_of(path) == ["R1 a b 1k"]


def test_environment_needs_every_variable(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(deck.DeckError, match="SIGNOFF_HEADER"):
        deck.environment()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(deck.DeckError, match="not a file"):
        deck.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "three")
    with pytest.raises(deck.DeckError, match="not a number"):
        deck.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert deck.environment()["SIGNOFF_VDD"] == 3.3
