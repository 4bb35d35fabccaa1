"""Write a block's xschem symbol from its own port list."""

import argparse
import sys
from pathlib import Path

from ..blocks import BLOCKS


GENERATOR = "python -m rocksalt.views.symbol"
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
PITCH = 40  # between pins on one side
STUB = 20  # from the body to the pin

# Sides of the triangle and pin directions, per block
SIDES = {
    "ota": {
        "left": ("INP", "INN"),
        "right": ("OUT",),
        "top": ("VDD",),
        "bottom": ("IBIAS", "VSS"),
    },
}
DIRECTIONS = {
    "ota": {"INP": "in", "INN": "in", "OUT": "out", "IBIAS": "in", "VDD": "inout", "VSS": "inout"},
}


class SymbolError(ValueError):
    pass


def spread(count):
    return [PITCH * index - PITCH * (count - 1) // 2 for index in range(count)]


def number(value):
    return f"{value:g}"


def line(x1, y1, x2, y2):
    return f"L 4 {number(x1)} {number(y1)} {number(x2)} {number(y2)} {{}}"


def text(label, x, y, size=0.2, flip=0, rotation=0):
    return f"T {{{label}}} {number(x)} {number(y)} {rotation} {flip} {size} {size} {{}}"


def check(name, ports, sides, directions):
    placed = [port for side in sides.values() for port in side]
    twice = sorted({port for port in placed if placed.count(port) > 1})
    if twice:
        raise SymbolError(f"symbol {name}: port {' '.join(twice)} placed on more than one side")
    loose = [port for port in ports if port not in placed]
    if loose:
        raise SymbolError(f"symbol {name}: port {' '.join(loose)} is placed on no side")
    strangers = [port for port in placed if port not in ports]
    if strangers:
        raise SymbolError(f"symbol {name}: side pin {' '.join(strangers)} is not a port of {name}")
    odd = [port for port in ports if directions.get(port) not in ("in", "out", "inout")]
    if odd:
        raise SymbolError(f"symbol {name}: port {' '.join(odd)} has no direction (in, out or inout)")


def symbol(name, ports, sides, directions):
    """Text of the .sym file, pins in port order and the format naming each pin in port order."""
    check(name, ports, sides, directions)

    # Triangle body, apex to the right
    half = max(60, PITCH * max(len(side) for side in sides.values()) // 2 + 20)
    body = [line(-half, -half, -half, half), line(-half, -half, half, 0), line(-half, half, half, 0)]

    # Pin points and stubs to the body
    points, stubs, labels = {}, [], []
    for port, y in zip(sides.get("left", ()), spread(len(sides.get("left", ())))):
        points[port] = (-half - STUB, y)
        stubs.append(line(-half - STUB, y, -half, y))
        labels.append(text(port, -half + 4, y - 6))
    for port, y in zip(sides.get("right", ()), spread(len(sides.get("right", ())))):
        points[port] = (half + STUB, y)
        stubs.append(line(half - 2 * abs(y), y, half + STUB, y))
        labels.append(text(port, half + 4, y - 14))
    for port, x in zip(sides.get("top", ()), spread(len(sides.get("top", ())))):
        edge = -half + (x + half) / 2
        points[port] = (x, -half - STUB)
        stubs.append(line(x, -half - STUB, x, edge))
        labels.append(text(port, x + 4, -half - STUB + 2))
    for port, x in zip(sides.get("bottom", ()), spread(len(sides.get("bottom", ())))):
        edge = half - (x + half) / 2
        points[port] = (x, half + STUB)
        stubs.append(line(x, edge, x, half + STUB))
        labels.append(text(port, x + 4, half + STUB - 14))

    pins = []
    for port in ports:
        x, y = points[port]
        pins.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} "
                    f"{{name={port} dir={directions[port]}}}")

    # The format names every pin, since @pinlist follows the order of the B records. spice_primitive keeps
    # xschem from writing an empty .subckt ota that would clash with the layout's own netlist.
    nodes = " ".join(f"@@{port}" for port in ports)
    lines = [
        f"v {{{XSCHEM_VERSION}",
        f"* written by {GENERATOR} from the block's port list",
        "}",
        "G {}",
        "K {type=subcircuit",
        f'format="@name {nodes} @symname"',
        'template="name=x1"',
        "spice_primitive=true",
        "}",
        "V {}",
        "S {}",
        "E {}",
        *body,
        *stubs,
        *pins,
        text("@symname", -half + 4, -12, size=0.3),
        text("@name", -half + 4, 10, size=0.2),
        *labels,
    ]
    return "\n".join(lines) + "\n"


def block_symbol(name):
    if name not in BLOCKS:
        raise SymbolError(f"no block named {name}; the blocks are {', '.join(sorted(BLOCKS))}")
    if name not in SIDES:
        raise SymbolError(f"block {name} has no symbol sides")
    block = BLOCKS[name]()
    return symbol(name, list(block.ports), SIDES[name], DIRECTIONS[name])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("block", nargs="?", default="ota")
    parser.add_argument("--out", help="symbol file; views/symbols/BLOCK.sym by default")
    args = parser.parse_args(argv)
    try:
        written = block_symbol(args.block)
    except SymbolError as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out or f"views/symbols/{args.block}.sym")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)
    print(f"{args.block}: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
