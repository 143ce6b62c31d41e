"""The model bench's cold start: the controller's RTL from power-up to lock around the loop model, under cocotb."""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cosim import CaseError, Harness, corner_from_json, power_to_lock, read_corner, run_cases  # noqa: E402


def cold_start(corner_json_path, n, work_folder):
    """Power-up through band search, calibration and lock at divide ratio n, RTL and loop model together.

    Returns lock_us (from rst_n release to the lock output, None without lock within RUN_LIMIT reference
    cycles), band, icp and cal_fail as the RTL left them.
    """
    work = Path(work_folder)
    work.mkdir(parents=True, exist_ok=True)
    read_corner(corner_json_path)
    if isinstance(n, bool) or not isinstance(n, int) or not 10 <= n <= 20:
        raise CaseError(f"n = {n!r} is outside 10 to 20")
    result = work / "coldstart.json"
    result.unlink(missing_ok=True)
    run_cases(work, "model_cases", testcases="coldstart_run",
              environment={"COLDSTART_CORNER": str(Path(corner_json_path).resolve()), "COLDSTART_N": str(n),
                           "COLDSTART_RESULT": str(result.resolve())})
    if not result.is_file():
        raise CaseError(f"cold start at n = {n} wrote no result; see {work / 'sim.log'}")
    return json.loads(result.read_text())


@cocotb.test()
async def coldstart_run(dut):
    corner = corner_from_json(os.environ["COLDSTART_CORNER"])
    n = int(os.environ["COLDSTART_N"])
    harness = Harness(dut, corner)
    lock_us = await power_to_lock(harness, n)
    state = harness.state
    result = {"lock_us": lock_us, "band": state["band"], "icp": state["icp"], "cal_fail": bool(state["cal_fail"])}
    Path(os.environ["COLDSTART_RESULT"]).write_text(json.dumps(result) + "\n")
