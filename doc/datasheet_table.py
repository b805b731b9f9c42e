#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_table.py  results table of the datasheet from sign-off runs
# ------------------------------------------------------------------------------
import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "datasheet_results.rst"
PENDING = ROOT / "signoff" / "pending"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
DRAWN_KEYS = ("layout", "extracted", "parasitics", "netlist")
WHERE = re.compile(r"(?P<corner>[\w.+-]+)(?P<changes>(?: [\w.+-]+=[^\s,]+)*)"
                   r"(?: sample (?P<sample>\d+))?(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")
RST_SPECIAL = re.compile(r"([\\*`|_])")


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    corners: list = field(default_factory=list)
    samples: int = 0
    stretch: bool = False


@dataclass
class Configuration:
    name: str
    path: Path
    kind: str
    corners: list
    rows: list
    benches: dict
    drawn: set


@dataclass(frozen=True)
class Value:
    corner: str
    changes: str
    sample: int
    statistic: str
    number: float
    netlist: str


# ---------------------------------------------------------------- configurations
def _merged(path, root, seen=()):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no configuration {path}")
    if path.resolve() in seen:
        raise TableError(f"{path} includes itself")
    try:
        settings = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    includes = settings.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, entry in _merged(Path(root) / include, root, (*seen, path.resolve())).items():
            merged[key] = merged.get(key, []) + entry if isinstance(entry, list) else entry
    for key, entry in settings.items():
        merged[key] = merged.get(key, []) + entry if isinstance(entry, list) else entry
    return merged


def load_configuration(path, root=ROOT):
    settings = _merged(path, root)
    name = settings.get("name", "")
    if not name or "$" in name:
        name = Path(path).stem
    corners = [corner["name"] for corner in settings.get("corner", [])]
    if not corners:
        raise TableError(f"{path} has no corner")

    rows = []
    for entry in settings.get("spec", []):
        bench, dot, _ = str(entry.get("figure", "")).partition(".")
        if not entry.get("name") or not dot:
            raise TableError(f"{path}: a [[spec]] row needs a name and a figure BENCH.NAME")
        rows.append(Row(entry["name"], bench, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), list(entry.get("corners", [])), int(entry.get("samples", 0)),
                        bool(entry.get("stretch", False))))
        if unknown := [corner for corner in rows[-1].corners if corner not in corners]:
            raise TableError(f"{path}: row {entry['name']} names no corner of the configuration: {unknown}")

    kind = settings.get("kind", "")
    keys = ("layout",) if kind == "analog" else DRAWN_KEYS
    drawn = {cell["name"] for cell in settings.get("cell", []) if any(cell.get(key) for key in keys)}
    benches = {bench["name"]: bench for bench in settings.get("bench", [])}
    return Configuration(name, Path(path), kind, corners, rows, benches, drawn)


# ---------------------------------------------------------------- sources
def deck_instances(deck, root=ROOT):
    """Subcircuits that a deck instantiates, directly or inside the project's subcircuits that it reaches."""
    uses = {"": []}
    _read_uses(Path(deck), Path(root), uses, [""], set(), title=True)
    reached, todo = set(), list(uses[""])
    while todo:
        name = todo.pop()
        if name not in reached:
            reached.add(name)
            todo += uses.get(name, [])
    return reached


