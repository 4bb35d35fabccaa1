import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from rocksalt.primitives import mirror_n

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
PATCH = ROOT / "tests" / "faults" / "open_mirror_gate.patch"
NETLISTS = ROOT / "tests" / "cases" / "open_gate"

# (configuration, cell) whose extraction holds mirror_n's output device
CASES = [
    ("signoff/arrays.toml", "mirror_n"),
    ("signoff/ota.toml", "ota"),
]

OUTPUT_UNITS = len(mirror_n().parsed().positions("B"))
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str


@dataclass
class Netlist:
    """A flat extracted subcircuit: its ports, its MOS devices and the resistors that join nets."""
    name: str
    ports: list
    devices: list
    resistors: list
    parent: dict = field(default_factory=dict)

    def net(self, node):
        """The DC net of a node: every node joined to it through resistors has the same root."""
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent.get(node, node)
        return root

    def join(self, first, second):
        first, second = self.net(first), self.net(second)
        if first != second:
            self.parent[first] = second


def logical_lines(text, where):
    """(line number, text) of each card, with '+' continuations joined and comments dropped."""
    cards = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"\s\$.*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{where}: line {number} continues nothing")
            cards[-1] = (cards[-1][0], f"{cards[-1][1]} {line[1:].strip()}")
            continue
        cards.append((number, line))
    return cards


def parse(text, where="netlist"):
    """Read one flat .subckt of MOS devices, resistors and capacitors; any other card raises."""
    name, ports, ended = None, None, False
    devices, resistors = [], []
    for number, line in logical_lines(text, where):
        words = line.split()
        head = words[0].lower()

        def refuse(why):
            raise NetlistError(f"{where}: line {number} {why}: {line!r}")

        if ended and head != ".end":
            refuse("follows .ends")
        if head == ".subckt":
            if name is not None:
                refuse("opens a second subcircuit")
            if len(words) < 3:
                refuse("names no ports")
            name, ports = words[1], words[2:]
        elif head == ".ends":
            if name is None:
                refuse("closes no subcircuit")
            ended = True
        elif head == ".end":
            continue
        elif name is None:
            refuse("is outside the subcircuit")
        elif head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5 or not re.search(r"[np]mos", nodes[4], re.IGNORECASE):
                refuse("is not a MOS device with drain, gate, source and body")
            devices.append(Device(words[0], nodes[4], *nodes[:4]))
        elif head[0] in "rc":
            if len(words) < 4 or not NUMBER.fullmatch(words[3]):
                refuse("is not two nodes and a value")
            if head[0] == "r":
                resistors.append((words[1], words[2]))
        else:
            refuse("is not understood")
    if not ended:
        raise NetlistError(f"{where}: no complete .subckt ... .ends")

    netlist = Netlist(name=name, ports=ports, devices=devices, resistors=resistors)
    for first, second in resistors:
        netlist.join(first, second)
    return netlist


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return parse(path.read_text(), str(path))


def output_devices(netlist, drain="OUT", source="VSS"):
    """The NMOS devices with drain on the net of port drain and source on the net of port source."""
    for port in (drain, source):
        if port not in netlist.ports:
            raise NetlistError(f"subcircuit {netlist.name} has no port {port}")
    out, rail = netlist.net(drain), netlist.net(source)
    return [device for device in netlist.devices if "nmos" in device.model.lower()
            and netlist.net(device.d) == out and netlist.net(device.s) == rail]


def diodes(netlist, source="VSS"):
    """The diode-connected NMOS devices with source on the net of port source (the mirror's input)."""
    rail = netlist.net(source)
    return [device for device in netlist.devices if "nmos" in device.model.lower()
            and netlist.net(device.d) == netlist.net(device.g) != netlist.net(device.s) == rail]


def gates_reach(netlist, drain="OUT", source="VSS"):
    """For each output device, whether the DC net of its gate reaches anything but output gates.

    A port, a drain, source or body, or the gate of any other device counts. Capacitors do not
    join nets, so a gate that floats is still found with its coupling capacitors in place.
    """
    outputs = output_devices(netlist, drain, source)
    names = {device.name for device in outputs}
    reach = {}
    for device in outputs:
        gate = netlist.net(device.g)
        ports = any(netlist.net(port) == gate for port in netlist.ports)
        terminals = any(netlist.net(node) == gate for other in netlist.devices for node in (other.d, other.s, other.b))
        gates = any(netlist.net(other.g) == gate for other in netlist.devices if other.name not in names)
        reach[device.name] = ports or terminals or gates
    return reach


# PARSER ON HAND-WRITTEN NETLISTS

def test_floating_gates_reach_only_each_other():
    netlist = read(NETLISTS / "floating.spice")
    assert gates_reach(netlist) == {"X1": False, "X2": False}


