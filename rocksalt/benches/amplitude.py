"""Amplitude bench of the Pierce oscillator (command bench, one ngspice run a condition).

The motional branch is replaced by a sinusoidal current Im at fs that leaves XO and enters XI, with
C0 beside it. For each Im the regulator settles by itself, and the real power that the block delivers
to the source over whole cycles gives its large-signal resistance R(Im) = 2 P / Im^2. The bench solves
-R(Im) = Rm by bracketing on ln Im from the two ends of the range, then steps Im by STEP above and
below the root, and from those steps fits the hold pole (VSIG) and the lowered filter pole (XF), and
takes the loop gain as the slope of ln(-R) against ln of the amplitude. It prints:

  amplitude_mv      fundamental peak amplitude at XI at the root
  supply_na         mean current from VDD at the root
  loop_gain         -d ln(-R) / d ln(amplitude) between the two steps
  omega_tau_f       XI's fundamental over XF's, at the root: omega tau_f of a first-order filter
  tail_headroom_v   least mean of the regulator's common source CS over the settled windows, less
                    the tail's worst knee
  phase_margin_deg  three poles: the envelope pole Rm / (2 Lm), the hold pole and the lowered filter pole
  settled           1 when every point settled within its count of windows and the windows were at
                    least as long as the fitted lowered filter pole, else 0
  drive_kick_mv     the largest shift of XI's mean that a change of Im left through the drive's own
                    charge, over the changes of at most 10% in Im
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import cycles, deck, solve
from .ngshared import NgspiceError, start_in
from ..sizing import pierce as pierce_sizing

# the crystal of the benches, as the hand sizing states it
RM_OHM, CM_F, C0_F, FS_HZ = pierce_sizing.RM_OHM, pierce_sizing.CM_F, pierce_sizing.C0_F, pierce_sizing.FS_HZ
T = cycles.PERIOD_S
LM_H = pierce_sizing.lmotional_h()
ENVELOPE_POLE = RM_OHM / (2 * LM_H)  # rad/s

# RANGE: about 100 mV to 400 mV at XI, the limits of the amplitude row, on the 15 pF to 16 pF that the
# drive sees there at tt
IM_LOW_UA = 0.30
IM_HIGH_UA = 1.30
STEP = 0.03
POINTS_PER_CYCLE = 12
MAX_POINTS = 10  # of the bracketing solve, ends included
MAX_WINDOWS = 14  # windows of one point before it counts as unsettled; the high end from the operating point
# needs 11 at tt, -40 C, 3.3 V while XI's mean climbs 0.36 V through the pseudo-resistor
FIRST_WINDOW_CYCLES = 20  # 0.61 ms; widened to the fitted lowered filter pole
AGREEMENT = 0.01
XI_MEAN_AGREEMENT_V = 1e-3
KICK_LIMIT_MV = 1.0
SMALL_CHANGE = 0.10
TAIL_KNEE_V = 0.229  # the tail bench's worst knee (ss, 125 C), doc/sizing.md

PROBES = {"xi": "v(xi)", "xo": "v(xo)", "drive": "i(vim)", "supply": "i(vdd)", "vsig": "v(xdut.vsig)",
          "vref": "v(xdut.vref)", "xf": "v(xdut.xf)", "cs": "v(xdut.xreg.cs)"}


class BenchError(RuntimeError):
    pass


def body(vdd, offset_v=None):
    """The bench's own lines: the drive, C0, the supply and the bias current."""
    return [
        ".option rshunt=1e15 gmin=1e-15",
        ".options method=trap",
        # the drive's value comes from DrivenRun.current, a function of time
        "Im xo xm external",
        "Vim xm xi 0",
        f"C0 xi xo {C0_F!r}",
        f"Vdd vdd 0 {vdd!r}",
        "Iib 0 ibias 100n",
        "xdut xi xo ibias vdd 0 pierce",
        f".nodeset v(xi)={vdd - 0.55!r} v(xo)={vdd - 0.55!r} v(xdut.xf)={vdd - 0.55!r} v(xdut.pb)={vdd - 0.5!r} "
        f"v(xdut.gb)={vdd - 1.3!r} v(xdut.vsig)={vdd - 0.1!r} v(xdut.vref)={vdd - 0.2!r} v(xdut.ns)=0.45 "
        "v(xdut.nr)=0.3" + ("" if offset_v is None else f" v(xdut.vref_os)={vdd - 0.2 + offset_v!r}"),
        ".save " + " ".join(PROBES.values()),
    ]


