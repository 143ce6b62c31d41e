"""Controller RTL in Icarus under cocotb, closed around the time-domain loop model."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
for folder in (ROOT, ROOT / "bench"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cocotb.simtime import get_sim_time  # noqa: E402
from cocotb.triggers import ReadOnly, Timer  # noqa: E402

from loopmodel.params import Corner, Tuning  # noqa: E402
from loopmodel.timedomain import Loop  # noqa: E402

TOP = "spreadclock_ctrl"
PHASES = 20
JUMPS = {0: 0, 1: 1, 2: 2, 3: 3, PHASES - 1: -1}

CORNER_NUMBERS = ("vdd", "i_unit", "r1", "c1", "c2", "t_reset", "mismatch", "vref_lo", "vref_mid", "vref_hi",
                  "window_lo", "window_hi", "tau_force")
CORNER_DEFAULTS = {"cal_gain": 2530, "f_ref": 250e6}
CORNER_TEXT = ("note", "corner")


class CaseError(RuntimeError):
    pass


def _number(values, name, where):
    value = values.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where}: {name} must be a finite number, got {value!r}")
    return float(value)


def read_corner(path):
    """Checked values of a case file, in the form that corner_from_json describes."""
    path = Path(path)
    try:
        values = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CaseError(f"{path}: {error}") from error
    if not isinstance(values, dict):
        raise CaseError(f"{path}: expected one JSON object")

    known = set(CORNER_NUMBERS) | set(CORNER_DEFAULTS) | set(CORNER_TEXT) | {"tuning"}
    unknown = sorted(set(values) - known)
    if unknown:
        raise CaseError(f"{path}: unknown fields {', '.join(unknown)}")
    missing = [name for name in (*CORNER_NUMBERS, "tuning") if name not in values]
    if missing:
        raise CaseError(f"{path}: missing fields {', '.join(missing)}")

    corner = {name: _number(values, name, path) for name in CORNER_NUMBERS}
    for name, default in CORNER_DEFAULTS.items():
        corner[name] = _number(values, name, path) if name in values else default
    if corner["cal_gain"] != int(corner["cal_gain"]):
        raise CaseError(f"{path}: cal_gain must be an integer")
    corner["cal_gain"] = int(corner["cal_gain"])

    tuning = values["tuning"]
    if not isinstance(tuning, dict) or set(tuning) != {"bands", "vctrls", "freqs"}:
        raise CaseError(f"{path}: tuning must hold exactly bands, vctrls and freqs")
    for name in ("bands", "vctrls"):
        row = tuning[name]
        if not isinstance(row, list) or not row:
            raise CaseError(f"{path}: tuning.{name} must be a list of numbers")
        _ = [_number({name: x}, name, f"{path}: tuning") for x in row]
    rows = tuning["freqs"]
    if not isinstance(rows, list) or len(rows) != len(tuning["bands"]):
        raise CaseError(f"{path}: tuning.freqs needs one row a band")
    for row in rows:
        if not isinstance(row, list) or len(row) != len(tuning["vctrls"]):
            raise CaseError(f"{path}: every row of tuning.freqs needs one value a vctrl")
        _ = [_number({"freqs": x}, "freqs", f"{path}: tuning") for x in row]
    corner["tuning"] = {name: tuning[name] for name in ("bands", "vctrls", "freqs")}
    return corner


def build_corner(values, ring_scale=1.0, flat_gain=False):
    """A loopmodel Corner from read_corner's values.

    ring_scale multiplies every ring frequency. flat_gain keeps each band at its frequency at vref_mid for every
    vctrl, a ring whose gain is zero.
    """
    values = dict(values)
    table = values.pop("tuning")
    freqs = [[f * ring_scale for f in row] for row in table["freqs"]]
    try:
        tuning = Tuning(table["bands"], table["vctrls"], freqs)
        if flat_gain:
            middle = [tuning.frequency(band, values["vref_mid"]) for band in table["bands"]]
            tuning = Tuning(table["bands"], table["vctrls"], [[f] * len(table["vctrls"]) for f in middle])
        return Corner(tuning=tuning, **values)
    except (TypeError, ValueError) as error:
        raise CaseError(f"corner: {error}") from error


def corner_from_json(path, ring_scale=1.0, flat_gain=False):
    """A loopmodel Corner from a case file.

    The file is one JSON object whose keys are those of loopmodel.params.Corner: vdd, i_unit (A a code), r1 (ohm),
    c1 and c2 (F), t_reset (s), mismatch (up over down less one), vref_lo, vref_mid, vref_hi, window_lo and
    window_hi (V), tau_force (s), and optionally cal_gain and f_ref (Hz). tuning is an object with bands (codes
    0 to 15), vctrls (V, increasing) and freqs (Hz, one row a band, one column a vctrl). note and corner are
    free text. Every other key is refused, so that a misspelt field can't fall back to a default. ring_scale and
    flat_gain are as in build_corner.
    """
    return build_corner(read_corner(path), ring_scale, flat_gain)


def jump(old, new):
    """Mux jump y for a pointer move from old to new: p_new = (p_old - y) mod 20, y within -1 to +3."""
    for name, value in (("old", old), ("new", new)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < PHASES:
            raise CaseError(f"pointer {name} = {value!r} is not a phase 0 to {PHASES - 1}")
    step = (old - new) % PHASES
    if step not in JUMPS:
        raise CaseError(f"pointer moved from {old} to {new}, a jump outside -1 to +3")
    return JUMPS[step]


def segment_band(seg):
    """The band code of a segment word, whose bit k is set when band > k; a word of another form is refused."""
    if isinstance(seg, bool) or not isinstance(seg, int) or not 0 <= seg < 1 << 15 or seg & (seg + 1):
        raise CaseError(f"seg = {seg!r} is not a thermometer word of 15 segments")
    return seg.bit_length()


def rtl_sources():
    """The controller's sources, as rtl/Makefile lists them in CORE."""
    text = (RTL / "Makefile").read_text().replace("\\\n", " ")
    for line in text.splitlines():
        if line.startswith("CORE :="):
            names = line.split(":=", 1)[1].split()
            break
    else:
        raise CaseError(f"no CORE list in {RTL / 'Makefile'}")
    sources = [RTL / name for name in names]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or f"{TOP}.sv" not in names:
        raise CaseError(f"controller sources missing: {', '.join(missing) or TOP}")
    return sources


