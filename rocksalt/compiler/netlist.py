"""Netlister: a .subckt written from the pattern, one instance line per unit."""

from .restiler import end_dummies


class NetlistError(ValueError):
    pass


def check_ports(name, pattern, ports, used):
    unknown = [port for port in ports if port not in used]
    if unknown:
        raise NetlistError(f"array {name}: ports {' '.join(unknown)} are on no unit of {pattern.text!r}")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"array {name}: ports {' '.join(ports)} name a net twice")


def subckt(name, pattern, unit, devices, ports):
    """SPICE text of one array; dummies have every terminal on the rail.

    A position of a series stack holds pattern.series units from source to drain,
    joined at inner nodes named after the position.
    """
    rail = unit.rail
    if rail not in ports:
        raise NetlistError(f"array {name}: the rail {rail} must be a port, got {' '.join(ports)}")
    missing = [label for label in pattern.labels if label not in devices]
    if missing:
        raise NetlistError(f"array {name}: labels {', '.join(missing)} of {pattern.text!r} have no nets")
    check_ports(name, pattern, ports, {rail} | {net for label in pattern.labels for net in devices[label].values()})

    series = pattern.series
    lines = [f"* {name}: pattern {pattern.text}, ratio {':'.join(map(str, pattern.ratio))}, series {series}, "
             f"unit {unit.model} w={unit.w} l={unit.l}",
             f".subckt {name} {' '.join(ports)}"]
    size = f"{unit.model} w={unit.w} l={unit.l} ng={unit.ng}"
    for r, c, char in pattern.units():
        position = f"{char.lower()}_r{r}c{c}"
        if char == "D":
            for j in range(series):
                suffix = f"_{j}" if series > 1 else ""
                lines.append(f"x{position}{suffix} {rail} {rail} {rail} {rail} {size}")
            continue
        terminals = devices[char]
        nodes = [terminals["s"]] + [f"n{position}_{j}" for j in range(1, series)] + [terminals["d"]]
        for j in range(series):
            suffix = f"_{j}" if series > 1 else ""
            lines.append(f"x{position}{suffix} {nodes[j + 1]} {terminals['g']} {nodes[j]} {rail} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def check_two_ends(name, pattern, devices, ports, rail):
    """Each label of a capacitor or resistor array has exactly its nets p and m."""
    for label in pattern.labels:
        nets = devices.get(label)
        if not isinstance(nets, dict) or set(nets) != {"p", "m"}:
            raise NetlistError(f"array {name}: device {label} of {pattern.text!r} needs nets p and m, not {nets!r}")
    check_ports(name, pattern, ports, {rail} | {net for label in pattern.labels for net in devices[label].values()})


def cap_subckt(name, pattern, unit, devices, ports):
    """SPICE text of one capacitor array, top plate first; dummies have both plates on the rail."""
    rail = unit.rail
    if "D" in pattern.text and rail not in ports:
        raise NetlistError(f"array {name}: the dummies' rail {rail} must be a port, got {' '.join(ports)}")
    check_two_ends(name, pattern, devices, ports, rail)

    lines = [f"* {name}: pattern {pattern.text}, ratio {':'.join(map(str, pattern.ratio))}, "
             f"unit {unit.model} w={unit.w} l={unit.l}",
             f".subckt {name} {' '.join(ports)}"]
    for r, c, char in pattern.units():
        plus, minus = (rail, rail) if char == "D" else (devices[char]["p"], devices[char]["m"])
        lines.append(f"x{char.lower()}_r{r}c{c} {plus} {minus} {unit.model} w={unit.w} l={unit.l}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def res_subckt(name, pattern, unit, devices, ports):
    """SPICE text of one resistor array, with its series nodes named as a MOS stack's and a dummy unit
    at each row end that the pattern leaves without one."""
    rail = unit.rail
    if rail not in ports:
        raise NetlistError(f"array {name}: the ring's rail {rail} must be a port, got {' '.join(ports)}")
    check_two_ends(name, pattern, devices, ports, rail)

    series = pattern.series
    size = f"{unit.model} w={unit.w} l={unit.l}"
    lines = [f"* {name}: pattern {pattern.text}, ratio {':'.join(map(str, pattern.ratio))}, series {series}, "
             f"unit {size}, a dummy unit at each row end",
             f".subckt {name} {' '.join(ports)}"]
    left, right = end_dummies(pattern)
    for r, row in enumerate(pattern.rows):
        if left and row[0] != "D":
            lines.append(f"xd_r{r}_left {rail} {rail} {rail} {size}")
        for c, char in enumerate(row):
            position = f"{char.lower()}_r{r}c{c}"
            if char == "D":
                nodes = [rail] * (series + 1)
            else:
                nodes = [devices[char]["p"]] + [f"n{position}_{j}" for j in range(1, series)] + [devices[char]["m"]]
            for j in range(series):
                suffix = f"_{j}" if series > 1 else ""
                lines.append(f"x{position}{suffix} {nodes[j]} {nodes[j + 1]} {rail} {size}")
        if right and row[-1] != "D":
            lines.append(f"xd_r{r}_right {rail} {rail} {rail} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
