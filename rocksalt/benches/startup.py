"""Start-up benches of the Pierce oscillator (command benches, one ngspice instance a condition).

startup: from the supply step with the crystal at rest. startup_off: from XI = XO = VDD with the
inner nodes at their sink-off state and the regulator's offset at -3 sigma (T2 of the design review).

Each runs three circuits, all with C0 and the first two without the motional branch, since a crystal
at rest carries no motional current and its 3 fF is nothing beside C1. The first finds the operating
point, the settled bias. The second settles the bias: a transient in coarse steps from the supply
step, or from the sink-off state, which has settled when XI and XO stay within BIAS_TOLERANCE of
their operating point. The third measures the envelope's growth: the whole crystal from the operating
point, a small kick of charge on Cm, and the growth rate sigma of XI's fundamental over a short window
of the oscillation's own period. The start-up time is the bias time plus
ln(0.9 A_settled / A_thermal) / sigma, where A_thermal is the XI amplitude of the crystal's thermal
motion (kT = Lm Im^2 / 2). A_settled is taken at the amplitude row's maximum of 400 mV, since the
amplitude bench's solve is another run; that lengthens the figure by ln(400 mV / A) / sigma, while
the growth that slows as the regulator takes hold shortens it (doc/pierce.md compares it with a
closed-loop transient). It prints:

  startup_ms        the start-up time; 1e12 where the envelope does not grow, which never starts
  bias_ms           the time for XI and XO to settle
  growth_per_s      sigma
  thermal_uv        A_thermal
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import cycles, deck
from .ngshared import NgspiceError, start_in
from ..sizing import pierce as pierce_sizing
from ..sizing.physics import BOLTZMANN

# the crystal of the benches, as the hand sizing states it
RM_OHM, CM_F, C0_F, FS_HZ = pierce_sizing.RM_OHM, pierce_sizing.CM_F, pierce_sizing.C0_F, pierce_sizing.FS_HZ
T = cycles.PERIOD_S
LM_H = pierce_sizing.lmotional_h()
SETTLED_MV = 400.0  # the amplitude row's maximum
BIAS_TOLERANCE_V = 0.010
BIAS_CHUNK_S = 0.05
BIAS_CHUNKS = 30  # 1.5 s at most
BIAS_STEP_S = 0.2e-3
KICK_C = 15e-15  # charge on Cm that leaves about 1 mV at XI
POINTS_PER_CYCLE = 16  # the crystal rings 1.3% below fs under trapezoidal integration
QUIET_CYCLES = 8  # after the kick, before the window
GROWTH_CYCLES = 32
OFFSET_SIGMA_V = 1.899e-3  # offset_sigma_10n of the amplifier's sign-off, its worst over the corners


class BenchError(RuntimeError):
    pass


def nodeset(vdd, offset_v=None):
    """The start-up levels as a starting guess for the operating point, with the offset source's new
    net beside VREF where the netlist has one: without that guess gmin and source stepping fail."""
    line = (f".nodeset v(xi)={vdd - 0.55!r} v(xo)={vdd - 0.55!r} v(xdut.xf)={vdd - 0.55!r} "
            f"v(xdut.pb)={vdd - 0.5!r} v(xdut.gb)={vdd - 1.3!r} v(xdut.vsig)={vdd - 0.1!r} "
            f"v(xdut.vref)={vdd - 0.2!r} v(xdut.ns)=0.45 v(xdut.nr)=0.3")
    if offset_v is not None:
        line += f" v(xdut.vref_os)={vdd - 0.2 + offset_v!r}"
    return line


def op_body(vdd, offset_v=None):
    """The operating point's circuit: the settled bias with the crystal at rest, which the motional
    branch does not touch (its Cm blocks DC), so it is left out."""
    return [".option rshunt=1e15 gmin=1e-15", f"C0 xi xo {C0_F!r}", f"Vdd vdd 0 {vdd!r}", "Iib 0 ibias 100n",
            "xdut xi xo ibias vdd 0 pierce", nodeset(vdd, offset_v)]


def bias_body(vdd, off):
    """The bias circuit: a supply step for startup; for startup_off the supply from the start and the
    sink-off state as initial conditions."""
    # no crystal and no sinusoid here, so Gear's damping costs nothing, and from the sink-off state
    # at -40 C trapezoidal steps collapsed (fs, -40 C, 2.2 V)
    lines = [".option rshunt=1e15 gmin=1e-15", ".options method=gear", f"C0 xi xo {C0_F!r}",
             "Iib 0 ibias 100n", "xdut xi xo ibias vdd 0 pierce", ".save v(xi) v(xo)"]
    if off:
        lines += [f"Vdd vdd 0 {vdd!r}",
                  f".ic v(xi)={vdd!r} v(xo)={vdd!r} v(xdut.xf)={vdd!r} v(xdut.vsig)={vdd!r} v(xdut.vref)={vdd!r} "
                  "v(xdut.ns)=0"]
    else:
        lines += [f"Vdd vdd 0 pwl(0 0 10u {vdd!r})"]
    return lines


def growth_body(vdd, operating):
    """The growth circuit: the whole crystal at rest, every node held at the operating point for the
    transient's initial solution (.ic), and a kick of charge on Cm at a quarter period."""
    nodes = {name: value for name, value in operating.items()
             if "#" not in name and not name.startswith(("@", "i(")) and name not in ("vdd", "0")}
    nodes.update({"m1": operating["xi"], "m2": operating["xi"], "m3": operating["xo"]})
    ic = [f".ic v({name})={value!r}" for name, value in sorted(nodes.items())]
    return [".option rshunt=1e15 gmin=1e-15", ".options method=trap",
            f"Rm xi m1 {RM_OHM!r}", f"Lm m1 m2 {LM_H!r}", f"Cm m2 m3 {CM_F!r}", "Vmot m3 xo 0",
            f"Ikick m3 m2 pwl(0 0 {T / 4!r} 0 {T / 4 + 1e-6!r} {KICK_C / 1e-6!r} {T / 4 + 2e-6!r} 0)",
            f"C0 xi xo {C0_F!r}", f"Vdd vdd 0 {vdd!r}", "Iib 0 ibias 100n", "xdut xi xo ibias vdd 0 pierce",
            ".save v(xi) v(xo) i(vmot)"] + ic


