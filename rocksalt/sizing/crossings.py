"""Markdown table of the corner-crossing study, worst of the supplies at each crossing and bias."""

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("studies/ota_crossings.toml")
VALUES = Path("build/signoff/ota_crossings/spec/values.csv")
BIASES = ("10n", "100n")


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    low: float | None
    high: float | None
    stretch: bool
    biased: bool  # runs at each Ib, rather than setting its own

    def margin(self, value):
        """Distance inside the nearer limit, negative when outside."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def worst(self, values):
        return min(values, key=self.margin)

    def holds(self, value):
        return self.margin(value) >= 0


# READING

def read_rows(config):
    config = Path(config)
    if not config.is_file():
        raise CrossingError(f"configuration {config} is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{config}: {error}") from None
    rows = []
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"{config}: row {spec.get('name')!r} has no limit")
        rows.append(Row(name=spec["name"], low=spec.get("min"), high=spec.get("max"),
                        stretch=bool(spec.get("stretch", False)), biased="ib" in spec.get("at", {})))
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not rows or not corners:
        raise CrossingError(f"{config}: no [[spec]] rows or no [[corner]] entries")
    return rows, corners


def parse_where(where):
    """('corner', {'ib': '10n', 'vdd': '2.2'}) of a values.csv place such as 'ss_cold ib=10n vdd=2.2'."""
    corner, *settings = where.split()
    found = {}
    for setting in settings:
        key, equals, value = setting.partition("=")
        if not equals or not key or not value:
            raise CrossingError(f"place {where!r}: garbled setting {setting!r}")
        found[key] = value
    return corner, found


def read_values(path):
    """{(row, corner, ib or None): [values]} of a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"values file {path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CrossingError(f"{path}: the header is not row,where,value,...")
        for number, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise CrossingError(f"{path}, line {number}: value {entry['value']!r} is not a number")
            corner, settings = parse_where(entry["where"] or "")
            found.setdefault((entry["row"], corner, settings.get("ib")), []).append(value)
    return found


# TABLE

def table(rows, corners, values):
    lines = ["| Crossing | Ib | " + " | ".join(row.name for row in rows) + " | Holds |",
             "|---|---|" + "---|" * len(rows) + "---|"]
    for corner in corners:
        for bias in BIASES:
            cells = []
            missed = []
            for row in rows:
                key = (row.name, corner, bias if row.biased else None)
                if key not in values:
                    raise CrossingError(f"no figure of row {row.name} at {corner}, Ib = {bias}")
                worst = row.worst(values[key])
                cells.append(f"{worst:.4g}")
                if not row.holds(worst):
                    missed.append(f"{row.name} (stretch)" if row.stretch else row.name)
            holds = "every row" if not missed else "misses " + ", ".join(missed)
            lines.append(f"| {corner} | {bias}A | " + " | ".join(cells) + f" | {holds} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--values", default=str(VALUES))
    args = parser.parse_args(argv)
    try:
        rows, corners = read_rows(args.config)
        print(table(rows, corners, read_values(args.values)))
    except CrossingError as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
