import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT / "bench"))
import ctrl_check  # noqa: E402
import measure  # noqa: E402

BENCHES = ("mash11_tb", "phase_ctl_tb", "ctrl_tb", "reset_tb", "gain_cal_tb", "gain_cal_table_tb", "band_search_tb",
           "lock_detect_tb", "profile_tb", "sequencer_tb", "spread_dump_tb")


def make(target, source=RTL, build=None):
    command = ["make", "-C", str(source), target]
    if build:
        command.append(f"BUILD={build}")
    return subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")


def passed(output):
    return {line.split()[1] for line in output.splitlines() if line.startswith("PASS ")}


def test_icarus_benches_pass(tmp_path):
    done = make("test", build=tmp_path)
    assert done.returncode == 0, done.stdout
    assert "FAIL" not in done.stdout
    assert passed(done.stdout) >= set(BENCHES), done.stdout


def test_reset_leaves_no_unknown_output(tmp_path):
    done = make("reset", build=tmp_path)
    assert done.returncode == 0, done.stdout
    log = (tmp_path / "reset.log").read_text()
    counts = [line for line in log.splitlines() if line.startswith("unknown_outputs = ")]
    assert counts == ["unknown_outputs = 0"], log
    assert "PASS reset_tb" in log.splitlines()


def run_bench(tmp_path, bench, *plusargs):
    image = tmp_path / f"{bench}.vvp"
    built = make(str(image), build=tmp_path)
    assert built.returncode == 0, built.stdout
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout
    assert f"PASS {bench}" in done.stdout.splitlines(), done.stdout[-2000:]
    return done.stdout


def numbers(output, fields):
    rows = []
    for line in output.splitlines():
        words = line.split()
        if len(words) == fields and all(word.lstrip("-").isdigit() for word in words):
            rows.append(tuple(int(word) for word in words))
    return rows


