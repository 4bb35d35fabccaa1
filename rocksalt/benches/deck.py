"""Circuits of the command benches from signoff's header and netlist files."""

import os
import re
from pathlib import Path


class DeckError(ValueError):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")):
    """signoff's variables of a command bench, each required."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"the command bench needs {', '.join(missing)} from signoff")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in found and not Path(found[name]).is_file():
            raise DeckError(f"{name} names {found[name]}, which is not a file")
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name in found:
            try:
                found[name] = float(found[name])
            except ValueError:
                raise DeckError(f"{name} is {found[name]!r}, not a number") from None
    return found


def lines_of(path):
    """A SPICE file's lines with continuations joined, comments and .end dropped."""
    joined = []
    for raw in Path(path).read_text().splitlines():
        line = raw.rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*") and line.strip().lower() != ".end":
            joined.append(line)
    return joined


def circuit(title, header, netlist, body):
    """Title, header, netlist and the bench's own lines, ending in .end."""
    return [title] + lines_of(header) + lines_of(netlist) + list(body) + [".end"]


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def with_offset(netlist_lines, block, instance, pin_index, net, source="Vos_reg", value=0.0):
    """A copy of the netlist with one DC source in series with pin pin_index (0-based, among the
    instance's nets) of `instance` inside subcircuit `block`, where that pin must be on `net`. The
    pin moves to a new net NET_os and the source runs from it to NET: V(pin) = V(net) + value.
    Refuses a netlist where the block, the instance or its pin on the net is missing or found twice."""
    out, inside, found = [], None, 0
    blocks = 0
    for line in netlist_lines:
        words = line.split()
        head = SUBCKT.match(line)
        if head:
            inside = head.group(1)
            blocks += inside.lower() == block.lower()
        elif words and words[0].lower() == ".ends":
            inside = None
        elif inside and inside.lower() == block.lower() and words and words[0].lower() == instance.lower():
            nets = [word for word in words[1:] if "=" not in word][:-1]
            if pin_index >= len(nets) or nets[pin_index].lower() != net.lower():
                pin = nets[pin_index] if pin_index < len(nets) else "no such pin"
                raise DeckError(f"pin {pin_index + 1} of {instance} in {block} is on {pin}, not on {net}")
            found += 1
            words[1 + pin_index] = f"{net}_os"
            out.append(" ".join(words))
            out.append(f"{source} {net}_os {net} dc {value!r}")
            continue
        out.append(line)
    if blocks != 1:
        raise DeckError(f"the netlist holds {blocks} subcircuits {block}, not one")
    if found != 1:
        raise DeckError(f"the netlist holds {found} instances {instance} in {block} with a pin on {net}, not one")
    return out


# The regulator's inverting input: pin INN (the second) of xreg in the block pierce, on net VREF
REGULATOR = ("pierce", "xreg", 1, "VREF")


def netlist_with_offset(path, folder, value, regulator=REGULATOR):
    """A copy of the netlist file in folder with the regulator's offset source: INN sits value above
    VREF, so a positive value works against the sink (the regulator sources into NS only when VSIG
    exceeds VREF by more than value)."""
    block, instance, pin, net = regulator
    changed = with_offset(lines_of(path), block, instance, pin, net, value=value)
    out = Path(folder) / "cells_offset.spice"
    out.write_text("* the bench's copy of the netlist, with the regulator's offset in series with INN\n"
                   + "\n".join(changed) + "\n")
    return out
