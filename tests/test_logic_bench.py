import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import logic  # noqa: E402
from cosim import CaseError, corner_from_json, jump, read_corner, segment_band  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT = CASES / "logic_tt.json"
SS = CASES / "logic_ss.json"


def rewrite(tmp_path, change):
    values = json.loads(TT.read_text())
    change(values)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(values))
    return path


# corner files
def test_corner_files_hold_the_design_values():
    tt, ss = read_corner(TT), read_corner(SS)
    assert (tt["r1"], tt["c1"], tt["c2"], tt["i_unit"]) == (5e3, 90e-12, 1.5e-12, 0.75e-6)
    assert ss["r1"] == pytest.approx(5750) and ss["c1"] == pytest.approx(103.5e-12)
    for path in (TT, SS):
        assert "design-value case, not a measurement" in json.loads(path.read_text())["note"]

    corner = corner_from_json(TT)
    tuning = corner.tuning
    assert tuning.residual() < 1e-5
    assert tuning.frequency(0, corner.window_hi) == pytest.approx(6.5e9, rel=1e-3)
    assert tuning.frequency(15, corner.window_lo) == pytest.approx(1.9e9, rel=1e-3)
    for band in (0, 7, 15):
        f = tuning.frequency(band, corner.vref_mid)
        assert tuning.gain(band, corner.vref_mid) / f == pytest.approx(0.7, rel=1e-3)
    slow = corner_from_json(SS).tuning
    assert slow.frequency(3, 0.3) / tuning.frequency(3, 0.3) == pytest.approx(0.85, rel=1e-4)


def test_ring_scale_and_flat_gain():
    corner = corner_from_json(TT)
    fast = corner_from_json(TT, ring_scale=1.5)
    assert fast.tuning.frequency(4, 0.3) == pytest.approx(1.5 * corner.tuning.frequency(4, 0.3), rel=1e-9)
    flat = corner_from_json(TT, flat_gain=True)
    for band in (0, 9):
        assert flat.tuning.gain(band, 0.3) == pytest.approx(0.0, abs=1.0)
        assert flat.tuning.frequency(band, corner.vref_lo) == pytest.approx(
            corner.tuning.frequency(band, corner.vref_mid), rel=1e-9)


@pytest.mark.parametrize("field", ["vdd", "r1", "tuning", "window_hi", "tau_force"])
def test_missing_field_fails(tmp_path, field):
    path = rewrite(tmp_path, lambda values: values.pop(field))
    with pytest.raises(CaseError, match=field):
        read_corner(path)


@pytest.mark.parametrize("value", ["5k", None, True, [5e3], float("nan")])
def test_garbled_number_fails(tmp_path, value):
    def change(values):
        values["r1"] = value
    path = tmp_path / "case.json"
    values = json.loads(TT.read_text())
    change(values)
    path.write_text(json.dumps(values, allow_nan=True))
    with pytest.raises(CaseError, match="r1"):
        read_corner(path)


@pytest.mark.parametrize("change", [
    lambda values: values.update(c3=1e-12),
    lambda values: values["tuning"].pop("freqs"),
    lambda values: values["tuning"]["freqs"].pop(),
    lambda values: values["tuning"]["freqs"][1].pop(),
    lambda values: values["tuning"]["freqs"][2].__setitem__(0, "fast"),
    lambda values: values["tuning"].update(bands="0 5 10 15"),
    lambda values: values.update(cal_gain=2530.5),
])
def test_garbled_tuning_or_unknown_field_fails(tmp_path, change):
    with pytest.raises(CaseError):
        read_corner(rewrite(tmp_path, change))


def test_model_refuses_what_the_reader_passes(tmp_path):
    # taps out of order and a period that falls with the band code pass the reader but not the model
    path = rewrite(tmp_path, lambda values: values.update(vref_lo=0.5))
    with pytest.raises(CaseError, match="vref_lo"):
        corner_from_json(path)
    path = rewrite(tmp_path, lambda values: values["tuning"]["freqs"].reverse())
    with pytest.raises(CaseError, match="band"):
        corner_from_json(path)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(CaseError):
        read_corner(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(TT.read_text()[:200])
    with pytest.raises(CaseError):
        read_corner(broken)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2]")
    with pytest.raises(CaseError):
        read_corner(listed)


