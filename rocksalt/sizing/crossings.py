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
TWIN = "_10n"
SELF_BIASED = ("gm",)  # benches that set their own two biases


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    low: float | None
    high: float | None
    stretch: bool
    column: str
    biases: tuple[str, ...]  # the lines of a crossing that it fills
    keyed: bool  # its places carry ib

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
    specs = data.get("spec", [])
    for spec in specs:
        if "name" not in spec:
            raise CrossingError(f"{config}: a [[spec]] row has no name")
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"{config}: row {spec['name']!r} has no limit")
    unkeyed = {spec["name"] for spec in specs if "ib" not in spec.get("at", {})}
    rows = [row_of(spec, unkeyed, config) for spec in specs]
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not rows or not corners:
        raise CrossingError(f"{config}: no [[spec]] rows or no [[corner]] entries")
    return rows, corners


def row_of(spec, unkeyed, config):
    """The row of a [[spec]] entry, with the column and the lines that it fills."""
    name = spec["name"]
    limits = dict(name=name, low=spec.get("min"), high=spec.get("max"),
                  stretch=bool(spec.get("stretch", False)))

    # rows at each ib
    if "ib" in spec.get("at", {}):
        ib = spec["at"]["ib"]
        biases = tuple(str(value) for value in (ib if isinstance(ib, list) else [ib]))
        missing = [bias for bias in BIASES if bias not in biases]
        if missing:
            raise CrossingError(f"{config}: row {name!r} sets ib to {', '.join(biases)} but not to {', '.join(missing)}")
        return Row(**limits, column=name, biases=biases, keyed=True)

    # 10 nA twins
    if name.endswith(TWIN):
        stem = name.removesuffix(TWIN)
        if stem not in unkeyed:
            raise CrossingError(f"{config}: row {name!r} at 10 nA has no twin {stem!r} at 100 nA")
        return Row(**limits, column=stem, biases=("10n",), keyed=False)
    if name + TWIN in unkeyed:
        return Row(**limits, column=name, biases=("100n",), keyed=False)

    # own bias
    if spec.get("figure", "").partition(".")[0] not in SELF_BIASED:
        raise CrossingError(f"{config}: row {name!r} sets no ib and has no twin {name + TWIN!r} at 10 nA")
    return Row(**limits, column=name, biases=BIASES, keyed=False)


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
    columns = list(dict.fromkeys(row.column for row in rows))
    filling = {(row.column, bias): row for row in rows for bias in row.biases}
    lines = ["| Crossing | Ib | " + " | ".join(columns) + " | Holds |",
             "|---|---|" + "---|" * len(columns) + "---|"]
    for corner in corners:
        for bias in BIASES:
            cells = []
            missed = []
            for column in columns:
                row = filling[column, bias]
                key = (row.name, corner, bias if row.keyed else None)
                if key not in values:
                    raise CrossingError(f"no figure of row {row.name} at {corner}, Ib = {bias}")
                worst = row.worst(values[key])
                cells.append(f"{worst:.4g}")
                if not row.holds(worst):
                    missed.append(f"{column} (stretch)" if row.stretch else column)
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
