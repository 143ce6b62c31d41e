#!/usr/bin/env python3
"""Writes the datasheet's results table (doc/results.rst) and the README's from one sign-off run's spec table.

make results copies build/signoff/spreadclock/spec/table.md and values.csv, with the run's commit and verdict, into
doc/results/ and calls this script, so the committed tables come from a committed copy of what signoff measured.
"""

import argparse
import csv
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "spreadclock.toml"
PENDING = ROOT / "signoff" / "pending"
SOURCE = ROOT / "doc" / "results"
DATASHEET_TABLE = ROOT / "doc" / "results.rst"
README = ROOT / "README.md"

README_START = "<!-- results table: written by doc/results.py from doc/results/; edit the generator or its source -->"
README_END = "<!-- end of results table -->"

# what each bench runs, for the table's run column
RUNS = {
    "ring": "ring bench",
    "mux": "mux bench",
    "div": "div bench",
    "startup": "startup bench",
    "steps": "steps bench, 20 mismatch seeds",
    "spur": "spur bench",
    "noise": "noise bench, an estimate",
    "loop": "loop bench, whole transistor loop",
    "model": "model bench, loop model fitted at the point",
    "logic": "logic bench, RTL in Icarus",
    "flow": "flow bench, routed controller",
}


class ResultsError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    about: str
    project: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


def place(where):
    """signoff's point name, written as the documents write points: 'ss temp=-40 wire=2' gives 'ss -40 C wire 2'."""
    text = re.sub(r"\btemp=(-?[\d.]+)", r"\1 C", where.strip())
    return re.sub(r"\b(\w+)=(\S+)", r"\1 \2", text)


