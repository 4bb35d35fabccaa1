"""Netlister: a .subckt written from the pattern, one instance line per unit."""


class NetlistError(ValueError):
    pass


def subckt(name, pattern, unit, devices, ports):
    """SPICE text of one array; dummies have every terminal on the rail."""
    rail = unit.rail
    if rail not in ports:
        raise NetlistError(f"array {name}: the rail {rail} must be a port, got {' '.join(ports)}")
    used = {rail} | {net for label in pattern.labels for net in devices[label].values()}
    unknown = [port for port in ports if port not in used]
    if unknown:
        raise NetlistError(f"array {name}: ports {' '.join(unknown)} are on no unit of {pattern.text!r}")

    lines = [f"* {name}: pattern {pattern.text}, ratio {':'.join(map(str, pattern.ratio))}, "
             f"unit {unit.model} w={unit.w} l={unit.l}",
             f".subckt {name} {' '.join(ports)}"]
    for r, c, char in pattern.units():
        if char == "D":
            d = g = s = rail
        else:
            terminals = devices[char]
            d, g, s = terminals["d"], terminals["g"], terminals["s"]
        lines.append(f"x{char.lower()}_r{r}c{c} {d} {g} {s} {rail} {unit.model} "
                     f"w={unit.w} l={unit.l} ng={unit.ng}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
