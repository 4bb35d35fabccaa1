"""Pattern cases: one TOML file each under tests/cases, drawn as cells of the arrays sign-off."""

import tomllib
from pathlib import Path

from .blocks import Block, BlockError, Placement
from .compiler.pattern import PatternError, parse
from .primitives import Primitive
from .compiler.units import Unit, UnitError

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
KEYS = {"pattern", "ratio", "series", "device", "w", "l", "nets"}
BLOCK_KEYS = {"ports", "supplies", "place"}
PLACE_KEYS = {"name", "cell", "nets"}
TERMINALS = ("d", "g", "s")
PLATES = ("p", "m")  # top and bottom plate of a capacitor unit, first and last end of a resistor


class CaseError(ValueError):
    pass


def read_case(path, what, keys, required):
    """The table of one case file, with no key outside keys and none of required missing."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{what} {path}: {error}") from None
    unknown = sorted(set(data) - keys)
    missing = sorted(set(required) - set(data))
    if unknown or missing:
        raise CaseError(f"{what} {path}: unknown keys {unknown} and missing keys {missing}")
    return data


def load(path):
    """A Primitive from one case file.

    By default MOS device X has drain DX, gate GX and source S, capacitor X has its top plate
    on PX and its bottom plate on MX, and resistor X runs from PX to MX.
    """
    path = Path(path)
    data = read_case(path, "case", KEYS, ("pattern", "device", "w", "l"))

    for key in ("pattern", "ratio", "device", "w", "l"):
        if key in data and not isinstance(data[key], str):
            raise CaseError(f"case {path}: {key} = {data[key]!r} must be a string")

    # Parse here so that a bad pattern is reported against its file, not when the cell is drawn
    try:
        unit = Unit(data["device"], data["w"], data["l"])
        pattern = parse(data["pattern"], data.get("ratio", "1:1"), data.get("series", 1))
    except (UnitError, PatternError) as error:
        raise CaseError(f"case {path}: {error}") from None

    nets = data.get("nets", {})
    if not isinstance(nets, dict):
        raise CaseError(f"case {path}: nets must be a table of devices, not {nets!r}")
    if unit.is_capacitor and pattern.series != 1:
        raise CaseError(f"case {path}: series = {pattern.series}, but {unit.device} units are joined "
                        "in parallel only")
    terminal_names = PLATES if unit.is_capacitor or unit.is_resistor else TERMINALS
    devices = {}
    for label in pattern.labels:
        terminals = nets.get(label, {})
        if not isinstance(terminals, dict) or set(terminals) - set(terminal_names) \
                or not all(isinstance(net, str) and net for net in terminals.values()):
            raise CaseError(f"case {path}: nets of device {label} must map {' and '.join(terminal_names)} "
                            f"to net names, not {terminals!r}")
        defaults = {"p": f"P{label}", "m": f"M{label}"} if terminal_names == PLATES \
            else {"d": f"D{label}", "g": f"G{label}", "s": "S"}
        devices[label] = {**defaults, **terminals}
    strangers = sorted(set(nets) - set(pattern.labels))
    if strangers:
        raise CaseError(f"case {path}: nets name {', '.join(strangers)}, which the pattern "
                        f"{pattern.text!r} does not hold")

    ports = []
    for label in pattern.labels:
        for terminal in terminal_names:
            if devices[label][terminal] not in ports and devices[label][terminal] != unit.rail:
                ports.append(devices[label][terminal])
    on_rail = "D" in pattern.text or any(unit.rail in devices[label].values() for label in pattern.labels)
    if unit.rail not in ports and (on_rail or not unit.is_capacitor):
        ports.append(unit.rail)
    return Primitive(name=path.stem, pattern=pattern.text, ratio=data.get("ratio", "1:1"), unit=unit,
                     devices=devices, ports=tuple(ports), series=pattern.series)


def all_cases(folder=CASES):
    folder = Path(folder)
    if not folder.is_dir():
        raise CaseError(f"case folder {folder} is missing")
    return {path.stem: load(path) for path in sorted(folder.glob("*.toml"))}


# BLOCK CASES

def _names(path, key, value):
    if not isinstance(value, list) or not value or not all(isinstance(net, str) and net for net in value):
        raise CaseError(f"block case {path}: {key} must be a list of net names, not {value!r}")
    return tuple(value)


def load_block(path, cells):
    """A Block from one case file that places cells by name, each with its port -> net table."""
    path = Path(path)
    data = read_case(path, "block case", BLOCK_KEYS, ("ports", "place"))
    ports = _names(path, "ports", data["ports"])
    supplies = _names(path, "supplies", data.get("supplies", ["VSS"]))

    places = data["place"]
    if not isinstance(places, list) or not places:
        raise CaseError(f"block case {path}: place must be a list of [[place]] tables")
    placements = []
    for number, place in enumerate(places, 1):
        where = f"block case {path}, place {number}"
        if not isinstance(place, dict) or set(place) != PLACE_KEYS:
            raise CaseError(f"{where}: must hold exactly {', '.join(sorted(PLACE_KEYS))}, not {place!r}")
        name, cell, nets = place["name"], place["cell"], place["nets"]
        if not isinstance(name, str) or not name or not isinstance(cell, str):
            raise CaseError(f"{where}: name and cell must be strings")
        if cell not in cells:
            raise CaseError(f"{where}: cell {cell!r} is neither a primitive nor a pattern case")
        if not isinstance(nets, dict) or not all(isinstance(net, str) and net for net in nets.values()):
            raise CaseError(f"{where}: nets must map the ports of {cell} to net names, not {nets!r}")
        placements.append(Placement(name, cells[cell], dict(nets)))

    block = Block(name=path.stem, ports=ports, placements=tuple(placements), supplies=supplies)
    try:
        block.check()
    except BlockError as error:
        raise CaseError(f"block case {path}: {error}") from None
    return block


def all_blocks(folder, cells):
    folder = Path(folder)
    if not folder.is_dir():
        raise CaseError(f"block case folder {folder} is missing")
    return {path.stem: load_block(path, cells) for path in sorted(folder.glob("*.toml"))}
