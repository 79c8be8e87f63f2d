#!/usr/bin/env python3
"""Writes the datasheet from its template and the spec/values.csv that signoff leaves for each configuration."""

import argparse
import csv
import io
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TEMPLATE = Path("doc/datasheet.in.md")
OUTPUT = Path("doc/datasheet.md")
BUILD = Path("build/signoff")
READABLE = {"tia_core": "core", "postamp": "post-amplifier", "obuf": "buffer", "dcoc": "cancellation loop", "bias": "bias",
            "lrx_bias": "chain bias", "la": "limiting amplifier", "la_offset": "offset loop"}
FRONT_END = {"tia_core", "dcoc", "postamp", "obuf", "bias"}
PENDING = Path("signoff/pending")
MARKERS = {"corners": "<!-- corners -->", "rows": "<!-- rows -->"}
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")
PLAIN_WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<conditions>(?: [\w.]+=\S+)*)(?: sample (?P<sample>\d+))?")
STATISTIC_WHERE = re.compile(
    r"(?P<corner>[\w.+-]+)(?P<conditions>(?: [\w.]+=\S+)*), (?P<statistic>[\w/]+) of (?P<count>\d+) samples"
)
PREFIXES = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")]


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        bars = [(1, self.min), (-1, self.max)]
        return min((sign * (value - bar) for sign, bar in bars if bar is not None), default=0)

    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}"
        if self.min is not None:
            return f">= {self.min:g}"
        if self.max is not None:
            return f"<= {self.max:g}"
        return "none"


@dataclass
class Value:
    number: float
    corner: str
    conditions: tuple
    sample: int = None
    statistic: str = ""
    count: int = 0

    @property
    def plain(self):
        return self.sample is None and not self.statistic


@dataclass
class Configuration:
    path: Path
    name: str
    corners: list
    rows: list
    drawn: set
    cells: list = ()

    def source(self, bench):
        if bench == "model":
            return "model"
        if not self.drawn:
            return "schematic"
        if self.drawn == set(self.cells) and len(self.cells) > 1:
            return "extracted receiver"
        if self.drawn == set(self.cells):
            return f"extracted {READABLE.get(self.cells[0], self.cells[0])}"
        if self.drawn == FRONT_END and FRONT_END < set(self.cells):
            return "extracted front end, schematic " + ", ".join(
                READABLE.get(cell, cell) for cell in self.cells if cell not in FRONT_END)
        raise DatasheetError(f"{self.path}: no source is named for a drawn {', '.join(sorted(self.drawn))}")

    def typical(self):
        for corner in self.corners:
            if corner.get("process") == "tt":
                return corner["name"]
        raise DatasheetError(f"{self.path}: no corner has process tt")


@dataclass
class Line:
    config: Configuration
    row: Row
    conditions: tuple
    values: list
    typical: float = None
    pending: str = ""


# configurations

def _merge(into, other, source):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            _merge(into[key], value, source)
        elif key == "corner" and isinstance(value, list):
            named = {entry.get("name"): entry for entry in into[key]}
            for entry in value:
                if entry.get("name") in named:
                    _merge(named[entry["name"]], entry, source)
                else:
                    into[key].append(entry)
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        elif value != into[key]:
            raise DatasheetError(f"{source}: {key} is already set to another value by an included file")
    return into


def _read_toml(path, root, parents=()):
    full = (root / path).resolve()
    if full in parents:
        raise DatasheetError(f"{path} includes itself")
    try:
        config = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = config.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        _merge(merged, _read_toml(Path(other), root, (*parents, full)), other)
    return _merge(merged, config, path)