# pointer jumps
@pytest.mark.parametrize("old", [0, 7, 19])
@pytest.mark.parametrize("y", [-1, 0, 1, 2, 3])
def test_every_jump_from_several_pointers(old, y):
    assert jump(old, (old - y) % 20) == y


@pytest.mark.parametrize("old, new, y", [
    (0, 19, 1), (0, 17, 3), (1, 18, 3), (2, 19, 3), (19, 0, -1), (19, 16, 3), (18, 19, -1), (0, 1, -1),
])
def test_jumps_across_the_wrap(old, new, y):
    assert jump(old, new) == y


@pytest.mark.parametrize("old, new", [(0, 2), (0, 16), (5, 1), (19, 1), (3, 13), (0, 20), (20, 0), (-1, 0)])
def test_impossible_moves_fail(old, new):
    with pytest.raises(CaseError):
        jump(old, new)


@pytest.mark.parametrize("value", [None, True, 1.0, "3"])
def test_garbled_pointer_fails(value):
    with pytest.raises(CaseError):
        jump(value, 0)
    with pytest.raises(CaseError):
        jump(0, value)


# segment words
@pytest.mark.parametrize("seg, band", [(0, 0), (0b1, 1), (0b11, 2), (0x01ff, 9), (0x3fff, 14), (0x7fff, 15)])
def test_segment_words_give_their_band(seg, band):
    assert segment_band(seg) == band


# a gap, the lines in reverse order, a binary code, a sixteenth line, and no number
@pytest.mark.parametrize("seg", [0b101, 0x7fc0, 0b1001, 0x8000, 0xffff, -1, True, 3.0, None])
def test_other_segment_words_fail(seg):
    with pytest.raises(CaseError):
        segment_band(seg)


# bench outputs
def write_records(path, rows):
    path.write_text("".join(json.dumps(row) + "\n" for row in rows))


def record(name, checks=3, failed=(), figures=None):
    return {"case": name, "checks": checks, "failed": list(failed), "figures": figures or {}, "notes": []}


def test_records_count_failed_checks(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_records(path, [record("a", 4, ["x", "y"]), record("b", 2, [], {"case_b_lock_us": 9.8})])
    rows = logic.read_records(path, ("a", "b"))
    assert [len(row["failed"]) for row in rows] == [2, 0]
    assert rows[1]["figures"]["case_b_lock_us"] == 9.8


@pytest.mark.parametrize("rows", [
    [record("a")],
    [record("a"), record("b"), record("b")],
    [record("a"), record("b"), record("c")],
    [record("a", 0), record("b")],
    [record("a", 1, ["x", "y"]), record("b")],
])
def test_missing_crashed_or_garbled_records_fail(tmp_path, rows):
    path = tmp_path / "cases.jsonl"
    write_records(path, rows)
    with pytest.raises(CaseError):
        logic.read_records(path, ("a", "b"))


def test_unparsed_record_line_fails(tmp_path):
    path = tmp_path / "cases.jsonl"
    write_records(path, [record("a"), record("b")])
    path.write_text(path.read_text() + "failures = 0\n")
    with pytest.raises(CaseError):
        logic.read_records(path, ("a", "b"))
    with pytest.raises(CaseError):
        logic.read_records(tmp_path / "absent.jsonl", ("a", "b"))


def test_reset_log_count(tmp_path):
    log = tmp_path / "reset.log"
    log.write_text("reset released\nunknown_outputs = 3\nPASS reset_tb\n")
    assert logic.unknown_outputs(log) == 3
    log.write_text("reset released\nPASS reset_tb\n")
    with pytest.raises(CaseError):
        logic.unknown_outputs(log)
    log.write_text("unknown_outputs = 0\nunknown_outputs = 2\n")
    with pytest.raises(CaseError):
        logic.unknown_outputs(log)
    log.write_text("unknown_outputs = x\n")
    with pytest.raises(CaseError):
        logic.unknown_outputs(log)
    with pytest.raises(CaseError):
        logic.unknown_outputs(tmp_path / "absent.log")


def test_bench_works_in_signoff_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.work_folder() == tmp_path
    monkeypatch.delenv("SIGNOFF_DIR")
    assert logic.work_folder() == ROOT / "build" / "logic"


def test_bench_exits_non_zero_when_cases_cannot_run(tmp_path):
    empty = tmp_path / "cases"
    empty.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), LOGIC_CASES=str(empty))
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py")], cwd=ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert "did not run" in done.stderr
