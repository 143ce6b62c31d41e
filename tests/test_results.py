import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "results"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def lines(folder=CASES):
    rows = results.read_rows()
    found = results.read_table(Path(folder) / "table.md", rows)
    return results.table(results.count_points(Path(folder) / "values.csv", found), results.read_pending(CASES / "pending"))


def copy_cases(tmp_path):
    folder = tmp_path / "source"
    shutil.copytree(CASES, folder)
    return folder


def test_known_table():
    assert lines() == [
        ["lock_count_tt", "at most 0 cycles", "0 cycles", "loop bench, whole transistor loop, tt wire 1",
         "met on the schematic, 2 points"],
        ["lock_count", "at most 0 cycles", "1 cycles (0 to 1)", "loop bench, whole transistor loop, ss wire 2",
         "missed on the schematic, 3 points, open (three attempts)"],
        ["jitter", "at most 4 ps rms", "2.83 ps rms (2.44 to 2.83)", "noise bench, an estimate, ss -40 C wire 2",
         "met on the schematic, 2 points"],
        ["phase_step", "at most 3 ps", "no figure", "steps bench, 20 mismatch seeds",
         "not measured, open (three attempts, no figure)"],
    ]


def test_cells_keep_an_escaped_bar():
    assert results.cells(r"| a \| b | c |") == ["a | b", "c"]
    assert results.cells("| a | b") is None


def test_shared_text_takes_rows_in_order(tmp_path):
    folder = copy_cases(tmp_path)
    table = (folder / "table.md").read_text().splitlines()
    (folder / "table.md").write_text("\n".join(table[:2] + [table[4], table[3], table[2]]) + "\n")
    found = results.read_table(folder / "table.md", results.read_rows())
    assert [result.row.name for result in found] == ["jitter", "lock_count_tt", "lock_count"]
    assert [result.worst for result in found] == ["2.83", "1", "0"]
    (folder / "table.md").write_text("\n".join(table[:3] + [table[2], table[2]]) + "\n")
    with pytest.raises(results.ResultsError, match="none left"):
        results.read_table(folder / "table.md", results.read_rows())


def test_places():
    assert results.place("ss temp=-40 wire=2") == "ss -40 C wire 2"
    assert results.place("ff temp=125 wire=1") == "ff 125 C wire 1"
    assert results.place("tt") == "tt"


@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_input_fails(tmp_path, name):
    folder = copy_cases(tmp_path)
    (folder / name).unlink()
    with pytest.raises(results.ResultsError, match="missing"):
        lines(folder)


@pytest.mark.parametrize("name, old, new, message", [
    ("table.md", "| Row | Limit |", "| Rows | Limit |", "not signoff's"),
    ("table.md", "| met on the schematic |\n", "|\n", "cells"),
    ("table.md", "largest error of the divider's count", "largest error of the count", "about"),
    ("values.csv", "ff wire=1,0.0", "ff wire=1,zero", "not a number"),
    ("values.csv", "ff wire=1,0.0", "ff wire=1,nan", "not finite"),
    ("values.csv", "jitter,tt", "jitters,tt", "not in the results table"),
    ("values.csv", "row,where", "rows,where", "header"),
])
def test_garbled_input_fails(tmp_path, name, old, new, message):
    folder = copy_cases(tmp_path)
    path = folder / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(results.ResultsError, match=message):
        lines(folder)


def test_write_both_tables(tmp_path):
    folder = copy_cases(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n\n{results.README_START}\nold\n{results.README_END}\n\nrest\n")
    sheet = tmp_path / "results.rst"
    results.write(folder, sheet, readme, pending=CASES / "pending")
    text = readme.read_text()
    assert text.startswith("intro\n\n" + results.README_START) and text.endswith(results.README_END + "\n\nrest\n")
    assert "old" not in text and "| jitter | at most 4 ps rms | 2.83 ps rms (2.44 to 2.83) |" in text
    assert "commit 0000000 on a clean clone (SIGNOFF OPEN spreadclock)" in text
    assert "commit 0000000" in sheet.read_text()
    assert sheet.read_text().startswith(".. written by doc/results.py")
    assert "   * - lock_count_tt\n     - at most 0 cycles\n" in sheet.read_text()


@pytest.mark.parametrize("body", ["no markers\n", f"{results.README_START}\n{results.README_END}\n" * 2])
def test_readme_markers_must_be_there_once(tmp_path, body):
    readme = tmp_path / "README.md"
    readme.write_text(body)
    with pytest.raises(results.ResultsError, match="markers"):
        results.write(copy_cases(tmp_path), tmp_path / "results.rst", readme, pending=CASES / "pending")


def test_run_without_verdict_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "run.toml").write_text('commit = "0000000"\n')
    with pytest.raises(results.ResultsError, match="verdict"):
        results.read_run(folder / "run.toml")


def test_take_run(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "table.md", run / "spec")
    shutil.copy(CASES / "values.csv", run / "spec")
    (run / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN spreadclock"}))
    results.take_run(run, tmp_path / "source")
    assert (tmp_path / "source" / "table.md").read_text() == (CASES / "table.md").read_text()
    assert 'verdict = "SIGNOFF OPEN spreadclock"' in (tmp_path / "source" / "run.toml").read_text()
    (run / "report.json").write_text("{}")
    with pytest.raises(results.ResultsError, match="verdict"):
        results.take_run(run, tmp_path / "other")


def test_committed_tables_match_their_source(tmp_path):
    readme = tmp_path / "README.md"
    shutil.copy(ROOT / "README.md", readme)
    sheet = tmp_path / "results.rst"
    results.write(ROOT / "doc" / "results", sheet, readme)
    assert sheet.read_text() == (ROOT / "doc" / "results.rst").read_text()
    assert readme.read_text() == (ROOT / "README.md").read_text()