def read_configuration(path, root=Path(".")):
    path = Path(path)
    config = _read_toml(path, root)
    rows = []
    for entry in config.get("spec", []):
        known = {key: entry[key] for key in Row.__dataclass_fields__ if key in entry}
        if "name" not in known or "figure" not in known:
            raise DatasheetError(f"{path}: a [[spec]] row needs a name and a figure")
        rows.append(Row(**known))
    library = config.get("library", {})
    drawn = set(library.get("cells", [])) if library.get("layout") else set()
    drawn |= {entry["name"] for entry in config.get("cell", []) if entry.get("layout")}
    drawn -= {entry["name"] for entry in config.get("cell", []) if entry.get("layout") == ""}
    return Configuration(
        path=path,
        name=config.get("name", path.stem),
        corners=config.get("corner", []),
        rows=rows,
        drawn=drawn,
        cells=list(library.get("cells", [])),
    )


def read_pending(path):
    """{key: reason} of the open items, in the file's order."""
    if not path.is_file():
        return {}
    entries = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            entries[key] = reason.strip(" \t|#")
    return entries


def _matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_reason(pending, config, row):
    """The key and reason that leave this row open, or two empty strings."""
    for key, reason in pending.items():
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check == "spec" and _matches(name, config.name) and _matches(item or "*", row.name):
            return key, reason
    return "", ""


# values

def _condition(text):
    try:
        return float(text)
    except ValueError:
        return text


def _parse_where(text, config, place):
    for pattern in (PLAIN_WHERE, STATISTIC_WHERE):
        found = pattern.fullmatch(text)
        if found:
            break
    else:
        raise DatasheetError(f"{place}: cannot read the point {text!r}")
    corner = found["corner"]
    if corner not in [entry["name"] for entry in config.corners]:
        raise DatasheetError(f"{place}: {corner} is no corner of {config.path}")
    pairs = [word.split("=", 1) for word in found["conditions"].split()]
    conditions = tuple((name.lower(), _condition(value)) for name, value in pairs)
    if pattern is PLAIN_WHERE:
        return corner, conditions, int(found["sample"]) if found["sample"] else None, "", 0
    if found["statistic"] not in STATISTICS:
        raise DatasheetError(f"{place}: unknown statistic {found['statistic']!r}")
    return corner, conditions, None, found["statistic"], int(found["count"])


