"""Write the amplifier's datasheet from a sign-off run, its LEF and its GDS."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ..sizing.tanh_kappa import TanhError, read_rows
from ..sizing import dc_fit

COMMAND = "python -m rocksalt.views.datasheet"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
AC_FILE = "ota_ac_sweep.txt"
AC_COLUMNS = ("frequency", "diff_db", "supply_db")
CURRENT_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
DC_TEMPS_C = (-40.0, 27.0, 125.0)
IB_RANGE_NA = (10, 100)
LOW_BIAS_SUFFIX = "_10n"
LOW_BIAS = 10e-9
BENCH_BIAS = 100e-9  # where a place names no ib
COMMON_MODE_ROWS = ("cmr_low", "cmr_high_below_vdd")
COMMON_MODE_TWINS = tuple((name + LOW_BIAS_SUFFIX, name) for name in COMMON_MODE_ROWS)  # at 10 nA, then 100 nA
PNG_LIMIT_BYTES = 200_000
TABLE_TOLERANCE = 1e-4  # the table prints five significant digits

PIN_FUNCTIONS = {
    "INP": "non-inverting input",
    "INN": "inverting input",
    "OUT": "current output, Iout flows out when INP is above INN",
    "IBIAS": "bias current Ib, sunk into the block",
    "VDD": "supply",
    "VSS": "ground and substrate",
}

# Layer, fill colour and whether it is hatched, drawn bottom first
LAYOUT_LAYERS = (
    ((31, 0), 0xd8ecd8, False),  # NWell
    ((1, 0), 0x4caf50, False),  # Activ
    ((5, 0), 0xd32f2f, True),  # GatPoly
    ((8, 0), 0x1e88e5, True),  # Metal1
    ((10, 0), 0x8e24aa, True),  # Metal2
    ((30, 0), 0xfb8c00, True),  # Metal3
    ((50, 0), 0x00897b, True),  # Metal4
    ((67, 0), 0x6d4c41, False),  # Metal5
)
LAYOUT_PIXELS = (1200, 320)


class DatasheetError(Exception):
    pass


class PlaceError(ValueError):
    pass


@dataclass(frozen=True)
class Place:
    corner: str
    temp: float
    vdd: float
    ib: float | None = None  # amperes, None at the bench's own bias

    def at_bias(self, ib):
        return Place(self.corner, self.temp, self.vdd, ib)


TYPICAL = Place("tt", 27.0, 3.3)


@dataclass(frozen=True)
class TableRow:
    about: str
    limit: str
    worst: float | None
    unit: str
    where: str
    least: float | None
    greatest: float | None
    status: str
    line: int
    place: Place | None = None


@dataclass(frozen=True)
class Value:
    where: str
    value: float
    unit: str
    netlist: str
    place: Place | None = None


@dataclass(frozen=True)
class Row:
    name: str
    stretch: bool
    table: TableRow
    values: tuple

    @property
    def measured(self):
        return bool(self.values)

    @property
    def biases(self):
        return sorted({value.place.ib for value in self.values if value.place is not None},
                      key=lambda ib: -1.0 if ib is None else ib)

    @property
    def typicals(self):
        """{bias: the value at tt, 27 C, 3.3 V and that bias}, or {None: the row's only value} if it has no place."""
        if len(self.values) == 1 and self.values[0].place is None:
            return {None: self.values[0]}
        found = {}
        for ib in self.biases:
            wanted = TYPICAL.at_bias(ib)
            found[ib] = next((value for value in self.values if value.place == wanted), None)
        return found

    @property
    def typical(self):
        typicals = self.typicals
        return next(iter(typicals.values())) if len(typicals) == 1 else None


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    rect: tuple  # x1, y1, x2, y2 in um


@dataclass(frozen=True)
class Macro:
    name: str
    width: float
    height: float
    pins: tuple


# READING

def current(text):
    """Amperes of a bias written as signoff writes it (10n, 100n, 1u)."""
    found = re.fullmatch(r"(\d+(?:\.\d*)?(?:e-?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise PlaceError(f"ib={text} is not a current such as 10n")
    amperes = float(found.group(1)) * CURRENT_SCALES[found.group(2)]
    if not amperes > 0:
        raise PlaceError(f"ib={text} is not above zero")
    return float(f"{amperes:.9g}")


def condition(where):
    """Place of 'ss ib=10n temp=-40 vdd=2.2' with anything after a comma, or None where it names no place.

    Text that sets temp=, vdd= or ib= must be a whole place, so that a garbled one is never read as a
    figure without a condition."""
    head = where.split(",", 1)[0].strip()
    if not re.search(r"\b(temp|vdd|ib)=", head):
        return None
    found = re.fullmatch(r"(\w+)(?: ib=(\S*))? temp=(\S+) vdd=(\S+)", head)
    if not found:
        raise PlaceError(f"{head!r} is not a place such as 'tt ib=10n temp=27 vdd=3.3'")
    corner, ib, temp, vdd = found.groups()
    try:
        temp_c, volts = float(temp), float(vdd)
    except ValueError:
        raise PlaceError(f"{head!r} has no number for its temp or vdd") from None
    if not (math.isfinite(temp_c) and math.isfinite(volts)):
        raise PlaceError(f"{head!r} has no number for its temp or vdd")
    return Place(corner, temp_c, volts, None if ib is None else current(ib))


def at_row_bias(place, row):
    """The place at its row's bias. A row named *_10n runs at 10 nA whether or not its places name ib."""
    if place is None or not row.endswith(LOW_BIAS_SUFFIX):
        return place
    if place.ib not in (None, LOW_BIAS):
        raise PlaceError(f"a row named *{LOW_BIAS_SUFFIX} runs at {bias_text(LOW_BIAS)}, not {bias_text(place.ib)}")
    return place.at_bias(LOW_BIAS)


def place_of(where, path, line, name, row=""):
    try:
        return at_row_bias(condition(where), row)
    except PlaceError as error:
        raise DatasheetError(f"{path}, line {line}: {name} at {where!r}: {error}") from None


def bias_text(ib):
    return f"{ib * 1e9:.6g} nA"


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def number(text, path, line, column):
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{path}, line {line}: {column} is {text!r}, not a number")
    return value


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the sign-off table is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or table_cells(lines[0]) != list(TABLE_COLUMNS):
        raise DatasheetError(f"{path}, line 1: not the header | {' | '.join(TABLE_COLUMNS)} |")
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path}, line 2: not the table's rule line")

    rows = []
    for index, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            found = "no table row" if cells is None else f"{len(cells)} cells"
            raise DatasheetError(f"{path}, line {index}: expected {len(TABLE_COLUMNS)} cells, found {found}")
        about, limit, worst, unit, where, least, greatest, status = cells
        if not about or not status:
            raise DatasheetError(f"{path}, line {index}: a row needs its Row and Status")
        rows.append(TableRow(about=about, limit=limit, worst=number(worst, path, index, "Worst"), unit=unit,
                             where=where, least=number(least, path, index, "Least"),
                             greatest=number(greatest, path, index, "Greatest"), status=status, line=index,
                             place=place_of(where, path, index, "Where") if where else None))
    if not rows:
        raise DatasheetError(f"{path}: the table holds no rows")
    return rows


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the values file is missing")
    with open(path, newline="", errors="replace") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != VALUES_COLUMNS:
            raise DatasheetError(f"{path}, line 1: not the header {','.join(VALUES_COLUMNS)}")
        found = {}
        seen = {}
        for fields in reader:
            line = reader.line_num
            if not fields:
                continue
            if len(fields) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{path}, line {line}: expected {len(VALUES_COLUMNS)} fields, found {len(fields)}")
            name, where, text, unit, netlist = fields
            if not name or not where:
                raise DatasheetError(f"{path}, line {line}: a value needs its row and where")
            value = number(text, path, line, "value")
            if value is None:
                raise DatasheetError(f"{path}, line {line}: the value of {name} is empty")
            place = place_of(where, path, line, name, row=name)

            key = (name, where.strip() if place is None else place)
            if key in seen:
                raise DatasheetError(f"{path}, line {line}: {name} has a second value at {where!r}, "
                                     f"the first is on line {seen[key]}")
            seen[key] = line
            found.setdefault(name, []).append(Value(where=where, value=value, unit=unit, netlist=netlist,
                                                    place=place))
    if not found:
        raise DatasheetError(f"{path}: the values file holds no values")
    return found


def read_specs(config):
    """[(name, about, stretch)] of the configuration and what it includes, includes first."""
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{config}: the sign-off configuration is missing")
    try:
        data = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config}: {error}") from None
    included = data.get("include", [])
    specs = []
    for path in [included] if isinstance(included, str) else included:
        specs += read_specs(path)
    for entry in data.get("spec", []):
        if "name" not in entry or "about" not in entry:
            raise DatasheetError(f"{config}: a [[spec]] without its name or about")
        specs.append((entry["name"], entry["about"], bool(entry.get("stretch", False))))
    return specs


