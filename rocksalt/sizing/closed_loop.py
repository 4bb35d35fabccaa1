"""Figures and envelope plot of a closed-loop transient of the Pierce oscillator, read from ngspice's raw file."""

import argparse
import sys
from pathlib import Path

import numpy as np

from ..benches import cycles

PERIOD_S = cycles.PERIOD_S
SETTLED_SHARE = 0.1  # last share of the run averaged as the settled state


class ClosedLoopError(ValueError):
    pass


def read_raw(path):
    """{vector: values} of a binary ngspice raw file with real vectors."""
    path = Path(path)
    if not path.is_file():
        raise ClosedLoopError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ClosedLoopError(f"raw file {path} has no binary section")
    lines = data[:marker].decode(errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise ClosedLoopError(f"raw file {path} has no variable count, point count or variable list") from None
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    values = np.frombuffer(data[marker + 8:], dtype=np.float64)
    if len(values) < points * count:
        raise ClosedLoopError(f"raw file {path} holds {len(values)} values, not {points} points of {count}")
    values = values[:points * count].reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def per_cycle(time, signal, period=None, extra=None):
    """(start, fundamental peak amplitude, mean) of every whole cycle, on the oscillation's own period
    measured over the run's second half (a crystal under trapezoidal integration rings slightly below
    fs). extra: {name: values}, whose fundamentals are added as further columns."""
    if len(time) < 2 or time[-1] - time[0] < 20 * PERIOD_S:
        raise ClosedLoopError(f"the run holds {max(time[-1] - time[0], 0) / PERIOD_S:.0f} cycles, too few to settle")
    try:
        if period is None:
            period, _ = cycles.measured_period(time, signal, (time[0] + time[-1]) / 2, time[-1])
        rows = []
        for start in np.arange(time[0], time[-1] - period, period):
            one = cycles.cycle(time, {"xi": signal, **(extra or {})}, start, period)
            rows.append([start, one["amp:xi"], one["mean:xi"]] + [one[f"amp:{name}"] for name in (extra or {})])
    except cycles.CycleError as error:
        raise ClosedLoopError(f"the run's cycles cannot be read: only {error}") from None
    if len(rows) < 20:
        raise ClosedLoopError(f"the run holds {len(rows)} whole cycles, too few to settle")
    return np.array(rows), period


def figures(time, xi, supply_a, xf=None):
    """Settled amplitude, time to 90% of it, envelope overshoot, settled supply current, the envelope's
    growth rate at small amplitude, the closed loop's settling time constant and XI's fundamental over
    XF's when xf is given."""
    extra = {"supply": supply_a} if xf is None else {"supply": supply_a, "xf": xf}
    table, period = per_cycle(time, xi, extra=extra)
    means = [cycles.cycle(time, {"s": supply_a}, start, period)["mean:s"] for start in table[:, 0]]
    tail = slice(int(len(table) * (1 - SETTLED_SHARE)), None)
    settled = table[tail, 1].mean()
    above = np.nonzero(table[:, 1] >= 0.9 * settled)[0]
    if not len(above):
        raise ClosedLoopError("the envelope never reaches 90% of its settled value")
    spread = table[tail, 1].max() - table[tail, 1].min()
    found = {
        "settled_mv": settled * 1e3,
        "t90_ms": table[above[0], 0] * 1e3,
        "overshoot_pct": 100 * (table[:, 1].max() / settled - 1),
        "settled_spread_pct": 100 * spread / settled,
        "supply_na": float(np.mean(means[tail])) * 1e9,
        "xi_mean_v": table[tail, 2].mean(),
        "period_ratio": period / PERIOD_S,
    }
    small = np.nonzero(table[:, 1] <= 0.1 * settled)[0]
    small = small[small >= 8]
    if len(small) >= 20:
        found["growth_per_s"] = float(np.polyfit(table[small, 0], np.log(table[small, 1]), 1)[0])
        found["kick_mv"] = table[small[0], 1] * 1e3
    late = np.nonzero(table[:, 1] >= 0.9 * settled)[0]
    if len(late) >= 8:
        try:
            found["settling_ms"] = cycles.fit_pole(table[late, 0], table[late, 1], final=settled) * 1e3
        except cycles.CycleError:
            pass
    if xf is not None:
        found["xi_over_xf"] = float(np.mean(table[tail, 1]) / np.mean(table[tail, 4]))
    return found, table


def plot(table, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
    axis.plot(table[:, 0] * 1e3, table[:, 1] * 1e3, linewidth=1)
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("XI peak amplitude (mV)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rocksalt.sizing.closed_loop")
    parser.add_argument("raw")
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args(argv)
    try:
        raw = read_raw(args.raw)
        missing = [name for name in ("time", "v(xi)", "i(vdd)") if name not in raw]
        if missing:
            raise ClosedLoopError(f"raw file {args.raw} lacks {', '.join(missing)}")
        found, table = figures(raw["time"], raw["v(xi)"], -raw["i(vdd)"], raw.get("v(xdut.xf)"))
    except ClosedLoopError as error:
        print(f"closed_loop: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(table, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