class DrivenRun:
    """One transient in ngspice's background thread that goes on from its last state, with Im changed
    only over a cycle centred on a current peak. The drive is the EXTERNAL source Im, whose value
    this object gives for every time that ngspice asks for."""

    def __init__(self, ng, points_per_cycle=POINTS_PER_CYCLE):
        self.ng = ng
        self.step = T / points_per_cycle
        self.started = False
        self.amplitude_ua = 0.0
        self.reached = 0.0
        self.changes = []  # (time of the peak, old uA, new uA)
        ng.source = self.current

    def amplitude_at(self, time):
        """Im in uA at time: each change is a raised cosine over the cycle centred on its peak."""
        value = 0.0
        for peak, old, new in self.changes:
            share = min(max((time - peak + T / 2) / T, 0.0), 1.0)
            value += (new - old) * (0.5 - 0.5 * math.cos(math.pi * share))
        return value

    def current(self, time):
        return 1e-6 * self.amplitude_at(time) * math.sin(2 * math.pi * FS_HZ * time)

    def change(self, amplitude_ua):
        """Im to amplitude_ua over the cycle centred on the first positive current peak at least a
        cycle after the time reached; returns the time after which the new amplitude holds."""
        k = math.ceil((self.reached + T) / T - 0.25)
        peak = (k + 0.25) * T
        self.changes.append((peak, self.amplitude_ua, amplitude_ua))
        self.amplitude_ua = amplitude_ua
        return peak + T / 2

    def run_to(self, time_s):
        if not self.started:
            self.ng.command("optran 1 1 1 1m 1 0")
            self.ng.background(f"bg_tran {self.step!r} 10 0 {self.step!r}")
            self.started = True
        found = self.ng.run_to(time_s)
        time = found["time"]
        self.reached = time[-1]
        missing = [vector for vector in PROBES.values() if _name(vector) not in found]
        if missing:
            raise BenchError(f"ngspice sends no {', '.join(missing)}")
        return time, {name: found[_name(vector)] for name, vector in PROBES.items()}

    def close(self):
        if self.started:
            self.ng.halt()


def _name(vector):
    """ngspice's name of a saved vector as its callback sends it: xi for v(xi), vdd#branch for i(vdd)."""
    kind, net = vector[0], vector[2:-1]
    return f"{net}#branch" if kind == "i" else net


def window_figures(time, vectors, starts):
    """Means over the cycles that start at starts: R (Ohm), amplitude at XI, supply, and the means."""
    rows = []
    for start in starts:
        one = cycles.cycle(time, vectors, start)
        drive = one["amp:drive"]
        if drive <= 0:
            raise BenchError(f"the drive carries no current in the cycle at {start * 1e3:.4f} ms")
        # the drive leaves XO and enters XI, so the power into the block is i (v(xi) - v(xo))
        p = cycles.power(time, vectors["drive"], vectors["xi"], vectors["xo"], start)
        rows.append({"r": 2 * p / drive ** 2, "amplitude": one["amp:xi"], "supply": -one["mean:supply"],
                     "xi": one["mean:xi"], "xf": one["mean:xf"], "vsig": one["mean:vsig"], "cs": one["mean:cs"],
                     "xf_amp": one["amp:xf"], "drive": drive, "start": start})
    return rows


def mean_of(rows, key):
    return float(np.mean([row[key] for row in rows]))


class Point:
    def __init__(self, im_ua):
        self.im_ua = im_ua
        self.cycles = []
        self.windows = []
        self.settled = False