def settle_time(time, xi, xo, xi_op, xo_op, tolerance=BIAS_TOLERANCE_V):
    """The last time at which XI or XO lay outside tolerance of their operating point, or None when
    they lie outside it at the end."""
    outside = (np.abs(xi - xi_op) > tolerance) | (np.abs(xo - xo_op) > tolerance)
    if outside[-1]:
        return None
    if not outside.any():
        return float(time[0])
    return float(time[np.nonzero(outside)[0][-1] + 1])


def growth_rate(time, xi, motional, start, count):
    """sigma of XI's fundamental over count whole cycles of the oscillation's own period from start,
    and XI's amplitude per motional current amplitude at the window's start."""
    period, first = cycles.measured_period(time, xi, start, time[-1])
    starts = [first + k * period for k in range(count)]
    if starts[-1] + period > time[-1]:
        raise BenchError(f"the run ends at {time[-1] * 1e3:.4f} ms, before {count} whole cycles from "
                         f"{start * 1e3:.4f} ms")
    rows = [cycles.cycle(time, {"xi": xi, "m": motional}, s, period) for s in starts]
    amplitude = np.array([row["amp:xi"] for row in rows])
    if (amplitude <= 0).any():
        raise BenchError("XI carries no swing in the growth window")
    sigma = np.polyfit(np.array(starts), np.log(amplitude), 1)[0]
    return float(sigma), rows[0]["amp:xi"] / rows[0]["amp:m"]


