"""Self-checking cases of the controller around the loop model, one cocotb test a case."""

import json
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cosim import (BAND, CONTROL, COUNT_HI, COUNT_LO, LOCK_CYCLES, RATIO, ROOT, STATUS, STATUS_LOST,  # noqa: E402
                       Harness, corner_from_json, power_to_lock, read_register)
from loopmodel.calibration import CAL_CYCLES, COMPARE_CYCLES, band_search, calibrate, icp_code  # noqa: E402

CASES = Path(os.environ.get("LOGIC_CASES", ROOT / "tests" / "cases"))
RECORD = os.environ.get("LOGIC_RECORD")
PS_PER_US = 1e6
HOLD_CYCLES = 1024


class Checks:
    """Counts the checks of one case and writes them to the record file when the case ends."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.count = 0
        self.failed = []
        self.figures = {}
        self.notes = []

    def check(self, ok, message):
        self.count += 1
        if ok:
            self.dut._log.info("pass: %s", message)
        else:
            self.dut._log.error("FAIL: %s", message)
            self.failed.append(message)
        return ok

    def figure(self, name, value):
        self.figures[name] = value

    def note(self, text):
        self.dut._log.info("note: %s", text)
        self.notes.append(text)

    def finish(self, *harnesses):
        for harness in harnesses:
            faults = harness.protocol
            self.check(not faults, f"{len(faults)} protocol faults" + (f", first: {faults[0]}" if faults else ""))

            # a band or pump code that lasts one reference cycle is a glitch on an analog control
            for output in ("band", "icp"):
                changes = harness.history[output]
                pulses = [(cycle, value) for (cycle, _, value), (after, _, _) in zip(changes, changes[1:])
                          if after - cycle < 2]
                first = f", first {pulses[0][1]} at cycle {pulses[0][0]}" if pulses else ""
                self.check(not pulses, f"{output} held for a single reference cycle {len(pulses)} times{first}")
        if RECORD:
            row = {"case": self.name, "checks": self.count, "failed": self.failed, "figures": self.figures,
                   "notes": self.notes}
            with open(RECORD, "a") as handle:
                handle.write(json.dumps(row) + "\n")
        assert not self.failed, f"{self.name}: {len(self.failed)} of {self.count} checks failed"


def tt():
    return CASES / "logic_tt.json"


def ss():
    return CASES / "logic_ss.json"


def target_count(corner, band, v, n, cycles):
    return cycles * corner.tuning.frequency(band, v) / (n * corner.f_ref)


def band_reason(corner, n, band):
    """None when band is the model's choice, else the reason a neighbour is allowed, else 'not allowed'."""
    searched = band_search(corner, n)
    model = calibrate(corner, n, searched)
    if band == model.band:
        return None
    if abs(band - model.band) != 1:
        return "not allowed"

    # one count of quantisation on each of two compared counts
    mid = corner.vref_mid
    errors = {b: abs(target_count(corner, b, mid, n, COMPARE_CYCLES) - COMPARE_CYCLES) for b in (band, model.band)}
    if abs(errors[band] - errors[model.band]) <= 2:
        return (f"the 256-cycle counts of bands {band} and {model.band} lie {errors[band]:.2f} and "
                f"{errors[model.band]:.2f} counts from 256, within the two counts that the window's phase moves")

    # the controller keeps an eighth of the span between the target and each calibration count
    for start in (searched, model.band):
        c_lo = target_count(corner, start, corner.vref_lo, n, CAL_CYCLES)
        c_hi = target_count(corner, start, corner.vref_hi, n, CAL_CYCLES)
        margin = (c_hi - c_lo) / 8
        if c_lo + margin > CAL_CYCLES - 1 and band == start + 1:
            return (f"band {start} counts {c_lo:.1f} at vref_lo, inside the controller's margin of an eighth of "
                    f"the span ({margin:.1f} counts) where the model keeps 2 counts, so the controller steps slower")
        if c_hi - margin < CAL_CYCLES + 1 and band == start - 1:
            return (f"band {start} counts {c_hi:.1f} at vref_hi, inside the controller's margin of an eighth of "
                    f"the span ({margin:.1f} counts) where the model keeps 2 counts, so the controller steps faster")
    return "not allowed"


