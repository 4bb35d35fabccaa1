"""Pattern cases: one TOML file each under tests/cases, drawn as cells of the arrays sign-off."""

import tomllib
from pathlib import Path

from .primitives import Primitive
from .units import Unit

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
KEYS = {"pattern", "ratio", "series", "device", "w", "l", "nets"}


class CaseError(ValueError):
    pass


def load(path):
    """A Primitive from one case file; by default device X has drain DX, gate GX and source S."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"case {path}: {error}") from None
    unknown = sorted(set(data) - KEYS)
    missing = sorted({"pattern", "device", "w", "l"} - set(data))
    if unknown or missing:
        raise CaseError(f"case {path}: unknown keys {unknown} and missing keys {missing}")
    unit = Unit(data["device"], data["w"], data["l"])
    pattern = data["pattern"]
    labels = sorted({char for char in pattern if char.isalpha() and char != "D"})
    nets = data.get("nets", {})
    devices = {label: {"d": f"D{label}", "g": f"G{label}", "s": "S", **nets.get(label, {})} for label in labels}
    ports = []
    for label in labels:
        for terminal in ("d", "g", "s"):
            if devices[label][terminal] not in ports and devices[label][terminal] != unit.rail:
                ports.append(devices[label][terminal])
    ports.append(unit.rail)
    return Primitive(name=path.stem, pattern=pattern, ratio=data.get("ratio", "1:1"), unit=unit,
                     devices=devices, ports=tuple(ports), series=data.get("series", 1))


def all_cases(folder=CASES):
    return {path.stem: load(path) for path in sorted(Path(folder).glob("*.toml"))}