def read_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in their order."""
    files, rows = [Path(config)], []
    while files:
        path = files.pop(0)
        if not path.is_file():
            raise ResultsError(f"{path} is missing")
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        project = path.name == Path(config).name
        for spec in data.get("spec", []):
            try:
                rows.append(Row(spec["name"], spec["figure"], spec.get("unit", ""), spec.get("about", ""), project))
            except KeyError as error:
                raise ResultsError(f"{path}: a row without {error}") from None
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            files.append(ROOT / name if not Path(name).is_absolute() else Path(name))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise ResultsError("a row is defined twice")
    return rows


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


@dataclass
class Result:
    row: Row
    limit: str
    worst: str
    where: str
    least: str
    greatest: str
    status: str
    points: int = 0


def cells(line):
    """A Markdown table line's cells; a cell may hold an escaped bar."""
    if not (line.startswith("|") and line.endswith("|")) or line.endswith("\\|"):
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path, rows):
    """signoff's spec/table.md, each line matched to its row by the row's about text. Two rows may share a text, such
    as a typical-corner row and its every-corner twin, and then take the lines in the configuration's order."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run make results after a sign-off run")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or cells(lines[0]) != TABLE_HEADER or set(lines[1].replace("|", "")) != {"-"}:
        raise ResultsError(f"{path}: not signoff's results table (header {lines[:1]})")
    results, used = [], set()
    for number_, line in enumerate(lines[2:], 3):
        fields = cells(line)
        if fields is None or len(fields) != len(TABLE_HEADER):
            raise ResultsError(f"{path}:{number_}: not a line of {len(TABLE_HEADER)} cells")
        about = fields[0]
        match = next((index for index, row in enumerate(rows) if row.about == about and index not in used), None)
        if match is None:
            raise ResultsError(f"{path}:{number_}: no row of the configuration, or none left, is about {about!r}")
        used.add(match)
        results.append(Result(rows[match], *fields[1:3], *fields[4:8]))
    return results


def count_points(path, results):
    """The number of points each row was measured at, from signoff's spec/values.csv (row, where, value, unit,
    netlist)."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path} is missing: run make results after a sign-off run")
    by_name = {result.row.name: result for result in results}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path}: unexpected header {header}")
        for number_, line in enumerate(reader, 2):
            if len(line) != 5:
                raise ResultsError(f"{path}:{number_}: {len(line)} fields, not 5")
            if line[0] not in by_name:
                raise ResultsError(f"{path}:{number_}: row {line[0]!r} is not in the results table")
            try:
                value = float(line[2])
            except ValueError:
                raise ResultsError(f"{path}:{number_}: value {line[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise ResultsError(f"{path}:{number_}: value {line[2]!r} is not finite")
            by_name[line[0]].points += 1
    return results


def read_pending(path=PENDING):
    """Open rows by row name: the reason of each spreadclock:spec:ROW line."""
    rows = {}
    if not Path(path).is_file():
        raise ResultsError(f"{path} is missing")
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
    return rows


def status(result, pending):
    text = result.status
    if result.points:
        text += f", {result.points} point{'s' if result.points > 1 else ''}"
    reason = pending.get(result.row.name)
    if reason is not None:
        text += f", open ({reason.split(':', 1)[0]})"
    return text


def table(results, pending):
    """The results as lines of cells: row, limit, worst figure, run and point, status."""
    lines = []
    for result in results:
        row = result.row
        name = row.name + (" (project)" if row.project else "")
        unit = f" {row.unit}" if row.unit else ""
        if result.worst in ("", "-"):
            figure = "no figure"
        else:
            figure = result.worst + unit
            if result.least not in ("", "-") and result.least != result.greatest:
                figure += f" ({result.least} to {result.greatest})"
        run = RUNS.get(row.bench, f"{row.bench} bench")
        if result.where not in ("", "-"):
            run += f", {place(result.where)}"
        lines.append([name, result.limit + (unit if result.limit[-1:].isdigit() else ""), figure, run,
                      status(result, pending)])
    return lines


def rst(lines, run):
    out = [".. written by doc/results.py from doc/results/: edit the generator or its source, not this file",
           "",
           f"The figures are from the sign-off run of commit {run['commit']} on a clean clone ({verdict(run)}). "
           "Each is the worst over the row's points, with the least and greatest in brackets. The run column names "
           "the bench and the point of the worst figure, and the status says whether the schematic or the model "
           "was run. Open rows stand in ``signoff/pending`` with their best figure and reason.",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           ""]
    for line in [["Row", "Limit", "Worst figure", "Run, point", "Status"]] + lines:
        for position, cell in enumerate(line):
            out.append(f"   {'* -' if position == 0 else '  -'} {cell}")
    return "\n".join(out) + "\n"


def markdown(lines, run):
    out = [README_START,
           "",
           f"Sign-off run of commit {run['commit']} on a clean clone ({verdict(run)}); the worst figure over each "
           "row's points, with the least and greatest in brackets.",
           "",
           "| Row | Limit | Worst figure | Run, point | Status |",
           "|---|---|---|---|---|"]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    out += ["", README_END]
    return "\n".join(out)


def verdict(run):
    text = run["verdict"]
    return text if text.startswith("SIGNOFF") else f"SIGNOFF {text}"


def read_run(path):
    if not Path(path).is_file():
        raise ResultsError(f"{path} is missing")
    with open(path, "rb") as stream:
        run = tomllib.load(stream)
    for key in ("commit", "verdict"):
        if not isinstance(run.get(key), str) or not run[key]:
            raise ResultsError(f"{path}: no {key}")
    return run


def replace_block(text, block):
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise ResultsError("the README must hold the results table's start and end markers once each")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    return head + block + tail


def take_run(run_folder, source=SOURCE):
    """Copies a sign-off run's spec table and values into the source folder, with the commit and the verdict."""
    run_folder, source = Path(run_folder), Path(source)
    report = run_folder / "report.json"
    if not report.is_file():
        raise ResultsError(f"{report} is missing: no sign-off run there")
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise ResultsError(f"{report}: no verdict ({error})") from None
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise ResultsError(f"no commit: {commit.stderr.strip()}")
    source.mkdir(parents=True, exist_ok=True)
    for name in ("table.md", "values.csv"):
        if not (run_folder / "spec" / name).is_file():
            raise ResultsError(f"{run_folder / 'spec' / name} is missing")
        shutil.copyfile(run_folder / "spec" / name, source / name)
    (source / "run.toml").write_text(f'commit = "{commit.stdout.strip()}"\nverdict = "{verdict}"\n')


def write(source=SOURCE, datasheet_table=DATASHEET_TABLE, readme=README, config=CONFIG, pending=PENDING):
    results = read_table(Path(source) / "table.md", read_rows(config))
    lines = table(count_points(Path(source) / "values.csv", results), read_pending(pending))
    run = read_run(Path(source) / "run.toml")
    Path(datasheet_table).write_text(rst(lines, run))
    Path(readme).write_text(replace_block(Path(readme).read_text(), markdown(lines, run)))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--source", default=SOURCE, type=Path)
    parser.add_argument("--take", type=Path, help="a sign-off run folder to copy into the source first")
    arguments = parser.parse_args()
    try:
        if arguments.take:
            take_run(arguments.take, arguments.source)
        write(arguments.source)
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
