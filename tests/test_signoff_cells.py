import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = {path.stem for path in (ROOT / "xschem").glob("*.sch")}


def level_cells(text, leaves=LEAVES):
    """Leaf cells that a hand-written level instantiates (the last word of each X line that names a leaf)."""
    cells = set()
    for line in text.splitlines():
        if re.match(r"(?i)^x\S*\s", line):
            words = [word for word in line.split() if "=" not in word]
            if words[-1] in leaves:
                cells.add(words[-1])
    return cells


def missing_cells(listed, levels):
    """Leaf cells that a bench needs and does not list: every leaf of a level from which it lists one."""
    missing = set()
    for cells in levels.values():
        if cells & set(listed):
            missing |= cells - set(listed)
    return missing


def levels():
    """Each hand-written level below the top; the benches place the top's blocks themselves."""
    return {path.name: level_cells(path.read_text()) for path in (ROOT / "spice").glob("*.sp") if path.name != "pll.sp"}


def benches():
    config = tomllib.loads((ROOT / "signoff" / "spreadclock.toml").read_text())
    return {bench["name"]: bench.get("cell", []) for bench in config["bench"]}


def test_levels_name_their_leaves():
    found = levels()
    assert found["phases.sp"] == {"interp", "interp_even"}
    assert {"ring_stage", "ring_rails"} <= found["ring.sp"]


def test_a_bench_without_one_leaf_of_a_level_is_caught():
    found = {"phases.sp": {"interp", "interp_even"}, "ring.sp": {"ring_stage", "ring_rails"}}
    assert missing_cells(["bias", "ring_stage", "ring_rails", "interp"], found) == {"interp_even"}
    assert missing_cells(["interp_even", "ring_rails"], found) == {"interp", "ring_stage"}
    assert missing_cells(["pfd", "cp"], found) == set()


@pytest.mark.parametrize("bench", sorted(benches()))
def test_every_bench_lists_each_leaf_of_its_levels(bench):
    assert missing_cells(benches()[bench], levels()) == set()