class AmplitudeBench:
    def __init__(self, run, window_cycles=FIRST_WINDOW_CYCLES, max_windows=MAX_WINDOWS, log=print):
        self.run = run
        self.window_cycles = window_cycles
        self.max_windows = max_windows
        self.points = []
        self.log = log
        self.kicks = []
        self.filter_taus = []

    def settle(self, im_ua):
        """Sets Im and runs windows until two successive ones agree (_windows). When the change moved
        XF enough to fit the lowered filter pole and that pole is longer than the windows, the windows
        widen to it and the point settles again in windows of the new length."""
        point = Point(im_ua)
        after = self.run.change(im_ua)
        time, vectors = self._windows(point, cycles.cycle_starts(after, after + 2 * T)[0])
        self._kick(time, vectors)
        if self._filter_pole(point):
            point.settled = False
            self._windows(point, point.windows[-1]["end"])
        self.points.append(point)
        last = point.windows[-1]
        self.log(f"# Im {im_ua:.5f} uA: R {last['r'] / 1e3:.3f} kOhm, amplitude {last['amplitude'] * 1e3:.3f} mV, "
                 f"{'settled' if point.settled else 'NOT settled'} after {len(point.windows)} windows, the last of "
                 f"{last['cycles']} cycles, at {self.run.reached * 1e3:.3f} ms")
        return point

    def _windows(self, point, start):
        """Windows of the current length from start until the last two agree or the count runs out."""
        fresh = []
        time = vectors = None
        while len(fresh) < self.max_windows:
            end = start + self.window_cycles * T
            time, vectors = self.run.run_to(end + T / 100)
            rows = window_figures(time, vectors, cycles.cycle_starts(start, end))
            point.cycles.extend(rows)
            window = {"r": mean_of(rows, "r"), "amplitude": mean_of(rows, "amplitude"), "xi": mean_of(rows, "xi"),
                      "end": end, "cycles": len(rows)}
            point.windows.append(window)
            fresh.append(window)
            start = end
            # R within 1% (of Rm where R is smaller, near the top of the range), the amplitude within
            # 1%, and XI's mean within 1% of the amplitude or 1 mV: after a large swing XI's bias
            # climbs back through the pseudo-resistor for milliseconds, while R, held near zero by a
            # core in triode, moves by less than 1% of Rm a window
            xi_tolerance = max(XI_MEAN_AGREEMENT_V, AGREEMENT * fresh[-1]["amplitude"])
            if len(fresh) >= 2 and all(cycles.agree(fresh[-2][key], fresh[-1][key], AGREEMENT, floor)
                                       for key, floor in (("r", RM_OHM), ("amplitude", 0.0))) \
                    and abs(fresh[-2]["xi"] - fresh[-1]["xi"]) <= xi_tolerance:
                point.settled = True
                break
        return time, vectors

    def _kick(self, time, vectors):
        """XI's mean shift that the change of drive leaves: the step in the DC part of the drive's
        charge between the last whole cycle before the change and the first after, each a least-squares
        fit of c + a cos + b sin, over the capacitance that the drive sees at XI."""
        peak, old, new = self.run.changes[-1]
        if old <= 0 or abs(math.log(new / old)) > SMALL_CHANGE:
            return
        before = cycles.cycle_starts(peak - 4 * T, peak - T / 2)[-1:]
        after = cycles.cycle_starts(peak + T / 2, peak + T / 2 + 2 * T)[:1]
        if not before or not after:
            raise BenchError(f"no whole cycle on either side of the change at {peak * 1e3:.4f} ms")
        span = (time >= before[0] - T) & (time <= after[0] + 2 * T)
        t, i = time[span], vectors["drive"][span]
        charge = np.concatenate([[0], np.cumsum(np.diff(t) * 0.5 * (i[1:] + i[:-1]))])
        dc = [cycles.dc_part(t, charge, start) for start in (before[0], after[0])]
        rows = window_figures(time, vectors, after)
        farads = rows[0]["drive"] / (2 * math.pi * FS_HZ * rows[0]["amplitude"])
        moved = rows[0]["xi"] - window_figures(time, vectors, before)[0]["xi"]
        self.kicks.append({"kick_v": (dc[1] - dc[0]) / farads, "xi_moved_v": moved, "peak": peak})

    def _filter_pole(self, point):
        """The lowered filter pole from XF's approach after a change of at most 10% in Im, when XF
        moved by 0.2 mV or more. Returns True when the windows widened to it."""
        peak, old, new = self.run.changes[-1]
        xf = [row["xf"] for row in point.cycles]
        if old <= 0 or abs(math.log(new / old)) > SMALL_CHANGE or len(xf) < 6 or abs(xf[0] - xf[-1]) < 0.2e-3:
            return False
        try:
            tau = cycles.fit_pole([row["start"] for row in point.cycles], xf)
        except cycles.CycleError as error:
            self.log(f"# no filter pole from the change at {peak * 1e3:.3f} ms: {error}")
            return False
        self.filter_taus.append(tau)
        needed = math.ceil(tau / T)
        if needed <= self.window_cycles:
            return False
        self.log(f"# windows widened from {self.window_cycles} to {needed} cycles for a filter pole of "
                 f"{tau * 1e3:.3f} ms")
        self.window_cycles = needed
        return True