def check_band(checks, corner, n, band):
    reason = band_reason(corner, n, band)
    model = calibrate(corner, n, band_search(corner, n))
    if reason is None:
        checks.check(True, f"band {band} is the model's choice")
    else:
        ok = reason != "not allowed"
        checks.check(ok, f"band {band} against the model's {model.band}: {reason}")
        if ok:
            checks.note(f"band {band} where the model picks {model.band}: {reason}")
    return model


async def hold_lock(harness, checks, cycles=HOLD_CYCLES, label=""):
    """Run on in lock; check lock holds and vctrl stays inside the pump's window."""
    corner = harness.corner
    lows, highs = [harness.loop.vctrl], [harness.loop.vctrl]

    def watch(kind, tick):
        if kind == "ref":
            lows[0] = min(lows[0], harness.loop.vctrl)
            highs[0] = max(highs[0], harness.loop.vctrl)

    harness.watchers.append(watch)
    start = harness.now
    await harness.run(cycles)
    harness.watchers.remove(watch)
    drops = [tick for _, tick, value in harness.history["lock"] if tick > start and value == 0]
    checks.check(not drops, f"{label}lock held for {cycles} reference cycles")
    checks.check(corner.window_lo <= lows[0] and highs[0] <= corner.window_hi,
                 f"{label}vctrl {lows[0]:.3f} to {highs[0]:.3f} V inside the window "
                 f"{corner.window_lo:.3f} to {corner.window_hi:.3f} V")
    return lows[0], highs[0]


async def coldstart_case(dut, n):
    name = f"coldstart_n{n}"
    checks = Checks(dut, name)
    corner = corner_from_json(tt())
    harness = Harness(dut, corner)
    lock_us = await power_to_lock(harness, n)
    state = harness.state
    checks.figure(f"case_{name}_lock_us", lock_us)
    checks.check(lock_us is not None and lock_us <= 20, f"lock {lock_us} us after rst_n release (at most 20)")
    checks.check(state["n"] == n, f"n = {state['n']} at the output")
    checks.check(not state["cal_fail"], "cal_fail clear")
    checks.check(14 <= state["icp"] <= 56, f"icp {state['icp']} within 14 to 56")
    model = check_band(checks, corner, n, state["band"])
    if state["band"] == model.band and not model.fail:
        # one count of quantisation on each calibration count
        codes = [icp_code(corner.cal_gain, model.c_hi - model.c_lo + d) for d in (-2, 2)]
        checks.check(min(codes) <= state["icp"] <= max(codes),
                     f"icp {state['icp']} within {min(codes)} to {max(codes)} of the model's counts")
    checks.note(f"model calibration at band {model.band}: c_lo {model.c_lo}, c_hi {model.c_hi}, icp {model.icp}; "
                f"controller: band {state['band']}, icp {state['icp']}")
    if lock_us is not None:
        await hold_lock(harness, checks)
    checks.finish(harness)


@cocotb.test()
async def coldstart_n10(dut):
    await coldstart_case(dut, 10)


@cocotb.test()
async def coldstart_n15(dut):
    await coldstart_case(dut, 15)


@cocotb.test()
async def coldstart_n20(dut):
    await coldstart_case(dut, 20)


