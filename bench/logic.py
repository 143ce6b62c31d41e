#!/usr/bin/env python3
"""Logic sign-off bench: the controller's cocotb cases around the loop model, then the Icarus reset test."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from cosim import ROOT, RTL, CaseError, run_cases  # noqa: E402

CASES = ("coldstart_n10", "coldstart_n15", "coldstart_n20", "calfail", "relock", "spread", "fast_fb", "midway",
         "midway_plus", "midway_minus", "band_decode")
SEED = 1


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "logic"


def read_records(path, cases=CASES):
    """Per-case records written by logic_cases; every case must have finished exactly once."""
    rows = {}
    lines = path.read_text().splitlines() if path.is_file() else []
    for number, line in enumerate(lines, 1):
        try:
            row = json.loads(line)
            name, checks, failed, figures = row["case"], row["checks"], row["failed"], row["figures"]
        except (ValueError, KeyError, TypeError) as error:
            raise CaseError(f"{path}:{number}: unreadable record ({error})") from error
        if not isinstance(checks, int) or checks < 1 or not isinstance(failed, list) or len(failed) > checks:
            raise CaseError(f"{path}:{number}: case {name} has {checks!r} checks and {failed!r} failures")
        if not isinstance(figures, dict):
            raise CaseError(f"{path}:{number}: case {name} has no figures table")
        if name in rows:
            raise CaseError(f"{path}: case {name} recorded twice")
        rows[name] = row
    unfinished = [name for name in cases if name not in rows]
    if unfinished:
        raise CaseError(f"cases that crashed or did not run: {', '.join(unfinished)}")
    extra = sorted(set(rows) - set(cases))
    if extra:
        raise CaseError(f"unexpected cases recorded: {', '.join(extra)}")
    return [rows[name] for name in cases]


def unknown_outputs(log):
    """The reset test's count of unknown outputs; exactly one such line must be there."""
    if not log.is_file():
        raise CaseError(f"no reset log at {log}")
    counts = re.findall(r"^unknown_outputs = (\d+)\s*$", log.read_text(), re.M)
    if len(counts) != 1:
        raise CaseError(f"{log}: expected one line 'unknown_outputs = K', found {len(counts)}")
    return int(counts[0])


def reset_test(work):
    build = (work / "rtl").resolve()
    done = subprocess.run(["make", "-C", str(RTL), "reset", f"BUILD={build}"], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    (work / "reset_make.log").write_text(done.stdout)
    if done.returncode != 0:
        raise CaseError(f"make -C rtl reset failed with code {done.returncode}; see {work / 'reset_make.log'}")
    return unknown_outputs(build / "reset.log")


def main():
    # the cocotb runner stops at the first failed test when it believes pytest called it; the records decide here
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)
    record = work / "cases.jsonl"
    record.unlink(missing_ok=True)
    try:
        run_cases(work / "cocotb", "logic_cases", environment={"LOGIC_RECORD": str(record.resolve())}, seed=SEED)
        rows = read_records(record)
        unknown = reset_test(work)
    except (CaseError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        print(f"cpu_s = {common.cpu_seconds():.1f}")
        return 1

    failures = 0
    for row in rows:
        failures += len(row["failed"])
        for message in row["failed"]:
            print(f"logic: {row['case']}: {message}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    for row in rows:
        print(f"case_{row['case']}_checks = {row['checks']}")
        for name, value in row["figures"].items():
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                print(f"{name} = {value:g}")
    print(f"cpu_s = {common.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