def _read_uses(path, root, uses, inside, seen, title=False):
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    if not path.is_file():
        raise TableError(f"no deck or included file {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines()[1 if title else 0:]:
        text = re.sub(r"\s+(\$\s|;).*", "", line).strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    for line in lines:
        words = line.split()
        first = words[0].lower()
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if include:
            name = os.path.expandvars(include.group(1).replace("$ROOT", str(root)))
            other = Path(name) if Path(name).is_absolute() else path.parent / name
            # Kit files are left out, since no drawn cell of the project lives there
            if other.resolve().is_relative_to(root.resolve()):
                _read_uses(other, root, uses, inside, seen)
        elif first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
            uses.setdefault(inside[-1], [])
        elif first == ".ends" and len(inside) > 1:
            inside.pop()
        elif first[0] == "x":
            cell = re.split(r"\s+(?:params:|\S+\s*=)", line, flags=re.I)[0].split()[-1]
            uses.setdefault(inside[-1], []).append(cell.lower())


def expected_source(configuration, bench_name, root=ROOT):
    """What a bench's figures come from, before any netlist column is read."""
    bench = configuration.benches.get(bench_name)
    if bench is None:
        return ""
    if "command" in bench:
        return "logic" if bench.get("no_corners") else "model"
    reached = deck_instances(Path(root) / bench["deck"], root)
    return "extracted" if {cell.lower() for cell in configuration.drawn} & reached else "schematic"


def source(configuration, bench_name, netlist, root=ROOT):
    if netlist not in NETLISTS:
        raise TableError(f"unknown netlist {netlist!r}")
    bench = configuration.benches.get(bench_name)
    if bench is not None and "command" in bench:
        return expected_source(configuration, bench_name, root)
    if netlist in ("layout", "configured"):
        return "extracted"
    return expected_source(configuration, bench_name, root) or "schematic"


# ---------------------------------------------------------------- values
def read_values(folder, configuration):
    """{row name: [Value]} from one run folder's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"no {path}")
    rows = {row.name: row for row in configuration.rows}
    found = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the first line must be {','.join(COLUMNS)}")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        name, where, text, unit, netlist = fields
        if name not in rows:
            raise TableError(f"{path}:{number}: row {name} is not in {configuration.path}")
        if unit != rows[name].unit:
            raise TableError(f"{path}:{number}: unit {unit!r} against {rows[name].unit!r} in {configuration.path}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: {text} is not finite")
        if netlist not in NETLISTS:
            raise TableError(f"{path}:{number}: unknown netlist {netlist!r}")
        match = WHERE.fullmatch(where)
        if not match or match["corner"] not in configuration.corners:
            raise TableError(f"{path}:{number}: {where!r} names no corner of {configuration.path}")
        found.setdefault(name, []).append(Value(match["corner"], match["changes"].strip(),
                                                int(match["sample"] or 0), match["statistic"] or "",
                                                value, netlist))
    return found


def gather(configuration, folders):
    """Values of every row over several run folders. The same point may not read two figures."""
    gathered, origin = {}, {}
    for folder in folders:
        for name, values in read_values(folder, configuration).items():
            for value in values:
                key = (name, value.corner, value.changes, value.sample, value.statistic)
                if key in origin:
                    if origin[key][0].number != value.number:
                        raise TableError(f"row {name} at {value.corner} {value.changes} reads {origin[key][0].number:g}"
                                         f" in {origin[key][1]} and {value.number:g} in {folder}")
                    continue
                origin[key] = (value, folder)
                gathered.setdefault(name, []).append(value)
    return gathered


# ---------------------------------------------------------------- pending list
def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no pending list {path}")
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, configuration, row):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(configuration.name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason or "listed without a reason"
    return ""


# ---------------------------------------------------------------- worst and text
def margin(row, number):
    bars = [sign * (number - bar) for sign, bar in ((1, row.minimum), (-1, row.maximum)) if bar is not None]
    return min(bars, default=0.0)


def worst(row, values):
    """The value nearest its limit, or past it. Equal margins go to the lower value, so order never matters."""
    if not values:
        raise TableError(f"row {row.name}: no values to choose from")
    return min(values, key=lambda value: (margin(row, value.number), value.number, value.changes, value.sample))


def number_text(number):
    return "0" if number == 0 else f"{number:.5g}"


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{number_text(row.minimum)} to {number_text(row.maximum)}{unit}"
    elif row.minimum is not None:
        text = f"at least {number_text(row.minimum)}{unit}"
    elif row.maximum is not None:
        text = f"at most {number_text(row.maximum)}{unit}"
    else:
        text = "no limit"
    return text + ", stretch" * row.stretch


def corner_text(row, values):
    chosen = worst(row, values) if row.minimum is not None or row.maximum is not None else None
    if chosen is None:
        low, high = min(value.number for value in values), max(value.number for value in values)
        return number_text(low) if low == high else f"{number_text(low)} to {number_text(high)}"
    if len({value.number for value in values}) == 1 or not chosen.changes:
        return number_text(chosen.number)
    return f"{number_text(chosen.number)} ({chosen.changes})"


def mismatch_text(row, values, first_corner):
    chosen = worst(row, values)
    where = [chosen.corner] if chosen.corner != first_corner else []
    if chosen.statistic:
        return f"{number_text(chosen.number)} ({', '.join(where + [chosen.statistic])})"
    if len({value.changes for value in values}) > 1 and chosen.changes:
        where.append(chosen.changes)
    count = len({(value.corner, value.changes, value.sample) for value in values})
    if len({value.number for value in values}) == 1:
        return f"{number_text(chosen.number)} ({', '.join(where + [f'{count} samples'])})"
    return f"{number_text(chosen.number)} ({', '.join(where + [f'sample {chosen.sample} of {count}'])})"


def escaped(text):
    return RST_SPECIAL.sub(r"\\\1", text)


# ---------------------------------------------------------------- table
def table_lines(configurations, gathered, pending, root=ROOT):
    corners = list(dict.fromkeys(corner for configuration in configurations for corner in configuration.corners))
    header = ["Row", "Limit", *[corner.capitalize() for corner in corners], "Mismatch", "Source", "Run"]
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(["22", "12", *["9"] * len(corners), "11", "9", "14"]), ""]
    lines += _cells(header)

    for configuration in configurations:
        found = gathered[configuration.name]
        for row in configuration.rows:
            values = found.get(row.name, [])
            plain = [value for value in values if not value.sample and not value.statistic]
            spread = [value for value in values if value.sample or value.statistic]
            wanted = [] if row.samples else row.corners or configuration.corners
            reason = "" if values else pending_reason(pending, configuration, row.name)
            missing = "not run" + f", {reason}" * bool(reason)

            cells = []
            for corner in corners:
                here = [value for value in plain if value.corner == corner]
                if here:
                    cells.append(corner_text(row, here))
                elif corner in wanted:
                    cells.append(missing)
                    missing = "not run"
                else:
                    cells.append("")
            if spread:
                cells.append(mismatch_text(row, spread, configuration.corners[0]))
            else:
                cells.append(missing if row.samples else "")

            sources = sorted({source(configuration, row.bench, value.netlist, root) for value in values})
            if not sources and (expected := expected_source(configuration, row.bench, root)):
                sources = [expected]
            label = f"``{row.name}``" + f"\n\n{escaped(row.about)}" * bool(row.about)
            lines += _cells([label, limit_text(row), *map(escaped, cells), ", ".join(sources),
                             escaped(f"{configuration.path.name}, {row.bench}")])
    return lines


def _cells(texts):
    lines = []
    for index, text in enumerate(texts):
        first, *rest = text.split("\n")
        lines.append((("   * - " if index == 0 else "     - ") + first).rstrip())
        lines += [("       " + line) if line else "" for line in rest]
    return lines


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def write_table(runs, pending_path=PENDING, out=OUT, root=ROOT):
    """runs: [(configuration path, [run folders])]. Writes out only when every input reads."""
    configurations, gathered, sources = [], {}, []
    for path, folders in runs:
        configuration = load_configuration(path, root)
        if configuration.name in gathered:
            raise TableError(f"configuration {configuration.name} is given twice")
        configurations.append(configuration)
        gathered[configuration.name] = gather(configuration, folders)
        sources += [shown(path)] + [shown(Path(folder) / "spec" / "values.csv") for folder in folders]
    pending = read_pending(pending_path)
    sources.append(shown(pending_path))

    lines = [f".. generated by doc/datasheet_table.py from {', '.join(sources)}; edit the script, never this file", ""]
    lines += table_lines(configurations, gathered, pending, root)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results table of the datasheet from sign-off runs.")
    parser.add_argument("--config", nargs="+", action="append", required=True, metavar=("CONFIG", "FOLDER"),
                        help="a configuration, then the run folders whose spec/values.csv hold its figures")
    parser.add_argument("--pending", default=str(PENDING), help="the pending list")
    parser.add_argument("--out", default=str(OUT), help="the generated table")
    options = parser.parse_args(argv)
    try:
        write_table([(group[0], group[1:]) for group in options.config], options.pending, options.out)
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