def build(work):
    """Build the controller for cocotb into work/sim_build."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build_dir = Path(work) / "sim_build"
    runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_args=["-g2012"], build_dir=build_dir,
                 timescale=("1ps", "1ps"), always=True, log_file=Path(work) / "build.log")
    return runner, build_dir


def run_cases(work, module, testcases=None, environment=None, seed=1):
    """Run cocotb tests of module against the built controller; returns the results file."""
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT / "bench"), str(ROOT), *sys.path])}
    env.update(environment or {})
    try:
        runner, build_dir = build(work)
        return runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcases, seed=seed,
                           build_dir=build_dir, test_dir=Path(work), extra_env=env,
                           results_xml=str(Path(work).resolve() / "results.xml"),
                           log_file=Path(work) / "sim.log")
    except subprocess.CalledProcessError as error:
        raise CaseError(f"{error.cmd[0]} failed with code {error.returncode}; see {Path(work)}") from error
    except SystemExit as stop:
        raise CaseError(f"{module} in Icarus stopped: {stop.code}; see {Path(work)}") from None


def tick_of(seconds):
    return round(seconds * 1e12)


class Harness:
    """Clocks, register port and reset of the controller, driven from a loopmodel Loop event by event.

    Simulation time is in ps (the RTL's timescale). Rising edges come from Loop.next_event(); ref falls half a
    reference period later, fb half its last period later or half a reference period, whichever is sooner. The
    RTL's outputs are read after each edge and passed to the loop, the jump y from the change of ptr. The loop takes
    the band code, so seg must encode band at every reference edge, or the edge is a protocol fault.
    """

    REF_OUTPUTS = ("n", "band", "seg", "icp", "bias_en", "pump_en", "force_lo", "force_mid", "force_hi", "div_rst",
                   "lock", "cal_fail")

    def __init__(self, dut, corner):
        self.dut = dut
        self.corner = corner
        self.half_ref = tick_of(0.5 / corner.f_ref)
        self.loop = None
        self.offset = 0
        self.now = 0
        self.ref_fall = None
        self.fb_fall = None
        self.last_fb = None
        self.ref_cycles = 0
        self.fb_cycles = 0
        self.state = {}
        self.history = {name: [] for name in self.REF_OUTPUTS}
        self.mux = 0
        self.actions = []
        self.writes = []
        self.writing = False
        self.protocol = []
        self.watchers = []
        self.release_tick = None
        self.remove_fb = 0
        self.removal_end = None
        self.ys = None
        self.force = None
        self.handles = {name: getattr(dut, name) for name in (*self.REF_OUTPUTS, "ptr")}

    # outputs
    def _read(self, name):
        # raw VPI string, because building a LogicArray for every output at every edge is slow
        bits = self.handles[name]._handle.get_signal_val_binstr()
        try:
            return int(bits, 2)
        except ValueError:
            raise CaseError(f"{name} = {bits} is not a number at {self.now} ps") from None

    def _fault(self, message):
        if len(self.protocol) < 20:
            self.dut._log.error(message)
        self.protocol.append(message)

    def _sample_ref(self):
        state = {name: self._read(name) for name in self.REF_OUTPUTS}
        changes = {}
        for name, value in state.items():
            if self.state.get(name) != value:
                self.history[name].append((self.ref_cycles, self.now, value))
                changes[name] = value
        self.state = state
        if not changes:
            return

        # segments against the band code
        try:
            if segment_band(state["seg"]) != state["band"]:
                self._fault(f"seg = {state['seg']:015b} at band {state['band']} at {self.now} ps")
        except CaseError as error:
            self._fault(f"{error} at {self.now} ps")

        forces = [tap for tap in ("lo", "mid", "hi") if state[f"force_{tap}"]]
        if len(forces) > 1:
            self._fault(f"forces {forces} high together at {self.now} ps")
        self.force = forces[0] if forces else None
        controls = {"force": self.force}
        if "band" in changes:
            controls["band"] = state["band"]
        if "icp" in changes:
            controls["icp_code"] = state["icp"]
        if "pump_en" in changes:
            controls["pump_en"] = bool(state["pump_en"])
        if "n" in changes:
            if 10 <= state["n"] <= 20:
                controls["n"] = state["n"]
            else:
                self._fault(f"n = {state['n']} outside 10 to 20 at {self.now} ps")
        if "div_rst" in changes and self.removal_end is None:
            controls["div_rst"] = bool(state["div_rst"])
        if state["div_rst"]:
            self.mux = 0
        try:
            self.loop.set_controls(**controls)
        except ValueError as error:
            self._fault(f"loop refused {controls}: {error}")

    def _sample_fb(self):
        ptr = self._read("ptr")
        try:
            y = jump(self.mux, ptr)
        except CaseError as error:
            self._fault(f"{error} at {self.now} ps")
            y = 0
        self.mux = ptr
        if self.ys is not None:
            self.ys.append(y)
        self.loop.set_controls(force=self.force, jump=y)
        if self.remove_fb:
            # hold the divider so that the next fb edges never happen, for the loop and the logic alike
            self.loop.set_controls(force=self.force, div_rst=True)
            self.removal_end = self.now + (2 * self.remove_fb - 1) * self.half_ref
            self.remove_fb = 0

    # stimulus, applied at the next fall of ref
    def at_ref_fall(self, action):
        self.actions.append(action)

    def write(self, address, data):
        self.writes.append((int(address), int(data)))

    def release_reset(self):
        def release():
            self.dut.rst_n.value = 1
            self.release_tick = self.now
        self.at_ref_fall(release)

    def _ref_falls(self):
        self.dut.clk_ref.value = 0
        if self.writes:
            address, data = self.writes.pop(0)
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_we.value = 1
            self.writing = True
        elif self.writing:
            self.dut.reg_we.value = 0
            self.writing = False
        actions, self.actions = self.actions, []
        for action in actions:
            action()

    async def _advance_to(self, tick):
        if tick > self.now:
            await Timer(tick - self.now, unit="step")
            self.now = tick

    async def _falls_before(self, tick):
        while True:
            falls = [fall for fall in (self.ref_fall, self.fb_fall) if fall is not None and fall < tick]
            if not falls:
                return
            fall = min(falls)
            await self._advance_to(max(fall, self.now + 1))
            if self.fb_fall is not None and self.fb_fall <= fall:
                self.fb_fall = None
                self.dut.clk_fb.value = 0
            if self.ref_fall is not None and self.ref_fall <= fall:
                self.ref_fall = None
                self._ref_falls()

    # power-up and running
    async def power_up(self, vctrl=0.0):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_ref.value = 0
        dut.clk_fb.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        await Timer(1000, unit="step")
        await ReadOnly()
        state = {name: self._read(name) for name in self.REF_OUTPUTS}
        n = state["n"] if 10 <= state["n"] <= 20 else 20
        self.loop = Loop(self.corner, n, state["band"], state["icp"], vctrl)
        await Timer(1, unit="step")
        self.now = get_sim_time("step")
        self.offset = self.now + self.half_ref
        self.state = {}
        self._sample_ref()

    async def run(self, cycles, until=None):
        """Run up to cycles reference cycles, or until until() holds after an edge; True if it did."""
        stop = self.ref_cycles + cycles
        while self.ref_cycles < stop:
            if self.protocol and len(self.protocol) > 1000:
                raise CaseError(f"{len(self.protocol)} protocol faults; first: {self.protocol[0]}")
            kind, time = self.loop.next_event()
            tick = self.offset + tick_of(time)
            if tick <= self.now:
                tick = self.now + 1
            if kind == "fb" and self.fb_fall is not None and self.fb_fall >= tick:
                self.fb_fall = tick - 1
                if self.fb_fall <= self.now:
                    raise CaseError(f"fb edges {tick - self.last_fb} ps apart at {tick} ps")
            await self._falls_before(tick)
            await self._advance_to(tick)
            # near-coincident falls share one time step, which saves a simulator call a cycle in lock
            if kind == "ref":
                self.dut.clk_ref.value = 1
                self.ref_fall = tick + self.half_ref
                if self.fb_fall is not None and abs(self.fb_fall - self.ref_fall) <= self.half_ref // 4:
                    self.fb_fall = self.ref_fall
                self.ref_cycles += 1
            else:
                self.dut.clk_fb.value = 1
                width = self.half_ref if self.last_fb is None else min(self.half_ref, (tick - self.last_fb) // 2)
                width = max(width, 1)
                self.fb_fall = tick + width
                ref_fall = self.ref_fall
                if ref_fall is not None and ref_fall > tick and abs(ref_fall - self.fb_fall) <= width // 4:
                    self.fb_fall = ref_fall
                self.last_fb = tick
                self.fb_cycles += 1
            await ReadOnly()
            if kind == "ref":
                if self.removal_end is not None and tick >= self.removal_end:
                    self.removal_end = None
                    self.loop.set_controls(force=self.force, div_rst=bool(self.state["div_rst"]))
                self._sample_ref()
            else:
                self._sample_fb()
            for watcher in self.watchers:
                watcher(kind, tick)
            if until is not None and until():
                return True
        return False

    def first(self, name, value, after=0):
        """Tick at which output name first took value at or after tick after, or None."""
        for _, tick, seen in self.history[name]:
            if tick >= after and seen == value:
                return tick
        return None


# register map of rtl/regs.sv
CONTROL, RATIO, PROFILE, PUMP, BAND, GAIN, LOCK, TEST, STATUS, CODE, COUNT_LO, COUNT_HI = range(12)
STATUS_LOCK, STATUS_LOST, STATUS_CAL_FAIL = 1, 2, 4

LOCK_CYCLES = 5000
RUN_LIMIT = 7500


async def read_register(harness, address):
    while harness.writes or harness.writing:
        await harness.run(1)

    def select():
        harness.dut.reg_addr.value = address
    harness.at_ref_fall(select)
    await harness.run(1)
    value = harness.dut.reg_rdata.value
    if not value.is_resolvable:
        raise CaseError(f"register {address} reads {value}")
    return int(value)


async def power_to_lock(harness, n, relock=True, spread=False, limit=RUN_LIMIT):
    """Reset, release, set the ratio and run until lock or cal_fail; returns the lock time in us or None."""
    await harness.power_up()
    await harness.run(8)
    harness.release_reset()
    await harness.run(4)
    harness.write(CONTROL, (int(relock) << 1) | int(spread))
    harness.write(RATIO, n)
    await harness.run(limit, until=lambda: harness.state["lock"] or harness.state["cal_fail"])
    state = harness.state
    if not state["lock"]:
        return None
    return (harness.first("lock", 1, harness.release_tick) - harness.release_tick) / 1e6
