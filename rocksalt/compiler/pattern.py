"""Placement patterns: rows of unit positions, read top row first."""

import re
from dataclasses import dataclass, field

DUMMY = "D"
RATIO = re.compile(r"[0-9]+(?::[0-9]+)*")  # ASCII digits only


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Pattern:
    text: str
    rows: tuple
    ratio: tuple
    labels: tuple = field(default=())
    series: int = 1

    @property
    def nrows(self):
        return len(self.rows)

    @property
    def ncols(self):
        return len(self.rows[0])

    def positions(self, label=None):
        """(column, grid row) of every unit; grid row 0 is the bottom row."""
        found = []
        for r, row in enumerate(self.rows):
            for c, char in enumerate(row):
                if label is None or char == label:
                    found.append((c, self.nrows - 1 - r))
        return found

    def count(self, label):
        return sum(row.count(label) for row in self.rows)

    def centroid(self, label):
        """Mean grid position of a label's units, in unit pitches."""
        points = self.positions(label)
        if not points:
            raise PatternError(f"pattern {self.text!r}: no unit carries the label {label!r}")
        return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

    def centroids(self):
        return {label: self.centroid(label) for label in self.labels}

    def common_centroid_groups(self):
        """Labels whose grid centroids coincide; the pattern declares each group common-centroid."""
        groups = {}
        for label in self.labels:
            x, y = self.centroid(label)
            groups.setdefault((round(x, 9), round(y, 9)), []).append(label)
        return [group for group in groups.values() if len(group) > 1]

    def units(self):
        """(row from top, column, char) in pattern order."""
        for r, row in enumerate(self.rows):
            for c, char in enumerate(row):
                yield r, c, char


def parse_ratio(text, pattern_text):
    # int() would also take '1_0', '+1', ' 1' and non-ASCII digits, so the form is matched first
    if not isinstance(text, str) or not RATIO.fullmatch(text):
        raise PatternError(f"pattern {pattern_text!r}: ratio {text!r} is not of the form 1:1 or 1:4, at column 1")
    parts = tuple(int(part) for part in text.split(":"))
    if any(part == 0 for part in parts):
        raise PatternError(f"pattern {pattern_text!r}: ratio {text!r} must hold whole numbers above zero, "
                           "at column 1")
    return parts


def parse(text, ratio="1:1", series=1):
    """Read a pattern such as DABBAD/DBAABD and check it against its stated ratio."""
    if not isinstance(text, str) or not text:
        raise PatternError(f"pattern {text!r}: empty pattern, at column 1")
    if isinstance(series, bool) or not isinstance(series, int) or series < 1:
        raise PatternError(f"pattern {text!r}: series = {series!r} must be a whole number of units, 1 or more, "
                           "at column 1")
    rows = text.split("/")

    for index, row in enumerate(rows, start=1):
        if not row:
            raise PatternError(f"pattern {text!r}: row {index} is empty, at column 1")
        for column, char in enumerate(row, start=1):
            if not ("A" <= char <= "Z"):
                raise PatternError(
                    f"pattern {text!r}: row {index}, column {column} holds {char!r}, "
                    "which is neither a capital letter nor the dummy D")

    width = len(rows[0])
    for index, row in enumerate(rows[1:], start=2):
        if len(row) != width:
            column = min(len(row), width) + 1
            raise PatternError(
                f"pattern {text!r}: row {index} has {len(row)} units where row 1 has {width}, at column {column}")

    labels = tuple(sorted({char for row in rows for char in row if char != DUMMY}))
    if not labels:
        raise PatternError(f"pattern {text!r}: no device, only dummies, at column 1")

    parts = parse_ratio(ratio, text)
    if len(parts) != len(labels):
        raise PatternError(
            f"pattern {text!r}: ratio {ratio} names {len(parts)} devices but the pattern has "
            f"{len(labels)} ({', '.join(labels)}), at column 1")

    counts = [sum(row.count(label) for row in rows) for label in labels]
    for label, count, part in zip(labels, counts, parts):
        if count * parts[0] != counts[0] * part:
            first = next((r, row.index(label)) for r, row in enumerate(rows) if label in row)
            raise PatternError(
                f"pattern {text!r}: device {label} has {count} units, which does not fit the ratio {ratio} "
                f"against {labels[0]} with {counts[0]}, at row {first[0] + 1}, column {first[1] + 1}")

    return Pattern(text=text, rows=tuple(rows), ratio=parts, labels=labels, series=series)