@cocotb.test()
async def calfail(dut):
    """A ring with no gain, so both calibration counts are equal."""
    checks = Checks(dut, "calfail")
    corner = corner_from_json(tt(), flat_gain=True)
    harness = Harness(dut, corner)
    lock_us = await power_to_lock(harness, 15, limit=6 * LOCK_CYCLES)
    state = harness.state
    checks.check(lock_us is None, "no lock")
    checks.check(bool(state["cal_fail"]), "cal_fail set")
    release = harness.release_tick
    attempts = sum(1 for _, tick, value in harness.history["force_hi"] if tick >= release and value)
    checks.figure("case_calfail_attempts", attempts)
    checks.check(attempts == 3, f"{attempts} calibration attempts before cal_fail (3)")
    if state["cal_fail"]:
        failed = harness.first("cal_fail", 1, release)
        low, high = await read_register(harness, COUNT_LO), await read_register(harness, COUNT_HI)
        checks.note(f"last calibration counts {low} at vref_lo and {high} at vref_hi")
        checks.check(abs(high - low) <= 1, f"count difference {high - low} within one count of 0")
        await harness.run(HOLD_CYCLES)
        state = harness.state
        for output, value in (("force_mid", 1), ("pump_en", 0), ("force_lo", 0), ("force_hi", 0), ("lock", 0),
                              ("cal_fail", 1)):
            moved = [tick for _, tick, _ in harness.history[output] if tick > failed]
            checks.check(state[output] == value and not moved,
                         f"{output} held at {value} for {HOLD_CYCLES} cycles after cal_fail")
    checks.finish(harness)


@cocotb.test()
async def relock(dut):
    """Ten fb edges removed at ss, N = 20, mid-way through a lock window."""
    checks = Checks(dut, "relock")
    corner = corner_from_json(ss())
    harness = Harness(dut, corner)
    lock_us = await power_to_lock(harness, 20, relock=True)
    checks.figure("case_relock_ss_n20_coldstart_lock_us", lock_us)
    if not checks.check(lock_us is not None, f"first lock {lock_us} us after rst_n release"):
        checks.finish(harness)
        return
    # lock rises at the end of a 64-cycle window, so 1000 cycles on puts all ten edges inside one window
    await harness.run(1000)
    status = await read_register(harness, STATUS)
    checks.check(not status & STATUS_LOST, "lost_lock clear before the fault")

    harness.remove_fb = 10
    await harness.run(4, until=lambda: harness.removal_end is not None)
    removed_at = harness.now
    last_edge, fb_before = harness.last_fb, harness.fb_cycles
    await harness.run(40, until=lambda: harness.fb_cycles > fb_before)
    missing = round((harness.last_fb - last_edge) / (2 * harness.half_ref)) - 1
    checks.figure("case_relock_fb_edges_removed", missing)
    checks.check(missing == 10, f"{missing} fb edges removed (10)")

    lost = await harness.run(2 * LOCK_CYCLES, until=lambda: not harness.state["lock"])
    checks.check(lost, f"lock dropped within {2 * LOCK_CYCLES} reference cycles of the fault")
    status = await read_register(harness, STATUS)
    checks.check(bool(status & STATUS_LOST), "lost_lock set")
    relocked = lost and await harness.run(2 * LOCK_CYCLES, until=lambda: harness.state["lock"])
    relock_us = (harness.now - removed_at) / PS_PER_US if relocked else None
    checks.figure("case_relock_ss_n20_lock_us", relock_us)
    checks.check(relocked and relock_us <= 20, f"lock again {relock_us} us after the fault (at most 20)")
    if relocked:
        await hold_lock(harness, checks)
    checks.finish(harness)


def spread_table(n):
    depth = math.floor(3.1 * n + 0.5)
    return depth, math.floor(3968 / depth + 0.5)


async def spread_off_check(harness, checks, start, label, cycles):
    """Every y after index start of the recorded jumps is 0, over at least cycles fb cycles."""
    await harness.run(start + cycles - len(harness.ys) + 2 * LOCK_CYCLES,
                      until=lambda: len(harness.ys) >= start + cycles)
    tail = harness.ys[start:start + cycles]
    moves = sum(1 for y in tail if y)
    checks.check(len(tail) >= cycles and moves == 0,
                 f"{label}: ptr still over {len(tail)} fb cycles once the profile is at 0 ({moves} jumps)")