def check_twins(specs, config):
    """Each common-mode row needs its twin at 10 nA, and the range needs both rows or neither."""
    names = {name for name, _, _ in specs}
    for pair in COMMON_MODE_TWINS:
        present = [name for name in pair if name in names]
        if len(present) == 1:
            missing = next(name for name in pair if name not in names)
            raise DatasheetError(f"{config}: no [[spec]] {missing}, the twin of {present[0]}")
    held = [pair for pair in COMMON_MODE_TWINS if pair[0] in names]
    if held and len(held) != len(COMMON_MODE_TWINS):
        missing = next(pair for pair in COMMON_MODE_TWINS if pair[0] not in names)
        raise DatasheetError(f"{config}: no [[spec]] {missing[1]} or {missing[0]}, which the common-mode range "
                             f"needs beside {held[0][1]}")


def parasitics(config):
    data = tomllib.loads(Path(config).read_text())
    return data.get("library", {}).get("parasitics")


def match_rows(specs, table, values, table_path, values_path):
    unused = list(table)
    rows = []
    for name, about, stretch in specs:
        entry = next((row for row in unused if row.about == about), None)
        if entry is None:
            raise DatasheetError(f"{table_path}: no row for {name} ({about})")
        unused.remove(entry)
        place = place_of(entry.where, table_path, entry.line, "Where", row=name) if entry.where else None
        rows.append(Row(name=name, stretch=stretch, table=replace(entry, place=place),
                        values=tuple(values.get(name, ()))))
    if unused:
        extra = unused[0]
        raise DatasheetError(f"{table_path}, line {extra.line}: row {extra.about!r} is no [[spec]] of the configuration")
    for name in values:
        if name not in {row.name for row in rows}:
            raise DatasheetError(f"{values_path}: row {name} is no [[spec]] of the configuration")

    for row in rows:
        check_row(row, table_path, values_path)
    return sorted(rows, key=lambda row: row.table.line)