def test_gate_joined_to_in_through_resistors():
    netlist = read(NETLISTS / "joined.spice")
    assert gates_reach(netlist) == {"X1": True}
    assert netlist.net("IN__t2") == netlist.net("IN")
    assert netlist.devices[0].model == "sg13_hv_nmos"


def test_garbled_line_raises():
    with pytest.raises(NetlistError, match=r"line 5 is not two nodes and a value"):
        read(NETLISTS / "garbled.spice")


def test_missing_file_raises(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, words", [
    (".subckt a OUT VSS\nX0 OUT G VSS VSS sg13_hv_nmos\n", "no complete"),
    (".subckt a OUT VSS\nD0 OUT VSS dantenna\n.ends a\n", "is not understood"),
    (".subckt a OUT VSS\nX0 OUT G VSS sg13_hv_nmos\n.ends a\n", "is not a MOS device"),
    (".subckt a OUT VSS\n.ends a\n.subckt b OUT VSS\n.ends b\n", "follows .ends"),
    ("X0 OUT G VSS VSS sg13_hv_nmos\n", "outside the subcircuit"),
])
def test_other_damage_raises(text, words):
    with pytest.raises(NetlistError, match=words):
        parse(text)


def test_missing_port_raises():
    with pytest.raises(NetlistError, match="no port OUT"):
        gates_reach(parse(".subckt a IN VSS\nX0 IN IN VSS VSS sg13_hv_nmos\n.ends a\n"))


# EXTRACTION OF A PATCHED COPY

@dataclass
class Extracted:
    extract_status: int
    extract_log: str
    extract_netlist: "Netlist | None"  # None where signoff extract wrote none
    netlist: Netlist  # the pex check's netlist, which the spec rows simulate


@dataclass
class Run:
    clean: Extracted
    patched: Extracted


def run(command, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def extract(copy, config, cell, tag):
    """Build cell in copy, run signoff extract on it, then the pex check into build/signoff/pex_TAG."""
    status, log = run([str(PYTHON), "-m", "rocksalt.build", cell, "--out", "build"], copy)
    assert status == 0, log[-3000:]

    # signoff extract writes no netlist where the match fails, so the file of an earlier run must go
    written = copy / "build" / "extracted" / f"{cell}.spice"
    written.unlink(missing_ok=True)
    extract_status, extract_log = run(["signoff", "extract", config, cell], copy)
    extract_netlist = read(written) if written.exists() else None

    # Only cell is built, so the other cells of config fail the run; its own item is read alone
    out = f"build/signoff/pex_{tag}"
    status, log = run(["signoff", "run", config, "--only", "pex", "--out", out], copy)
    report = copy / out / "report.json"
    assert report.is_file(), log[-3000:]
    items = json.loads(report.read_text())["checks"]["pex"]["items"]
    item = next((item for item in items if item["name"] == cell), None)
    assert item is not None and item["status"] == "pass", f"pex of {cell}: {item}\n{log[-3000:]}"
    path = f"{out}/netlists/{cell}.spice"
    assert path in item["text"], item["text"]
    return Extracted(extract_status, extract_log, extract_netlist, read(copy / path))


@pytest.fixture(scope="module", params=CASES, ids=lambda case: case[1])
def extraction(request, tmp_path_factory):
    config, cell = request.param
    if not PYTHON.exists():
        pytest.fail(f"no {PYTHON.relative_to(ROOT)}; run make first")
    copy = tmp_path_factory.mktemp(cell)
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)

    clean = extract(copy, config, cell, "clean")
    status, log = run(["git", "apply", str(PATCH)], copy)
    assert status == 0, log
    patched = extract(copy, config, cell, "patched")
    return Run(clean=clean, patched=patched)


def test_lvs_refuses_the_open_gates(extraction):
    assert extraction.clean.extract_status == 0, extraction.clean.extract_log[-2000:]
    assert extraction.patched.extract_status != 0
    assert "does not match" in extraction.patched.extract_log


def test_output_gates_float_in_the_patched_copy(extraction):
    reach = gates_reach(extraction.patched.netlist)
    assert len(reach) == OUTPUT_UNITS
    assert not any(reach.values()), reach


def test_output_gates_join_the_diode_in_the_clean_copy(extraction):
    for netlist in (extraction.clean.netlist, extraction.clean.extract_netlist):
        assert netlist is not None
        reach = gates_reach(netlist)
        assert len(reach) == OUTPUT_UNITS
        assert all(reach.values()), reach
        diode_gates = {netlist.net(device.g) for device in diodes(netlist)}
        assert len(diodes(netlist)) == OUTPUT_UNITS
        assert len(diode_gates) == 1
        assert {netlist.net(device.g) for device in output_devices(netlist)} == diode_gates