def calibration(diff, cal_gain=2530):
    """icp and cal_fail of the shared calibration rule."""
    if diff <= 0:
        return 0, 1
    icp = (cal_gain + diff // 2) // diff
    return icp, int(icp < 14 or icp > 56)


def test_calibration_rule_by_hand():
    assert calibration(103) == (25, 0)
    assert calibration(46) == (55, 0)
    assert calibration(45) == (56, 0)
    assert calibration(44) == (58, 1)
    assert calibration(0) == (0, 1)
    assert calibration(2530 // 13) == (13, 1)


def test_calibration_table_matches_rule(tmp_path):
    rows = numbers(run_bench(tmp_path, "gain_cal_table_tb"), 3)
    assert [row[0] for row in rows] == list(range(1024))
    misses = [(diff, icp, fail) for diff, icp, fail in rows if (icp, fail) != calibration(diff)]
    assert not misses, misses[:10]


def mash_of_profile(codes):
    """Steps of a MASH 1-1 with 5-bit accumulators from a cleared state for a changing code."""
    first = second = last_carry = 0
    steps = []
    for code in codes:
        whole, frac = divmod(code, 32)
        first += frac
        carry1, first = divmod(first, 32)
        second += first
        carry2, second = divmod(second, 32)
        steps.append(whole + carry1 + carry2 - last_carry)
        last_carry = carry2
    return steps


@pytest.mark.parametrize("ratio, depth, hold", [(10, 31, 128), (15, 47, 84), (20, 62, 64)])
def test_spread_dump_follows_profile_and_modulator(tmp_path, ratio, depth, hold):
    rows = numbers(run_bench(tmp_path, "spread_dump_tb", f"+n={ratio}"), 3)
    assert len(rows) == 4 * depth * hold
    steps, pointers, codes = zip(*rows)
    assert max(codes) == depth and codes[0] == 0
    assert steps == tuple(mash_of_profile(codes))
    assert all((before - step) % 20 == after for before, step, after in zip(pointers, steps[1:], pointers[1:]))
    # a period is 2 D H cycles, from one rise out of 0 to the next
    rises = [k for k in range(1, len(codes)) if codes[k - 1] == 0 and codes[k] == 1]
    assert len(rises) == 2 and rises[1] - rises[0] == 2 * depth * hold
    assert 30e3 <= 250e6 / (2 * depth * hold) <= 33e3


def test_yosys_reads_and_synthesises(tmp_path):
    done = make("synth", build=tmp_path)
    assert done.returncode == 0, done.stdout
    assert "synth" in passed(done.stdout)


def test_verilator_lint_is_clean(tmp_path):
    done = make("lint", build=tmp_path)
    assert done.returncode == 0, done.stdout
    assert "lint" in passed(done.stdout)


def test_cosimulation_image_builds(tmp_path):
    done = make("all", build=tmp_path)
    assert done.returncode == 0, done.stdout
    assert (tmp_path / "ctrl_cosim.vvp").stat().st_size > 0


# Each case is a deliberate test bug, applied to a copy of the sources, that one bench must catch.
BUGS = {
    "pointer without reset": ("phase_ctl.sv", "if (!rst_n) ptr <= 5'd0;", "if (!rst_n) ptr <= ptr;"),
    "pointer wraps at 32": ("phase_ctl.sv", "moved < 0 ? 5'(moved + 6'sd20)", "moved < 0 ? 5'(moved)"),
    "no clear with spread off": ("mash11.sv", "end else if (clear) begin", "end else if (1'b0) begin"),
    "second stage not subtracted": ("mash11.sv", "- 3'(carry2_last)", "+ 3'(carry2_last)"),
    "release after one flop": ("reset_sync.sv", "sync_rst_n <= meta;", "sync_rst_n <= 1'b1;"),
    "calibration truncates": ("icp_calc.sv", "{1'b0, cal_gain} + 17'(diff >>> 1)", "{1'b0, cal_gain}"),
    "band search walks the wrong way": ("band_search.sv", "if (count < 12'(Coarse)) kept", "if (count > 12'(Coarse)) kept"),
    "segment on at its own band": ("band_decode.sv", "assign seg[k] = band > 4'(k);", "assign seg[k] = band >= 4'(k);"),
    "clk_fb domain out of the reset order": ("spreadclock_ctrl.sv", "assign release_n = rst_n & fb_release;",
                                             "assign release_n = rst_n;"),
}


@pytest.mark.parametrize("name", sorted(BUGS))
def test_benches_catch_planted_bug(tmp_path, name):
    file, good, bad = BUGS[name]
    copy = tmp_path / "rtl"
    shutil.copytree(RTL, copy, ignore=shutil.ignore_patterns("*.vvp", "*.log"))
    text = (copy / file).read_text()
    assert text.count(good) == 1, f"{good!r} is not in {file} once"
    (copy / file).write_text(text.replace(good, bad))
    done = make("test", source=copy, build=tmp_path / "build")
    assert done.returncode != 0, done.stdout
    assert "FAIL" in done.stdout or "did not pass" in done.stdout


def test_missing_simulator_fails(tmp_path):
    done = subprocess.run(["make", "-C", str(RTL), "test", f"BUILD={tmp_path}", "IVERILOG=iverilog-nokit", "VVP=vvp-nokit"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode != 0
    assert "not found" in done.stdout


def test_model_steps_known_sequence():
    assert ctrl_check.mash_steps(62, 6) == [1, 3, 2, 2, 2, 1]
    assert ctrl_check.mash_steps(0, 5) == [0] * 5


@pytest.mark.parametrize("code", [1, 16, 31, 33, 47, 62, 63])
def test_model_steps_mean_and_range(code):
    steps = ctrl_check.mash_steps(code, 32 * 64)
    assert sum(steps) == code * 64
    assert min(steps) >= -1 and max(steps) <= 3


def test_model_steps_saturate_and_reject():
    assert ctrl_check.mash_steps(100, 64) == ctrl_check.mash_steps(63, 64)
    with pytest.raises(measure.MeasureError):
        ctrl_check.mash_steps(128, 4)
    with pytest.raises(measure.MeasureError):
        ctrl_check.mash_steps(-1, 4)


def test_pointer_moves_sign_and_wrap():
    assert ctrl_check.pointer_moves([0, 19, 5, 3], [19, 16, 6, 3]) == [1, 3, -1, 0]
    assert ctrl_check.pointer_moves([16, 3], [19, 12]) == [-3, -9]
    with pytest.raises(measure.MeasureError):
        ctrl_check.pointer_moves([20], [0])


def test_decode_most_significant_first():
    columns = {f"ptr{k}": [0.0] for k in range(5)}
    columns["ptr4"] = [0.7]
    assert ctrl_check.decode(columns, "ptr", 0, 0.7) == 16
    columns["ptr4"], columns["ptr0"] = [0.0], [0.7]
    assert ctrl_check.decode(columns, "ptr", 0, 0.7) == 1


@pytest.mark.parametrize("band, word", [(0, 0), (1, 0x0001), (9, 0x01ff), (14, 0x3fff), (15, 0x7fff)])
def test_thermometer_known_answers(band, word):
    assert ctrl_check.thermometer(band) == word


@pytest.mark.parametrize("band", [-1, 16, True, 9.0, None])
def test_thermometer_refuses_other_codes(band):
    with pytest.raises(measure.MeasureError):
        ctrl_check.thermometer(band)


def levels(word, name, width, vdd=0.7):
    return {f"{name}{k}": [vdd if word >> k & 1 else 0.0] for k in range(width)}


def preset_columns(seg):
    preset = ctrl_check.PRESET
    return {**levels(preset["n"], "n", 5), **levels(seg, "seg", 15), **levels(preset["icp"], "icp", 6)}


def test_presets_read_back_with_band_as_segments():
    assert ctrl_check.preset_faults(preset_columns(0x01ff), 0, 0.7) == []


# band 8 and 10, the segments in reverse order, and the binary code on the low lines
@pytest.mark.parametrize("seg", [0x00ff, 0x03ff, 0x7fc0, 0x0009])
def test_wrong_segments_fail(seg):
    faults = ctrl_check.preset_faults(preset_columns(seg), 0, 0.7)
    assert len(faults) == 1 and faults[0].startswith("seg is")


def test_missing_segment_line_fails():
    columns = preset_columns(0x01ff)
    del columns["seg14"]
    with pytest.raises(KeyError):
        ctrl_check.preset_faults(columns, 0, 0.7)


def ramp(time, start, rising):
    level = np.clip((time - start) / 20e-12, 0, 1) * 0.7
    return level if rising else 0.7 - level


@pytest.mark.parametrize("late", ["a", "b"])
def test_settle_time_takes_latest_output(late):
    time = np.linspace(0, 8e-9, 80001)
    columns = {"a": ramp(time, 300e-12, True), "b": ramp(time, 300e-12, False)}
    columns[late] = ramp(time, 500e-12, late == "a")
    delays = ctrl_check.settle_times(np.array([0.0, 4e-9]), time, columns, ["a", "b"], 0.7)
    assert delays[0] == pytest.approx(510e-12, abs=1e-12)
    assert delays[1] == 0


def test_settle_time_rejects_garbled_wave():
    time = np.linspace(0, 4e-9, 101)
    columns = {"a": np.full(time.size, np.nan)}
    with pytest.raises(measure.MeasureError):
        ctrl_check.settle_times(np.array([0.0]), time, columns, ["a"], 0.7)