async def spread_at(harness, checks, n):
    depth, hold = spread_table(n)
    period = 2 * depth * hold

    # full triangle, cleared part-way through the last hold at code 1
    harness.ys = []
    lock_drops = len([1 for _, _, v in harness.history["lock"] if v == 0])
    harness.write(CONTROL, 0b11)
    await harness.run(1)
    mark = len(harness.ys)
    await harness.run(period + hold, until=lambda: len(harness.ys) - mark >= period - hold // 2)
    harness.write(CONTROL, 0b10)
    await spread_off_check(harness, checks, mark + period + 8, f"n = {n}, full triangle then off", 4 * hold)

    ys = np.array(harness.ys[mark:mark + period + 8], dtype=float)
    total = ys.sum()
    expected = hold * depth * depth / 32
    checks.check(abs(total - expected) <= 0.005 * expected + 4,
                 f"n = {n}: sum of y over the triangle {total:.0f}, expected {expected:.0f}")
    window = np.convolve(ys, np.ones(hold) / hold, mode="valid")
    peak = window.max() * 32
    where = (int(window.argmax()) + hold / 2) / hold
    checks.check(depth - 1 <= peak <= depth + 96 / hold,
                 f"n = {n}: peak of the hold-long mean of y {peak:.2f} / 32 (D = {depth})")
    checks.check(abs(where - (depth + 0.5)) <= 1.5,
                 f"n = {n}: peak {where:.1f} holds after spread on (expected {depth + 0.5})")
    drops = len([1 for _, _, v in harness.history["lock"] if v == 0]) - lock_drops
    checks.check(drops == 0, f"n = {n}: lock held with spread on")

    # cleared part-way through the hold at code 3 while rising
    harness.write(CONTROL, 0b11)
    await harness.run(1)
    mark = len(harness.ys)
    await harness.run(5 * hold, until=lambda: len(harness.ys) - mark >= 3 * hold + hold // 2)
    cleared = len(harness.ys)
    harness.write(CONTROL, 0b10)
    await spread_off_check(harness, checks, cleared + 5 * hold // 2 + 8, f"n = {n}, off part-way through a hold",
                           4 * hold)
    moved = any(harness.ys[mark:cleared])
    checks.check(moved, f"n = {n}: ptr moved before the part-way clear")
    harness.ys = None


@cocotb.test()
async def spread(dut):
    """Spread on and off at every N from 10 to 20 after a rate change, then a rate change mid-triangle."""
    checks = Checks(dut, "spread")
    corner = corner_from_json(tt())
    harness = Harness(dut, corner)
    lock_us = await power_to_lock(harness, 10)
    if not checks.check(lock_us is not None, f"lock at n = 10 in {lock_us} us"):
        checks.finish(harness)
        return
    worst = 0.0
    for n in range(10, 21):
        if n != 10:
            start = harness.now
            harness.write(RATIO, n)
            await harness.run(64, until=lambda: not harness.state["lock"])
            relocked = await harness.run(2 * LOCK_CYCLES, until=lambda: harness.state["lock"])
            relock_us = (harness.now - start) / PS_PER_US
            if not checks.check(relocked and harness.state["n"] == n, f"lock after the change to n = {n}"):
                continue
            worst = max(worst, relock_us)
        await spread_at(harness, checks, n)
    checks.figure("case_spread_rate_change_lock_us", worst)

    # rate change with the profile near its peak
    depth, hold = spread_table(20)
    harness.ys = []
    harness.write(CONTROL, 0b11)
    await harness.run(1)
    mark = len(harness.ys)
    await harness.run(depth * hold, until=lambda: len(harness.ys) - mark >= (depth // 2) * hold + hold // 2)
    changed = len(harness.ys)
    harness.write(RATIO, 19)
    harness.write(CONTROL, 0b10)
    await spread_off_check(harness, checks, changed + (depth // 2 + 2) * hold, "rate change mid-triangle",
                           4 * hold)
    harness.ys = None
    checks.finish(harness)


@cocotb.test()
async def fast_fb(dut):
    """Ring scaled so the first trial band runs fb at 1.5 f_ref at N = 10 (R13)."""
    checks = Checks(dut, "fast_fb")
    base = corner_from_json(tt())
    n, first = 10, 8
    scale = 1.5 * n * base.f_ref / base.tuning.frequency(first, base.vref_mid)
    corner = corner_from_json(tt(), ring_scale=scale)
    ratio = corner.tuning.frequency(first, corner.vref_mid) / (n * corner.f_ref)
    checks.figure("case_fast_fb_first_ratio", round(ratio, 3))
    harness = Harness(dut, corner)
    lock_us = await power_to_lock(harness, n)
    release = harness.release_tick
    calibration = harness.first("force_lo", 1, release)
    steps = [value for _, tick, value in harness.history["band"]
             if tick >= release and (calibration is None or tick < calibration)]
    trials = [first] + steps[:3]
    checks.note(f"band trials {trials}, then {steps[3:]}")
    checks.check(len(trials) == 4 and trials[1] > trials[0], f"first move from band {first} is to a slower band")
    target = n * corner.f_ref
    for old, new in zip(trials, trials[1:]):
        slower = corner.tuning.frequency(old, corner.vref_mid) > target
        checks.check(new > old if slower else new < old,
                     f"trial {old} -> {new} moves toward the target ({'slower' if slower else 'faster'})")
    checks.check(lock_us is not None and lock_us <= 20, f"lock {lock_us} us after rst_n release")
    check_band(checks, corner, n, harness.state["band"])
    checks.finish(harness)


async def midway_case(dut, offset):
    name = {0: "midway", 1: "midway_plus", -1: "midway_minus"}[offset]
    checks = Checks(dut, name)
    base = corner_from_json(tt())
    n = 15
    target = n * base.f_ref
    mid = base.vref_mid
    band = max(b for b in range(15) if base.tuning.frequency(b, mid) > target)
    fast, slow = base.tuning.frequency(band, mid), base.tuning.frequency(band + 1, mid)
    # midway in 256-cycle counts, moved by offset counts
    scale = (COMPARE_CYCLES + offset) * 2 * target / (COMPARE_CYCLES * (fast + slow))
    corner = corner_from_json(tt(), ring_scale=scale)
    counts = [target_count(corner, b, mid, n, COMPARE_CYCLES) for b in (band, band + 1)]
    checks.note(f"bands {band} and {band + 1} count {counts[0]:.2f} and {counts[1]:.2f} over 256 cycles")
    harness = Harness(dut, corner)
    lock_us = await power_to_lock(harness, n)
    chosen = harness.state["band"]
    checks.note(f"band {chosen} chosen, vctrl {harness.loop.vctrl:.3f} V at lock")
    checks.figure(f"case_{name}_lock_us", lock_us)
    checks.check(chosen in (band, band + 1), f"band {chosen} is {band} or {band + 1}")
    checks.check(lock_us is not None and lock_us <= 20, f"lock {lock_us} us after rst_n release")
    if lock_us is not None:
        await hold_lock(harness, checks)
    checks.finish(harness)


@cocotb.test()
async def midway(dut):
    await midway_case(dut, 0)


@cocotb.test()
async def midway_plus(dut):
    await midway_case(dut, 1)


@cocotb.test()
async def midway_minus(dut):
    await midway_case(dut, -1)


@cocotb.test()
async def band_decode(dut):
    """Every band override through the register port, read on the segment lines."""
    checks = Checks(dut, "band_decode")
    harness = Harness(dut, corner_from_json(tt()))
    await harness.power_up()
    await harness.run(8)
    harness.release_reset()
    await harness.run(4)
    for band in range(16):
        harness.write(BAND, 1 << 15 | band)
        await harness.run(4)
        seg, seen = harness.state["seg"], harness.state["band"]
        expected = sum(1 << k for k in range(15) if k < band)
        checks.check(seen == band and seg == expected,
                     f"band override {band}: band {seen}, seg {seg:015b}, expected {expected:015b}")
    checks.finish(harness)