def last_window(point):
    """The cycles of a point's last window."""
    return point.cycles[-point.windows[-1]["cycles"]:]


def figures(bench, root_ua, history_points, steps):
    """The printed figures from the solve's last bracket and the two steps around the root."""
    below, above = solve.bracket([(math.log(p.im_ua), g) for p, g in history_points])
    by_x = {math.log(p.im_ua): p for p, _ in history_points}
    pa, pb = by_x[below[0]], by_x[above[0]]
    share = (math.log(root_ua) - below[0]) / (above[0] - below[0])

    def at_root(key):
        """key over the last window of each bracket point, interpolated on ln Im and ln key."""
        va, vb = (mean_of(last_window(p), key) for p in (pa, pb))
        return math.exp(math.log(va) + share * (math.log(vb) - math.log(va)))

    amplitude = at_root("amplitude")
    supply = at_root("supply")
    up, down = steps
    r_up, r_down = -up.windows[-1]["r"], -down.windows[-1]["r"]
    if r_up <= 0 or r_down <= 0:
        raise BenchError(f"the steps read R of {-r_up:.4g} and {-r_down:.4g} Ohm, not negative")
    loop_gain = -(math.log(r_up) - math.log(r_down)) / (
        math.log(up.windows[-1]["amplitude"]) - math.log(down.windows[-1]["amplitude"]))
    settled_rows = [row for p in bench.points for row in last_window(p)]
    root_rows = last_window(pa) + last_window(pb)
    omega_tau = mean_of(root_rows, "amplitude") / mean_of(root_rows, "xf_amp")
    headroom = min(row["cs"] for row in settled_rows) - TAIL_KNEE_V
    # hold pole from VSIG less XI's mean after the steps, filter pole from XF
    hold_tau = hold_pole([up, down])
    filter_tau = max(bench.filter_taus) if bench.filter_taus else None
    if filter_tau is None:
        raise BenchError("no point moved XF enough to fit the lowered filter pole")
    poles = [ENVELOPE_POLE, 1 / hold_tau, 1 / filter_tau]
    # a loop gain of zero or less is no negative feedback, which has no margin at all
    margin = cycles.phase_margin(loop_gain, poles) if loop_gain > 0 else 0.0
    used = [pa, pb, up, down]
    least = min(p.windows[-1]["cycles"] for p in used) * T
    long_enough = least >= filter_tau
    settled = all(p.settled for p in bench.points) and long_enough
    kicks = [abs(k["kick_v"]) for k in bench.kicks]
    return {
        "amplitude_mv": amplitude * 1e3,
        "supply_na": supply * 1e9,
        "loop_gain": loop_gain,
        "omega_tau_f": omega_tau,
        "tail_headroom_v": headroom,
        "phase_margin_deg": margin,
        "settled": 1 if settled else 0,
        "drive_kick_mv": max(kicks) * 1e3 if kicks else float("nan"),
        "im_ua": root_ua,
        "hold_pole_ms": hold_tau * 1e3,
        "filter_pole_ms": filter_tau * 1e3,
        "least_window_ms": least * 1e3,
        "xi_first_cycle_mv": max(abs(k["xi_moved_v"]) for k in bench.kicks) * 1e3 if bench.kicks else float("nan"),
    }


def hold_pole(points):
    """The rectifier's hold pole: VSIG less XI's mean settles with it after a change of amplitude. Of
    the points given (the two steps), the longest fit counts; where VSIG settles within two cycles
    and no fit has three samples, the pole counts as two cycles, which leaves less phase margin than
    the true one."""
    found = []
    for point in points:
        rows = point.cycles
        values = [row["vsig"] - row["xi"] for row in rows]
        times = [row["start"] for row in rows]
        head = max(6, min(len(rows), 12))
        try:
            found.append(cycles.fit_pole(times[:head], values[:head], final=float(np.mean(values[-8:]))))
        except cycles.CycleError:
            found.append(2 * T)
    return max(found)