def check_row(row, table_path, values_path):
    """A measured row's values must run from the table's least to its greatest, to the table's five digits."""
    entry = row.table
    if entry.least is None or entry.greatest is None:
        if row.values:
            raise DatasheetError(f"{values_path}: {row.name} has values, but the table's row has no figures "
                                 f"({table_path}, line {entry.line})")
        return
    if not row.values:
        raise DatasheetError(f"{values_path}: no value of {row.name}, which the table gives "
                             f"({table_path}, line {entry.line})")
    figures = [value.value for value in row.values]
    for side, mine, theirs in (("least", min(figures), entry.least), ("greatest", max(figures), entry.greatest)):
        if not close(mine, theirs):
            raise DatasheetError(f"{values_path}: the {side} value of {row.name} is {mine:.5g}, the table's is "
                                 f"{theirs:.5g} ({table_path}, line {entry.line})")
    if not row.typicals:
        raise DatasheetError(f"{values_path}: {row.name} has no value at {where_text(TYPICAL)}")
    for ib, typical in row.typicals.items():
        if typical is None:
            raise DatasheetError(f"{values_path}: {row.name} has no value at {where_text(TYPICAL.at_bias(ib))}")

    at_worst = [value for value in row.values
                if (value.place == entry.place if entry.place else value.where.strip() == entry.where)]
    if len(at_worst) != 1 or not close(at_worst[0].value, entry.worst):
        raise DatasheetError(f"{values_path}: {row.name} has no value of {figure_text(entry.worst)} at "
                             f"{entry.where!r}, the table's worst ({table_path}, line {entry.line})")


def close(mine, theirs):
    return theirs is not None and math.isclose(mine, theirs, rel_tol=TABLE_TOLERANCE, abs_tol=1e-12)


def limit_sides(entry, table_path):
    """[('least' or 'most', bound)] of a limit such as 'at least 0.8696, at most 1.15'."""
    sides = []
    for part in entry.limit.split(","):
        found = re.fullmatch(r"at (least|most) (\S+)", part.strip())
        bound = number(found.group(2), table_path, entry.line, "the limit") if found else None
        if bound is None:
            raise DatasheetError(f"{table_path}, line {entry.line}: limit {entry.limit!r} is not "
                                 "'at least X', 'at most Y' or both")
        sides.append((found.group(1), bound))
    return sides


def place_order(value):
    place = value.place
    return ("", 0.0, 0.0, 0.0) if place is None else (place.corner, place.temp, place.vdd, place.ib or 0.0)


