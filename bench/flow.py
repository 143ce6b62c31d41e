#!/usr/bin/env python3
"""Flow bench: the controller through the stock OpenROAD flow on asap7, then its route markers and slacks."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

ROOT = common.ROOT
DESIGN = ROOT / "flow"
NAME = "spreadclock_ctrl"
CORNERS = ("slow", "fast")
CORES = 3


class FlowError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow"


def run(command, log, environment=None):
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                          env={**os.environ, "TMPDIR": "/tmp", **(environment or {})})
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with code {done.returncode}; see {log}")
    return done.stdout


def make(work, targets, log):
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")
    return run(["make", "-C", home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
                f"NUM_CORES={CORES}", *targets], log)


def liberty(text, corner):
    """The corner's Liberty files from the flow's print-<CORNER>_LIB_FILES line; each must exist."""
    key = f"{corner.upper()}_LIB_FILES"
    lines = re.findall(rf"^{key}: (.*)$", text, re.M)
    if len(lines) != 1 or not lines[0].split():
        raise FlowError(f"the flow printed no single list of {key}")
    files = lines[0].split()
    missing = [name for name in files if not Path(name).is_file()]
    if missing:
        raise FlowError(f"{key} names missing files: {' '.join(missing)}")
    return files


def route_markers(report, metrics):
    """The detailed router's DRC markers: 'violation type' entries in its report, which must equal the count that
    the router wrote to its metrics."""
    if not report.is_file():
        raise FlowError(f"no route DRC report at {report}")
    text = report.read_text(errors="replace")
    markers = len(re.findall(r"^\s*violation type:", text, re.M))
    if markers == 0 and text.strip():
        raise FlowError(f"{report}: text but no 'violation type' entry")
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{metrics}: no route DRC count ({error})") from None
    if not isinstance(counted, int) or isinstance(counted, bool) or counted != markers:
        raise FlowError(f"{report} holds {markers} markers, but the router counted {counted!r}")
    return markers


def slacks(text, source="timing"):
    """(setup, hold) in ns from one timing session's output: exactly one 'setup_ps = X' and one 'hold_ps = Y', finite
    and under a microsecond, and two clocks."""
    clocks = re.findall(r"^clocks = (\d+)\s*$", text, re.M)
    if clocks != ["2"]:
        raise FlowError(f"{source}: expected 'clocks = 2', found {clocks}")
    found = []
    for name in ("setup_ps", "hold_ps"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"{source}: expected one line '{name} = number', found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{source}: {name} = {values[0]} is no number") from None
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise FlowError(f"{source}: {name} = {values[0]}, so no path was timed")
        found.append(value / 1000)
    return tuple(found)


def worst(by_corner):
    """The least setup and the least hold slack over the corners."""
    if set(by_corner) != set(CORNERS):
        raise FlowError(f"slacks for {sorted(by_corner)}, not for {list(CORNERS)}")
    return min(pair[0] for pair in by_corner.values()), min(pair[1] for pair in by_corner.values())


def timing(work, results, corner, files):
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "timing.tcl")], work / f"timing_{corner}.log",
               {"TIMING_LIBS": " ".join(files), "TIMING_ODB": str(results / "6_final.odb"),
                "TIMING_SPEF": str(results / "6_final.spef"), "TIMING_SDC": str(DESIGN / "constraint.sdc")})
    return slacks(text, f"timing at {corner}")


def main():
    work = work_folder().resolve()
    orfs = work / "orfs"
    results = orfs / "results" / "asap7" / NAME / "base"
    try:
        work.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(orfs, ignore_errors=True)
        make(orfs, ["finish"], work / "flow.log")
        for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        markers = route_markers(orfs / "reports" / "asap7" / NAME / "base" / "5_route_drc.rpt",
                                orfs / "logs" / "asap7" / NAME / "base" / "5_2_route.json")
        listing = make(orfs, [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS], work / "liberty.log")
        by_corner = {corner: timing(work, results, corner, liberty(listing, corner)) for corner in CORNERS}
        setup, hold = worst(by_corner)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        print(f"cpu_s = {common.cpu_seconds():.1f}")
        return 1

    print(f"route_violations = {markers}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cpu_s = {common.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
