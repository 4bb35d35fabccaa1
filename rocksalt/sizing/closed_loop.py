"""Figures and envelope plot of a closed-loop transient of the Pierce oscillator, read from ngspice's raw file."""

import argparse
import sys
from pathlib import Path

import numpy as np

PERIOD_S = 1 / 32768.0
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


def per_cycle(time, signal, period=PERIOD_S):
    """(start, peak amplitude, mean) of every whole cycle."""
    edges = np.searchsorted(time, np.arange(time[0], time[-1], period))
    rows = []
    for first, last in zip(edges[:-1], edges[1:]):
        if last - first < 8:
            raise ClosedLoopError(f"a cycle at {time[first] * 1e3:.3f} ms holds only {last - first} points")
        chunk = signal[first:last]
        rows.append((time[first], (chunk.max() - chunk.min()) / 2,
                     np.trapezoid(chunk, time[first:last]) / (time[last - 1] - time[first])))
    if len(rows) < 20:
        raise ClosedLoopError(f"the run holds {len(rows)} whole cycles, too few to settle")
    return np.array(rows)


def figures(time, xi, supply_a, period=PERIOD_S):
    """Settled amplitude, time to 90% of it, envelope overshoot and settled supply current."""
    cycles = per_cycle(time, xi, period)
    supply = per_cycle(time, supply_a, period)[:, 2]
    tail = slice(int(len(cycles) * (1 - SETTLED_SHARE)), None)
    settled = cycles[tail, 1].mean()
    above = np.nonzero(cycles[:, 1] >= 0.9 * settled)[0]
    spread = cycles[tail, 1].max() - cycles[tail, 1].min()
    return {
        "settled_mv": settled * 1e3,
        "t90_ms": cycles[above[0], 0] * 1e3,
        "overshoot_pct": 100 * (cycles[:, 1].max() / settled - 1),
        "settled_spread_pct": 100 * spread / settled,
        "supply_na": supply[tail].mean() * 1e9,
        "xi_mean_v": cycles[tail, 2].mean(),
    }, cycles


def plot(cycles, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.5), dpi=100)
    axis.plot(cycles[:, 0] * 1e3, cycles[:, 1] * 1e3, linewidth=1)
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
        found, cycles = figures(raw["time"], raw["v(xi)"], -raw["i(vdd)"])
    except ClosedLoopError as error:
        print(f"closed_loop: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(cycles, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