def worst_of(values, sides):
    """The value nearest its limit, taken in place order so that the file's order never decides a tie."""
    def margin(value):
        return min(value.value - bound if side == "least" else bound - value.value for side, bound in sides)

    return min(sorted(values, key=place_order), key=margin)


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: the LEF is missing")
    text = path.read_text(errors="replace")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    macro = re.search(r"^\s*MACRO\s+(\S+)", text, re.MULTILINE)
    if not size or not macro:
        raise DatasheetError(f"{path}: no MACRO with a SIZE")
    pins = []
    for found in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        name, body = found.groups()
        direction = re.search(r"DIRECTION\s+(\w+)", body)
        use = re.search(r"USE\s+(\w+)", body)
        layer = re.search(r"LAYER\s+(\S+)\s*;", body)
        rect = re.search(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)
        if not (direction and layer and rect):
            raise DatasheetError(f"{path}: pin {name} lacks its direction, layer or rectangle")
        pins.append(Pin(name=name, direction=direction.group(1).lower(), use=use.group(1).lower() if use else "",
                        layer=layer.group(1), rect=tuple(float(value) for value in rect.groups())))
    if not pins:
        raise DatasheetError(f"{path}: no pins")
    names = {pin.name for pin in pins}
    if names != set(PIN_FUNCTIONS):
        raise DatasheetError(f"{path}: pins {', '.join(sorted(names))}, the datasheet describes "
                             f"{', '.join(sorted(PIN_FUNCTIONS))}")
    return Macro(name=macro.group(1), width=float(size.group(1)), height=float(size.group(2)), pins=tuple(pins))


def run_folder(run, bench, wanted):
    """The run folder of bench at a place, named as signoff names them (tt_ib_10n_temp_27.0_vdd_3.3)."""
    bench_folder = Path(run) / "spec" / bench
    for folder in sorted(bench_folder.glob("*_temp_*_vdd_*")):
        found = re.fullmatch(r"(\w+?)(?:_ib_([^_]+))?_temp_(-?[\d.]+)_vdd_([\d.]+)", folder.name)
        if not found:
            continue
        corner, ib, temp, vdd = found.groups()
        try:
            place = Place(corner, float(temp), float(vdd), None if ib is None else current(ib))
        except (ValueError, PlaceError):
            raise DatasheetError(f"{folder}: not a run folder's name") from None
        if place == wanted:
            return folder
    raise DatasheetError(f"{bench_folder}: no run folder at {where_text(wanted)}")


def read_dc(run, temp_c):
    folder = run_folder(run, "dc", Place(TYPICAL.corner, temp_c, TYPICAL.vdd))
    try:
        vdiff, current = dc_fit.read_sweep(folder / dc_fit.SWEEP_FILE)
        _, ib = dc_fit.read_gm(folder / dc_fit.GM_FILE)
    except TanhError as error:
        raise DatasheetError(str(error)) from None
    return vdiff, current / ib


def read_ac(run, wanted):
    path = run_folder(run, "ac", wanted) / AC_FILE
    try:
        rows = read_rows(path, AC_COLUMNS)
    except TanhError as error:
        raise DatasheetError(str(error)) from None
    if len(rows) < 2 or not np.all(np.diff(rows[:, 0]) > 0) or rows[0, 0] <= 0:
        raise DatasheetError(f"{path}: the frequency does not rise from above zero")
    return rows


# PICTURES

def checked_size(path):
    size = path.stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, above {PNG_LIMIT_BYTES}")
    return path


def draw_layout(gds, path):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: the layout is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (number, datatype), colour, hatched in LAYOUT_LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if hatched else 0
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(str(path), *LAYOUT_PIXELS)
    return checked_size(path)