def run(env, off, log=print):
    folder = Path(env["SIGNOFF_DIR"])
    ng = start_in(folder)
    vdd, temp = env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"]
    netlist = env["SIGNOFF_NETLIST"]
    offset_v = 3 * OFFSET_SIGMA_V if off else None
    if off:
        netlist = deck.netlist_with_offset(netlist, folder, offset_v)

    # the operating point first: the settled bias, the target of the bias circuit and the start of
    # the growth circuit
    operating = deck.circuit("Pierce start-up, operating point", env["SIGNOFF_HEADER"], netlist,
                             op_body(vdd, offset_v))
    (folder / "op.spice").write_text("\n".join(operating) + "\n")
    ng.load(operating)
    ng.command("optran 1 1 1 1m 1 0")
    ng.command("op")
    levels = ng.values()
    xi_op, xo_op = levels["xi"], levels["xo"]

    growth = deck.circuit("Pierce start-up, growth", env["SIGNOFF_HEADER"], netlist, growth_body(vdd, levels))
    (folder / "growth.spice").write_text("\n".join(growth) + "\n")
    ng.load(growth)
    step = T / POINTS_PER_CYCLE
    stop = (QUIET_CYCLES + GROWTH_CYCLES + 3) * T
    ng.command(f"tran {step!r} {stop!r} 0 {step!r}")
    time, xi, motional = ng.vector("time"), ng.vector("v(xi)"), ng.vector("i(vmot)")
    if time[-1] < stop * 0.999:
        raise BenchError(f"the growth transient ended at {time[-1] * 1e3:.4f} ms, before {stop * 1e3:.4f} ms")
    sigma, volts_per_amp = growth_rate(time, xi, motional, QUIET_CYCLES * T, GROWTH_CYCLES)

    bias = deck.circuit("Pierce start-up, bias", env["SIGNOFF_HEADER"], netlist, bias_body(vdd, off))
    (folder / "bias.spice").write_text("\n".join(bias) + "\n")
    ng.load(bias)
    settled = None
    for chunk in range(1, BIAS_CHUNKS + 1):
        ng.command("delete all")
        ng.command(f"stop when time > {chunk * BIAS_CHUNK_S!r}")
        if chunk == 1:
            ng.command(f"tran {BIAS_STEP_S / 10!r} {BIAS_CHUNKS * BIAS_CHUNK_S * 1.01!r} 0 {BIAS_STEP_S!r}")
        else:
            ng.command("resume")
        time = ng.vector("time")
        settled = settle_time(time, ng.vector("v(xi)"), ng.vector("v(xo)"), xi_op, xo_op)
        if settled is not None and time[-1] - settled > BIAS_CHUNK_S / 2:
            break
    bias_s = settled if settled is not None else float(time[-1])

    kelvin = temp + 273.15
    thermal = math.sqrt(2 * BOLTZMANN * kelvin / LM_H) * volts_per_amp
    found = {"bias_ms": bias_s * 1e3, "growth_per_s": sigma, "thermal_uv": thermal * 1e6,
             "xi_op_v": xi_op, "bias_settled": 1 if settled is not None else 0}
    if sigma <= 0:
        log(f"# the envelope does not grow (sigma {sigma:.4g} per s), so the oscillator never starts")
        found["startup_ms"] = float("inf")
    else:
        found["startup_ms"] = (bias_s + math.log(0.9 * SETTLED_MV * 1e-3 / thermal) / sigma) * 1e3
    if settled is None:
        log(f"# XI and XO had not settled after {bias_s * 1e3:.1f} ms, so startup_ms is a lower bound")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.benches.startup")
    parser.add_argument("--off", action="store_true", help="startup_off: from XI = XO = VDD, offset at -3 sigma")
    args = parser.parse_args(argv)
    try:
        env = deck.environment()
        found = run(env, args.off)
    except (deck.DeckError, NgspiceError, cycles.CycleError, BenchError) as error:
        print(f"startup bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = 1e12")
    return 0


if __name__ == "__main__":
    sys.exit(main())