def read_values(path, config):
    """{row name: [Value]} from a values.csv, which must hold every row of the configuration at every point."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so signoff run {config.path} has not been run")
    lines = list(csv.reader(io.StringIO(path.read_text(), newline="")))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    rows = {row.name: row for row in config.rows}
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        place = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise DatasheetError(f"{place}: {config.path} has no row {name!r}")
        if unit != rows[name].unit:
            raise DatasheetError(f"{place}: unit {unit!r}, where row {name} is in {rows[name].unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: unknown netlist {netlist!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: {text!r} is not finite")
        values.setdefault(name, []).append(Value(value, *_parse_where(where, config, place)))
    return values


def _same(left, right):
    if len(left) != len(right):
        return False
    for (name, value), (other_name, other) in zip(left, right):
        if name != other_name:
            return False
        if isinstance(value, float) and isinstance(other, float):
            if not math.isclose(value, other, rel_tol=1e-9):
                return False
        elif value != other:
            return False
    return True


def expected_points(config, row):
    """(corner, conditions) of every run that the row asks for."""
    if row.corners:
        corners = list(row.corners)
    elif row.samples:
        corners = [config.typical()]
    else:
        corners = [entry["name"] for entry in config.corners]
    names = sorted(row.at)
    lists = [row.at[name] if isinstance(row.at[name], list) else [row.at[name]] for name in names]
    combinations = [
        tuple((name.lower(), _condition(str(value))) for name, value in zip(names, chosen))
        for chosen in itertools.product(*lists)
    ]
    return [(corner, conditions) for corner in corners for conditions in combinations]


def _complete(config, row, values):
    """Raise unless the values cover every point of the row, and nothing else."""
    points = expected_points(config, row)
    for value in values:
        if not any(value.corner == corner and _same(value.conditions, conditions) for corner, conditions in points):
            raise DatasheetError(f"{config.path}: row {row.name} has a value at {value.corner}, which it does not run")
    for corner, conditions in points:
        here = [value for value in values if value.corner == corner and _same(value.conditions, conditions)]
        if row.samples and row.statistic == "worst":
            missing = set(range(1, row.samples + 1)) - {value.sample for value in here}
        elif row.samples:
            found = any(value.statistic == row.statistic and value.count == row.samples for value in here)
            missing = set() if found else {row.statistic}
        else:
            missing = set() if any(value.plain for value in here) else {"the plain run"}
        if missing:
            where = " ".join([corner, *(f"{name}={engineering(value)}" for name, value in conditions)])
            raise DatasheetError(f"{config.path}: row {row.name} has no value at {where} ({len(missing)} missing)")


def _typical(config, row, conditions, values, every):
    """The figure at the typical corner with no mismatch, from another row of the same figure if need be."""
    corner = config.typical()
    for candidates in [values] + [every.get(other.name, []) for other in config.rows if other.figure == row.figure]:
        found = [value.number for value in candidates
                 if value.corner == corner and value.plain and _same(value.conditions, conditions)]
        if found:
            return min(found, key=row.margin)
    return None


def lines_of(config, values, pending):
    lines = []
    for row in config.rows:
        key, reason = pending_reason(pending, config, row)
        found = values.get(row.name, [])
        if not found:
            if not key:
                raise DatasheetError(f"{config.path}: row {row.name} has no value, and is not in {PENDING}")
            lines.append(Line(config, row, (), [], pending=reason))
            continue
        _complete(config, row, found)
        for conditions in _unique_conditions(expected_points(config, row)):
            chosen = [value for value in found if _same(value.conditions, conditions)]
            typical = _typical(config, row, conditions, chosen, values)
            lines.append(Line(config, row, conditions, chosen, typical, reason))
    return lines


def _unique_conditions(points):
    seen = []
    for _, conditions in points:
        if not any(_same(conditions, other) for other in seen):
            seen.append(conditions)
    return seen


# formatting

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    text = f"{value:#.3g}"
    return text.rstrip(".") if "e" not in text else f"{value:.3g}"


def engineering(value):
    if not isinstance(value, float):
        return str(value)
    if value == 0:
        return "0"
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * (1 - 1e-9):
            return f"{value / scale:g}{prefix}"
    return f"{value:g}"


def worst(line):
    value = min(line.values, key=lambda each: line.row.margin(each.number))
    if value.sample is not None:
        return f"{value.corner} sample {value.sample}"
    if value.statistic == "3sigma":
        side = "+" if value.number == max(each.number for each in line.values) else "-"
        return f"{value.corner}, mean {side} 3 sigma"
    if value.statistic:
        return f"{value.corner}, {value.statistic}"
    return value.corner


def conditions_text(line):
    row = line.row
    if row.samples:
        corner = row.corners[0] if len(row.corners) == 1 else line.config.typical()
        if row.statistic == "worst":
            words = f"{corner}, {row.samples} mismatch samples"
        elif row.statistic == "3sigma":
            words = f"{corner}, mean +- 3 sigma of {row.samples} samples"
        else:
            words = f"{corner}, {row.statistic} of {row.samples} samples"
    elif row.corners:
        words = ", ".join(row.corners)
    else:
        words = "all corners"
    return ", ".join([words, *(f"{name} = {engineering(value)}" for name, value in line.conditions)])


def status(line):
    if line.pending:
        return f"open: {line.pending}"
    met = min(line.row.margin(value.number) for value in line.values) >= 0
    word = "met" if met else "missed"
    return f"{word} (stretch)" if line.row.stretch else word


def parameter(row):
    text = row.about or row.name
    first = re.split(r"(?<=[a-z0-9)])\. ", text, maxsplit=1)[0].rstrip(".")
    return first + (" (stretch)" * (row.stretch and "stretch" not in first))


def _cell(text):
    return str(text).replace("|", r"\|")


def row_table(lines):
    heading = ["Row", "Parameter", "Conditions", "Limit", "Min", "Typ", "Max", "Unit", "Worst at", "Status",
               "Source", "Run"]
    table = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for line in lines:
        row = line.row
        if line.values:
            numbers = [value.number for value in line.values]
            typical = number(line.typical) if line.typical is not None else "not run"
            figures = [number(min(numbers)), typical, number(max(numbers)), row.unit or "-", worst(line)]
            conditions = conditions_text(line)
        else:
            figures = ["open", "open", "open", row.unit or "-", "open"]
            conditions = "not run"
        cells = [f"`{row.name}`", parameter(row), conditions, row.limit(), *figures, status(line),
                 line.config.source(row.bench), f"`signoff run {line.config.path.as_posix()}`"]
        table.append("| " + " | ".join(map(_cell, cells)) + " |")
    return "\n".join(table)


def open_items(pending, used):
    rest = [(key, reason) for key, reason in pending.items() if key not in used]
    if not rest:
        return ""
    table = ["| Item | Reason |", "|---|---|"]
    table += [f"| `{key}` | {_cell(reason)} |" for key, reason in rest]
    return "\n".join(table)


def corner_table(configs):
    heading = ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"]
    groups = []
    for config in configs:
        cells = [[corner["name"], corner.get("process", "tt"), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                  corner.get("res", "typical"), corner.get("cap", "typical")] for corner in config.corners]
        for group in groups:
            if group[1] == cells:
                group[0].append(config)
                break
        else:
            groups.append(([config], cells))
    parts = []
    for members, cells in groups:
        table = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
        table += ["| " + " | ".join(map(_cell, each)) + " |" for each in cells]
        if len(groups) > 1:
            names = ", ".join(f"`{config.path.as_posix()}`" for config in members)
            table.insert(0, f"Corners of {names}:\n")
        parts.append("\n".join(table))
    return "\n\n".join(parts)


# datasheet

def collect(config_paths, root=Path("."), build=BUILD, pending_path=PENDING):
    configs = [read_configuration(path, root) for path in config_paths]
    pending = read_pending(root / pending_path)
    lines = []
    for config in configs:
        values = read_values(root / build / config.name / "spec" / "values.csv", config)
        lines += lines_of(config, values, pending)
    return configs, lines, pending


def render(template, config_paths, root=Path("."), build=BUILD, pending_path=PENDING, template_name=TEMPLATE):
    configs, lines, pending = collect(config_paths, root, build, pending_path)
    for marker in MARKERS.values():
        if template.count(marker) != 1:
            raise DatasheetError(f"{template_name}: the marker {marker} must stand exactly once")
    used = {pending_reason(pending, line.config, line.row)[0] for line in lines if line.pending}
    rows = row_table(lines)
    others = open_items(pending, used)
    if others:
        rows += f"\n\nOther open items, from `{pending_path.as_posix()}`:\n\n" + others
    sources = " ".join(path.as_posix() for path in map(Path, config_paths))
    first = (f"<!-- generated by python3 doc/datasheet.py {sources} from {template_name.as_posix()} and "
             f"{build.as_posix()}/NAME/spec/values.csv: edit the template, not this file -->\n")
    text = template.replace(MARKERS["corners"], corner_table(configs)).replace(MARKERS["rows"], rows)
    return first + text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", type=Path, help="signoff configurations, in table order")
    parser.add_argument("--template", type=Path, default=TEMPLATE)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--build", type=Path, default=BUILD, help="folder holding NAME/spec/values.csv")
    parser.add_argument("--pending", type=Path, default=PENDING, help="list of open items")
    parser.add_argument("--worst", metavar="ROW", help="print the worst corner of this row and write nothing")
    arguments = parser.parse_args(argv)
    try:
        if arguments.worst:
            _, lines, _ = collect(arguments.configs, build=arguments.build, pending_path=arguments.pending)
            found = [(line.row.margin(value.number), value.corner)
                     for line in lines if line.row.name == arguments.worst for value in line.values]
            if not found:
                raise DatasheetError(f"no row {arguments.worst} with values")
            print(min(found)[1])
            return 0
        try:
            template = arguments.template.read_text()
        except OSError as error:
            raise DatasheetError(str(error)) from None
        text = render(template, arguments.configs, build=arguments.build, pending_path=arguments.pending,
                      template_name=arguments.template)
        arguments.output.write_text(text)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