def figure(height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt, plt.figure(figsize=(6.4, height), dpi=100)


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return checked_size(path)


def draw_dc(curves, path):
    plt, fig = figure(3.6)
    axes = fig.add_subplot()
    for temp_c, (vdiff, ratio) in curves.items():
        axes.plot(vdiff * 1e3, ratio, label=f"{temp_c:g} C")
    axes.set_xlabel("Vdiff = V(INP) - V(INN) (mV)")
    axes.set_ylabel("Iout / Ib")
    axes.set_title("tt, 3.3 V, Ib = 100 nA, output held at VDD/2", fontsize=10)
    axes.axhline(0, color="0.7", linewidth=0.5)
    axes.axvline(0, color="0.7", linewidth=0.5)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    return save(plt, fig, path)


def draw_ac(sweeps, marks, path):
    """sweeps: {label: rows} for each panel; marks: (frequency, gain_db, psrr_db) of the printed figures."""
    plt, fig = figure(5.2)
    gain_axes = fig.add_subplot(2, 1, 1)
    psrr_axes = fig.add_subplot(2, 1, 2, sharex=gain_axes)
    for label, rows in sweeps["gain"].items():
        gain_axes.semilogx(rows[:, 0], rows[:, 1], label=label)
    for label, rows in sweeps["psrr"].items():
        psrr_axes.semilogx(rows[:, 0], rows[:, 1] - rows[:, 2], label=label)
    (gain_hz, gain_db), (psrr_hz, psrr_db) = marks
    gain_axes.plot([gain_hz], [gain_db], "k+", markersize=10, label=f"gain_db at {gain_hz:g} Hz")
    psrr_axes.plot([psrr_hz], [psrr_db], "k+", markersize=10, label=f"psrr_db at {psrr_hz / 1e3:g} kHz")
    gain_axes.set_ylabel("differential gain (dB)")
    psrr_axes.set_ylabel("PSRR (dB)")
    psrr_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("Ib = 100 nA, 1 pF load, unity-gain DC servo", fontsize=10)
    for axes in (gain_axes, psrr_axes):
        axes.grid(True, which="both", linewidth=0.3)
        axes.legend(fontsize=8)
    return save(plt, fig, path)


def falling_through(rows, level_db):
    """Frequency where the differential gain first falls through level_db, interpolated in log frequency."""
    gain = rows[:, 1] - level_db
    below = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if not below.size:
        return None
    index = below[0]
    low, high = np.log10(rows[index, 0]), np.log10(rows[index + 1, 0])
    share = gain[index] / (gain[index] - gain[index + 1])
    return 10 ** (low + share * (high - low))


# WRITING

def where_text(value):
    """'ss ib=10n temp=-40 vdd=2.2, sigma of 40 samples' in the datasheet's words."""
    if isinstance(value, Place):
        bias = "" if value.ib is None else f", {bias_text(value.ib)}"
        return f"{value.corner}, {value.temp:g} C, {value.vdd:g} V{bias}"
    found = condition(value)
    if found is None:
        return value
    rest = value.split(",", 1)[1].strip() if "," in value else ""
    return where_text(found) + (f" ({rest})" if rest else "")


def value_where(value, bias=True):
    """Where a value or a table row's worst was taken, in the datasheet's words, with or without its bias."""
    if value.place is None:
        return value.where
    place = value.place if bias else value.place.at_bias(None)
    rest = value.where.split(",", 1)[1].strip() if "," in value.where else ""
    return where_text(place) + (f" ({rest})" if rest else "")


def listing(items):
    words = [f"{item:g}" if isinstance(item, float) else str(item) for item in items]
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def figure_text(value):
    return "" if value is None else f"{value:.5g}"


def rows_table(rows):
    lines = ["| Row | Limit | Least | Typical | Greatest | Unit | Worst at | Conditions | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entry = row.table
        if row.measured:
            typical = typical_text(row)
            worst = value_where(entry)
        else:
            typical, worst = "", ""
        lines.append(f"| {row.name} | {entry.limit} | {figure_text(entry.least)} | {typical} | "
                     f"{figure_text(entry.greatest)} | {entry.unit} | {worst} | {len(row.values)} | {entry.status} |")
    return lines


def typical_text(row):
    typicals = row.typicals
    if len(typicals) == 1:
        return figure_text(next(iter(typicals.values())).value)
    return ", ".join(f"{figure_text(value.value)} ({bias_text(ib) if ib is not None else 'bench bias'})"
                     for ib, value in typicals.items())


def pin_side(pin, macro):
    x1, y1, x2, y2 = pin.rect
    sides = [side for side, touches in (("left", x1 <= 0), ("right", x2 >= macro.width),
                                        ("bottom", y1 <= 0), ("top", y2 >= macro.height)) if touches]
    return ", ".join(sides) or "inside"


def pins_table(macro):
    lines = ["| Pin | Function | Direction (LEF) | Layer | Side | Centre x, y (um) | Size (um) |",
             "|---|---|---|---|---|---|---|"]
    for pin in macro.pins:
        x1, y1, x2, y2 = pin.rect
        direction = pin.direction + (f", {pin.use}" if pin.use else "")
        lines.append(f"| {pin.name} | {PIN_FUNCTIONS[pin.name]} | {direction} | {pin.layer} | "
                     f"{pin_side(pin, macro)} | {(x1 + x2) / 2:g}, {(y1 + y2) / 2:g} | "
                     f"{x2 - x1:g} x {y2 - y1:g} |")
    return lines


def conditions_of(rows):
    return [value.place for row in rows for value in row.values if value.place is not None]


def by_name(rows, name, path):
    for row in rows:
        if row.name == name:
            return row
    raise DatasheetError(f"{path}: no row {name}")


def relative(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.as_posix()


@dataclass(frozen=True)
class Sheet:
    rows: list
    macro: Macro
    run: Path
    ac_typical: np.ndarray
    ac_sweeps: dict
    dc_curves: dict
    low_bias: list


@dataclass(frozen=True)
class BiasLine:
    row: Row
    ib: float
    typical: float
    worst: Value
    same: bool  # every value equals the worst


def read_inputs(run, config, lef):
    run = Path(run)
    table_path, values_path = run / "spec" / "table.md", run / "spec" / "values.csv"
    table = read_table(table_path)
    values = read_values(values_path)
    specs = read_specs(config)
    check_twins(specs, config)
    rows = match_rows(specs, table, values, table_path, values_path)
    macro = read_lef(lef)
    if not conditions_of(rows):
        raise DatasheetError(f"{values_path}: no value names a corner, temperature and supply")

    for name in ("gain_db", "psrr_db", "area", "swing"):
        if not by_name(rows, name, table_path).measured:
            raise DatasheetError(f"{table_path}: {name} is not measured")
    worst = {name: by_name(rows, name, table_path).table.place for name in ("gain_db", "psrr_db")}
    if None in worst.values():
        raise DatasheetError(f"{table_path}: gain_db and psrr_db need a worst condition")
    ac_typical = read_ac(run, TYPICAL)
    ac_sweeps = {panel: {where_text(TYPICAL): ac_typical, where_text(worst[name]): read_ac(run, worst[name])}
                 for panel, name in (("gain", "gain_db"), ("psrr", "psrr_db"))}
    dc_curves = {temp_c: read_dc(run, temp_c) for temp_c in DC_TEMPS_C}
    return Sheet(rows=rows, macro=macro, run=run, ac_typical=ac_typical, ac_sweeps=ac_sweeps, dc_curves=dc_curves,
                 low_bias=low_bias_lines(rows, table_path))


def low_bias_lines(rows, table_path):
    """Lines of the 10 nA and common-mode table: the rows at 10 nA, then each common-mode row's twin at 10 nA
    beside the row at 100 nA."""
    named = {row.name: row for row in rows}
    common_mode = [name for pair in COMMON_MODE_TWINS for name in pair if name in named]
    chosen = [(row, LOW_BIAS) for row in rows if row.name.endswith(LOW_BIAS_SUFFIX) and row.name not in common_mode]
    chosen += [(named[name], LOW_BIAS if name.endswith(LOW_BIAS_SUFFIX) else BENCH_BIAS) for name in common_mode]
    lines = []
    for row, bias in chosen:
        entry = row.table
        if not row.measured:
            raise DatasheetError(f"{table_path}, line {entry.line}: {row.name} is not measured")
        if any(value.place is None for value in row.values):
            raise DatasheetError(f"{table_path}, line {entry.line}: {row.name} has values that name no place")
        if [BENCH_BIAS if ib is None else ib for ib in row.biases] != [bias]:
            raise DatasheetError(f"{table_path}, line {entry.line}: {row.name} is not run at {bias_text(bias)} alone")

        sides = limit_sides(entry, table_path)
        worst = worst_of(row.values, sides)
        if not close(worst.value, entry.worst):
            raise DatasheetError(f"{table_path}, line {entry.line}: the worst of {row.name} is {worst.value:.5g}, "
                                 f"the table's is {figure_text(entry.worst)}")
        named_worst = [value for value in row.values if value.place == entry.place and close(value.value, worst.value)]
        worst = named_worst[0] if named_worst else worst
        same = all(close(value.value, worst.value) for value in row.values)
        lines.append(BiasLine(row=row, ib=bias, typical=row.typical.value, worst=worst, same=same))
    return lines


def common_mode_of(line):
    return line.row.name.removesuffix(LOW_BIAS_SUFFIX) in COMMON_MODE_ROWS


def low_bias_section(rows, lines):
    if not lines:
        return []
    low_rows = [line.row.name for line in lines if not common_mode_of(line)]
    repeated = [name.removesuffix(LOW_BIAS_SUFFIX) for name in low_rows
                if name.removesuffix(LOW_BIAS_SUFFIX) in {row.name for row in rows}]
    text = ["## At 10 nA and over the input common mode", ""]
    if low_rows:
        sentence = f"The rows {listing(low_rows)} run at Ib = 10 nA, the bottom of the bias range"
        text += [sentence + (f", and repeat {listing(repeated)}." if repeated else "."), ""]
    text += ["| Row | Ib | Limit | Typical | Worst | Unit | Worst at |", "|---|---|---|---|---|---|---|"]
    for line in lines:
        entry = line.row.table
        where = "every condition" if line.same else value_where(line.worst, bias=False)
        text.append(f"| {line.row.name} | {bias_text(line.ib)} | {entry.limit} | {figure_text(line.typical)} | "
                    f"{figure_text(line.worst.value)} | {entry.unit} | {where} |")
    text.append("")

    common_mode = [line for line in lines if common_mode_of(line)]
    if common_mode:
        text += common_mode_sentences(common_mode)
    return text


def common_mode_sentences(lines):
    low_name, high_name = COMMON_MODE_ROWS
    low = [line for line in lines if line.row.name.removesuffix(LOW_BIAS_SUFFIX) == low_name]
    high = [line for line in lines if line.row.name.removesuffix(LOW_BIAS_SUFFIX) == high_name]
    typical = [f"{figure_text(line.typical)} {line.row.table.unit} at {bias_text(line.ib)}" for line in low]
    sentences = ("The input common-mode range is where Gm stays within 10% of its value with the inputs at "
                 f"VDD/2. At tt, 27 C, 3.3 V its low end is {listing(typical)}.")
    if all(value.value == 0 for line in high for value in line.row.values):
        sentences += (" Gm holds within 10% up to VDD at every condition and bias, so "
                      f"{listing([line.row.name for line in high])} are 0 {high[0].row.table.unit} throughout.")
    else:
        # On equal tops the twin at 10 nA, which comes first, is named whatever the order of values.csv.
        top = max(high, key=lambda line: line.worst.value)
        sentences += (f" Its top comes as much as {figure_text(top.worst.value)} {top.row.table.unit} below VDD, "
                      f"at {where_text(top.worst.place.at_bias(top.ib))}.")
    return [sentences, ""]


def page(sheet, pictures, sources, commit, command, netlist_text, note):
    rows, macro = sheet.rows, sheet.macro
    named = {row.name: row for row in rows}
    conditions = conditions_of(rows)
    corners = list(dict.fromkeys(entry.corner for entry in conditions))
    temps = sorted({entry.temp for entry in conditions})
    vdds = sorted({entry.vdd for entry in conditions})
    corner_hz = falling_through(sheet.ac_typical, sheet.ac_typical[0, 1] - 3)
    crossing = falling_through(sheet.ac_typical, 0.0)
    if corner_hz is None or crossing is None:
        raise DatasheetError(f"{run_folder(sheet.run, 'ac', TYPICAL) / AC_FILE}: the gain does not fall by 3 dB "
                             "and through 0 dB")
    unmeasured = [row.name for row in rows if not row.measured]
    layout_png, dc_png, ac_png = pictures
    lef, gds = sources

    lines = [
        f"Generated by make datasheet ({COMMAND}) from {relative(sheet.run)} (spec/table.md, spec/values.csv and "
        f"the dc and ac run folders), {relative(lef)} and {relative(gds)}; do not edit.",
        "",
        "# ota, wide-range transconductance amplifier",
        "",
        "ota is Mead's wide-range transconductance amplifier on IHP SG13G2 thick-oxide devices, with its bias "
        "mirror and a cascoded tail. The input pair runs in weak inversion, so the output current follows "
        "Iout = Ib tanh(kappa (V(INP) - V(INN)) / (2 UT)) and the transconductance at the origin is "
        f"kappa Ib / (2 UT). Ib is {IB_RANGE_NA[0]} nA to {IB_RANGE_NA[1]} nA, fed into IBIAS. With the input "
        f"overdriven, the output still carries {named['swing'].table.least:.3g} Ib or more anywhere from 0.25 V "
        "to VDD - 0.25 V (the swing row).",
        "",
        "We use it where a small, slow transconductance is wanted at nanoamperes: Gm-C filters, followers and "
        "integrators driving capacitive loads, and comparators that need no speed. The output is a current "
        "source of high resistance, so the voltage gain depends on the load, and the block needs a DC path "
        "that sets its output (a feedback loop or a held node).",
        "",
        f"![Layout of ota]({layout_png})",
        "",
        f"The layout is {macro.width:g} um x {macro.height:g} um by the LEF. The area row gives "
        f"{named['area'].typical.value:.5g} um2 ({named['area'].table.limit} um2), guard rings included. The NMOS "
        "arrays (tail, pair and output sink) form the bottom row, the PMOS mirrors the top row, and the Metal5 "
        "channel between them carries every net to the pins.",
        "",
        "## Pins",
        "",
        *pins_table(macro),
        "",
        "## Operating range",
        "",
        "| Quantity | Range |",
        "|---|---|",
        f"| Supply (VDD) | {vdds[0]:g} V to {vdds[-1]:g} V |",
        f"| Temperature | {temps[0]:g} C to {temps[-1]:g} C |",
        f"| Ib into IBIAS | {IB_RANGE_NA[0]} nA to {IB_RANGE_NA[1]} nA |",
        f"| Process corners | {', '.join(corners)} |",
        "",
        f"Most rows run at every corner and at each combination of {listing(temps)} C with {listing(vdds)} V, "
        "and the Conditions column of the tables below counts them. The benches feed Ib into IBIAS from a "
        "source returning to VSS and hold the inputs (and, where stated, the output) at VDD/2. Ib is 100 nA "
        "wherever a row's conditions name no bias. gm_ratio compares Gm/Ib at 10 nA with that at 100 nA, "
        "which covers the bias range.",
        "",
        "## Performance",
        "",
        "Typical is tt, 27 C, 3.3 V at the row's own bias, and a row run at two biases has a typical at "
        "each. Least and greatest are taken over every condition the row runs at, and the worst condition "
        "is the one that sets the row's margin.",
        "",
        *rows_table([row for row in rows if not row.stretch]),
        "",
        "Stretch rows gate nothing, and a limit of at least 0 only records the figure.",
        "",
        *rows_table([row for row in rows if row.stretch]),
        "",
        "The rows measure:",
        "",
        *[f"- {row.name}: {row.table.about}" for row in rows],
        "",
    ]
    if unmeasured:
        lines += [f"The run did not measure {listing(unmeasured)}.", ""]
    lines += low_bias_section(rows, sheet.low_bias)
    lines += [
        "## DC transfer",
        "",
        f"![Iout/Ib against Vdiff]({dc_png})",
        "",
        "The dc bench sweeps the input difference over +-300 mV in 2 mV steps with the output held at VDD/2, "
        "and the picture shows it at -40, 27 and 125 C. The curve steepens as it cools, since UT falls, and "
        "it levels out near Ib either way.",
        "",
        "## Gain and supply rejection",
        "",
        f"![Gain and PSRR against frequency]({ac_png})",
        "",
        "The ac bench sweeps from 0.1 Hz to 1 MHz, 10 points a decade, with 1 pF on the output. At tt, 27 C, "
        f"3.3 V the gain is 3 dB down at {corner_hz:.3g} Hz and crosses 0 dB at {crossing / 1e3:.3g} kHz. PSRR "
        "is the differential gain over the gain from VDD. The crosses mark gain_db and psrr_db as the run "
        "prints them at tt, 27 C, 3.3 V, and the second curve of each panel is the row's worst condition.",
        "",
        "## Sign-off run",
        "",
        f"The figures come from `{command}` at commit {commit}, read from {relative(sheet.run)}. {netlist_text}"
        + (f" {note}" if note else "") + " `make datasheet` repeats the run and rewrites this page.",
        "",
    ]
    return lines


def typical_value(sheet, name):
    return next(row.typical.value for row in sheet.rows if row.name == name)


def netlist_sentence(rows, config):
    netlists = sorted({value.netlist for row in rows for value in row.values})
    extracted = parasitics(config)
    if netlists == ["layout"] and extracted:
        return f"Every figure is from the netlist extracted from the layout with {extracted.upper()} parasitics."
    return f"The figures are from the {listing(netlists)} netlists."


def write(run, commit, command, config, lef, gds, out, note=""):
    out = Path(out)
    sheet = read_inputs(run, config, lef)

    folder = out.with_suffix("")
    folder.mkdir(parents=True, exist_ok=True)
    marks = ((1.0, typical_value(sheet, "gain_db")), (1e3, typical_value(sheet, "psrr_db")))
    pictures = (draw_layout(gds, folder / "layout.png"),
                draw_dc(sheet.dc_curves, folder / "dc_transfer.png"),
                draw_ac(sheet.ac_sweeps, marks, folder / "ac_gain_psrr.png"))

    links = [path.relative_to(out.parent).as_posix() for path in pictures]
    lines = page(sheet, links, (lef, gds), commit, command, netlist_sentence(sheet.rows, config), note)
    out.write_text("\n".join(lines))
    return out, pictures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write the amplifier's datasheet from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/ota", help="the sign-off run's folder")
    parser.add_argument("--commit", default="unknown", help="the commit the run was made at")
    parser.add_argument("--command", default="signoff run signoff/ota.toml", help="the command that made the run")
    parser.add_argument("--note", default="", help="a sentence on the run, added to its section")
    parser.add_argument("--config", default="signoff/ota.toml")
    parser.add_argument("--lef", default="views/lef/ota.lef")
    parser.add_argument("--gds", default="build/gds/ota.gds")
    parser.add_argument("--out", default="doc/ota_datasheet.md")
    options = parser.parse_args(argv)
    try:
        out, pictures = write(options.run, options.commit, options.command, options.config, options.lef,
                              options.gds, options.out, options.note)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    for path in (out, *pictures):
        print(f"{path}: {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