def run(env, log=print, offset_v=None):
    folder = Path(env["SIGNOFF_DIR"])
    ng = start_in(folder)
    netlist = env["SIGNOFF_NETLIST"]
    if offset_v is not None:
        netlist = deck.netlist_with_offset(netlist, folder, offset_v)
    lines = deck.circuit("Pierce amplitude bench", env["SIGNOFF_HEADER"], netlist, body(env["SIGNOFF_VDD"], offset_v))
    (folder / "bench.spice").write_text("\n".join(lines) + "\n")
    ng.load(lines)
    bench = AmplitudeBench(DrivenRun(ng), log=log)
    history = []
    g = g_of(bench, history)

    # the high end first: from there the solve's points mostly raise the amplitude, which settles
    # faster than a fall, where XI's mean climbs back through the pseudo-resistor's 1 nA
    root, _ = solve.illinois(g, math.log(IM_LOW_UA), math.log(IM_HIGH_UA), points=MAX_POINTS, high_first=True)
    root_ua = math.exp(root)
    steps = [bench.settle(root_ua * (1 + STEP)), bench.settle(root_ua * (1 - STEP))]
    below, above = solve.bracket([(math.log(p.im_ua), g) for p, g in history])
    by_x = {math.log(p.im_ua): p for p, _ in history}
    used = [by_x[below[0]], by_x[above[0]], *steps]
    if min(p.windows[-1]["cycles"] for p in used) * T < max(bench.filter_taus, default=0):
        # the windows widened after the points that the figures use: they settle again in windows as
        # long as the fitted pole, and where the pair no longer brackets the root the solve goes on
        # between the two steps
        again = []
        for x in (below[0], above[0]):
            point = bench.settle(math.exp(x))
            again.append((point, figure_of(point)))
        bench.points = [p for p in bench.points if p not in used]
        history = [(p, g) for p, g in history if p not in used[:2]] + again
        if (again[0][1] > 0) == (again[1][1] > 0):
            # the steps, 3% either side of the old root and settled in the long windows, bracket it
            history = [(p, g) for p, g in history if p not in (again[0][0], again[1][0])]
            root, _ = solve.illinois(g_of(bench, history), math.log(root_ua * (1 - STEP)),
                                     math.log(root_ua * (1 + STEP)), points=MAX_POINTS)
        else:
            root = _interpolate(again)
        root_ua = math.exp(root)
        steps = [bench.settle(root_ua * (1 + STEP)), bench.settle(root_ua * (1 - STEP))]
    bench.run.close()
    return figures(bench, root_ua, history, steps)


def figure_of(point):
    """The solve's figure of a point: ln(-R / Rm), zero where the block just makes up the crystal's
    loss, with -R held at Rm / 20 or more so that a point where the block absorbs power keeps its
    sign."""
    return math.log(max(-point.windows[-1]["r"], RM_OHM / 20) / RM_OHM)


def g_of(bench, history):
    """The solve's figure at x = ln Im; each point joins history."""
    def g(x):
        point = bench.settle(math.exp(x))
        history.append((point, figure_of(point)))
        return history[-1][1]
    return g


def _interpolate(points):
    """ln Im where the straight line through two (point, g) pairs crosses zero."""
    (pa, ga), (pb, gb) = points
    xa, xb = math.log(pa.im_ua), math.log(pb.im_ua)
    if (ga > 0) == (gb > 0):
        raise BenchError(f"the points at {pa.im_ua:.5f} and {pb.im_ua:.5f} uA no longer bracket the root "
                         f"after they settled again")
    return (xa * gb - xb * ga) / (gb - ga)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.benches.amplitude")
    parser.add_argument("--offset-mv", type=float, help="the regulator's offset: INN this far above VREF")
    args = parser.parse_args(argv)
    try:
        env = deck.environment()
        found = run(env, offset_v=None if args.offset_mv is None else args.offset_mv * 1e-3)
    except (deck.DeckError, NgspiceError, solve.SolveError, cycles.CycleError, BenchError) as error:
        print(f"amplitude bench: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
