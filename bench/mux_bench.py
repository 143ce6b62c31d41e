import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import common
import measure
import rotation

PHASES = 20
JUMPS = (-1, 0, 1, 2, 3)
LEAVES = ["mux_slice", "mux_tree", "mux_control"]
TOLERANCE = 2e-12
EDGE = 10e-12
RAMP = 300e-12
PHASE_START = 350e-12
DRIVER_DELAY = 10e-12
ARRIVAL_SLIP = 25e-12

# each step limit divides the phase spacing T/20 (10 ps at 5.0 GHz, 20 ps at 2.5 GHz) in a run without breakpoints,
# so every phase edge meets the time grid at the same point and the step's delay error cancels in each fb period.
# A 4 ps step at 5.0 GHz, which does not divide 10 ps, put periods 0.76 ps off
STEPS = {5.0e9: 10e-12 / 3, 2.5e9: 5e-12}

# at ff wire 1 the first falling edge of p0 at 2.5 GHz, under reset, collapsed the time step at limits of 4 and 5 ps
# (with gear too at 5 ps) and ran through at 3.33 ps, which also divides T/20 there
FINE_STEP = 10e-12 / 3

# phase_ctl's pointer is constrained to 1.0 ns after the fb rising edge; CI takes the latest arrival, and the full
# chain steps each jump size through the window
LATEST = 1.0e-9
ARRIVALS = (1.0e-9, 0.75e-9, 0.5e-9, 0.25e-9, 0.05e-9)

# the predecoded lines and the preset and clear ties hold still while the phases run, so for the rotation check each
# slice's pin on them gets a net of its own; every other net, the ports included, is compared as it is
CUT = {"mux_slice": ("high_b", "low_b", "preset", "clear")}

# phase s is a safe first target from phase 0 when its new low time still opens after the register has changed:
# jumps of +4 to +10 put the new phase's rising edge before the enable can pass, so those targets take two moves
SAFE_FIRST = set(range(0, 10)) | {17, 18, 19}
WORKERS = 4
PIECE = 10


@dataclass
class Case:
    name: str
    frequency: float
    n: int
    codes: list
    counted: int
    times: list = field(default_factory=list)
    timed: tuple = ()

    def __post_init__(self):
        if not self.times:
            self.times = [LATEST] * (len(self.codes) - 1)
        if len(self.times) != len(self.codes) - 1:
            raise common.BenchError(f"{self.name}: {len(self.times)} arrivals for {len(self.codes) - 1} moves")


def chain(phases=PHASES, jumps=JUMPS, start=0):
    """Pointer codes that make every jump from every phase once, each new code (p - y) mod phases."""
    remaining = {p: [(p - y) % phases for y in reversed(jumps)] for p in range(phases)}
    stack, path = [start], []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def jumps_of(codes, phases=PHASES):
    """Step y of each move, with the pointer moving to (p - y) mod phases."""
    steps = []
    for old, new in zip(codes[:-1], codes[1:]):
        y = (old - new) % phases
        steps.append(y - phases if y > phases // 2 else y)
    return steps


def arrivals(steps, window=ARRIVALS):
    """Pointer arrival after fb rises, stepped through the window separately for each jump size."""
    seen = {}
    times = []
    for y in steps:
        k = seen.get(y, 0)
        times.append(window[k % len(window)])
        seen[y] = k + 1
    return times


def lead_in(start):
    """Codes from reset's phase 0 to start through safe moves; none is counted."""
    if start in SAFE_FIRST:
        return [0] if start == 0 else [0, start]
    return [0, 9, start]


def ci_cases():
    """Each jump size once in one chain at 5.0 and 2.5 GHz, +3 first, and the decoder case at N = 12.

    The decoder case runs at 5.0 GHz, where the pointer's latest arrival leaves the least time before the strobe."""
    codes = [0, 17, 18, 18, 17, 15]
    return [Case("5g0", 5.0e9, 10, codes, 5, timed=(0, 17)),
            Case("2g5", 2.5e9, 10, codes, 5, timed=(0, 17)),
            Case("5g0_n12", 5.0e9, 12, [0, 8, 7, 8], 2)]


def full_cases(piece=PIECE):
    """The whole chain in pieces, each started from its own phase after reset, at both rates, and the N = 12 case."""
    codes = chain()
    steps = jumps_of(codes)
    times = arrivals(steps)
    cases = []
    for name, frequency in (("5g0", 5.0e9), ("2g5", 2.5e9)):
        for first in range(0, len(steps), piece):
            moves = codes[first:first + piece + 1]
            lead = lead_in(moves[0])
            cases.append(Case(f"{name}_{first // piece:02d}", frequency, 10, lead + moves[1:], len(moves) - 1,
                              [LATEST] * (len(lead) - 1) + times[first:first + piece]))
    cases.append(Case("5g0_n12", 5.0e9, 12, [0, 8, 7, 8, 7], 3))
    return cases


def excursions(time, value, vdd):
    """Full-swing rising edges at vdd/2 and runts: pulses that leave one rail band and come back without reaching the other."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise measure.MeasureError("clock waveform is missing or garbled")
    low, high = 0.2 * vdd, 0.8 * vdd
    state = 1 if value[0] >= 0.5 * vdd else 0
    rises, runts = [], []
    left = None
    for k in range(1, value.size):
        v = value[k]
        if state == 0:
            if left is None and v > low:
                left = k
            if v >= high:
                rises.append(measure.crossings(time[left - 1:k + 1], value[left - 1:k + 1], 0.5 * vdd, "rise")[0])
                state, left = 1, None
            elif left is not None and v <= low:
                runts.append(time[left])
                left = None
        else:
            if left is None and v < high:
                left = k
            if v <= low:
                state, left = 0, None
            elif left is not None and v >= high:
                runts.append(time[left])
                left = None
    return np.array(rises), np.array(runts)


def judge(fb_rises, clk_rises, runts, steps, period, n, first=0, tolerance=TOLERANCE):
    """Sort each planned jump's fb cycle into ok, period, lost, extra or runt, with the period error where the count
    is right. fb_rises[first] starts the first jump's cycle."""
    fb_rises = np.asarray(fb_rises, float)
    if fb_rises.ndim != 1 or np.any(np.diff(fb_rises) <= 0) or not np.all(np.isfinite(fb_rises)):
        raise measure.MeasureError("fb edges are garbled")
    clk_rises, runts = np.asarray(clk_rises, float), np.asarray(runts, float)
    verdicts, errors = [], []
    for k, y in enumerate(steps):
        start = first + k
        if start + 1 >= fb_rises.size:
            verdicts.append("lost")
            errors.append(np.nan)
            continue
        begin, end = fb_rises[start], fb_rises[start + 1]
        edges = measure.count(clk_rises, begin, end)
        error = (end - begin) - (n - y / PHASES) * period
        errors.append(error if edges == n else np.nan)
        if measure.count(runts, begin, end):
            verdicts.append("runt")
        elif edges < n:
            verdicts.append("lost")
        elif edges > n:
            verdicts.append("extra")
        elif abs(error) > tolerance:
            verdicts.append("period")
        else:
            verdicts.append("ok")
    return verdicts, errors


def handoff(time, old_phase, node, vdd, after, edge):
    """Time from the old phase's last rising edge to node's first crossing of vdd/2 (edge 'rise' or 'fall') after
    time after, and that crossing's time."""
    crossings = measure.crossings(time, node, 0.5 * vdd, edge)
    crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise measure.MeasureError(f"no {edge} of the node after {after:g} s")
    rises = measure.crossings(time, old_phase, 0.5 * vdd, "rise")
    rises = rises[rises < crossings[0]]
    if rises.size == 0:
        raise measure.MeasureError("the old phase has no rising edge before the node's change")
    return crossings[0] - rises[-1], crossings[0]


def arrival_times(time, bits, fb_rises, vdd, codes):
    """Delay of each move's pointer change after the fb edge that starts its cycle, the first bit edge after it;
    nan for a move that keeps its code."""
    changes = np.sort(np.concatenate([measure.crossings(time, value, 0.5 * vdd, "both") for value in bits]))
    delays = []
    for k, (old, new) in enumerate(zip(codes[:-1], codes[1:])):
        if k >= len(fb_rises):
            raise measure.MeasureError(f"move {k} has no fb edge to start its cycle")
        if old == new:
            delays.append(np.nan)
            continue
        after = changes[changes > fb_rises[k]]
        if after.size == 0:
            raise measure.MeasureError(f"move {k}: the pointer never changes after its fb edge")
        delays.append(after[0] - fb_rises[k])
    return np.array(delays)


def release(frequency):
    """Reset falls half a period after phase 0's first rising edge, so the divider's first count is the same at every
    rate."""
    return PHASE_START + 0.5 / frequency


def max_step(frequency):
    if frequency not in STEPS:
        raise common.BenchError(f"no time step is set for {frequency:g} Hz")
    return STEPS[frequency]


def deck(case, cells, header, schedule, stop, wave, timed=()):
    period = 1 / case.frequency
    phases = " ".join(f"p{j}" for j in range(PHASES))
    root = common.ROOT
    lines = [f"mux bench {case.name}", f".include {header}", f".include {cells}", f".include {root / 'spice' / 'mux.sp'}",
             common.BENCH_INVERTER]

    # the supply ramps up under reset with uic, as in the divider bench, because the operating point of the kit
    # inverters that drove the phases did not converge at ff. fb's load inverter has a capacitor on its output: bare,
    # its edge collapsed the time step at fb edges (ff, by hand)
    lines += [f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})", "vss vss 0 0"]

    # twenty phases T/20 apart and the pointer through inverters of plain devices, whose sources are complements.
    # Every source is smooth: a breakpoint cuts the next step to a tenth and moves the time grid against the phases
    sharpness = 2.2 / (2 * np.pi * case.frequency * EDGE)
    for j in range(PHASES):
        rise = PHASE_START + j * period / PHASES
        lines.append(f"bphase{j} phase_source{j} vss v = time < {rise - period / 4:.6e} ? {{vdd}} : "
                     f"{{vdd}} * 0.5 * (1 - tanh({sharpness:.4f} * sin({2 * np.pi * case.frequency:.6e} * "
                     f"(time - {rise:.6e}))))")
        lines.append(f"xphase{j} phase_source{j} p{j} vdd vss bench_inverter")
    for bit in (4, 3, 2, 1, 0):
        points = [(when, 0 if code >> bit & 1 else 1) for when, code in schedule]
        lines.append(common.smooth_logic(f"ptr{bit}", f"ptr_source{bit}", points, EDGE))
        lines.append(f"xptr{bit} ptr_source{bit} ptr{bit} vdd vss bench_inverter")
        level = "{vdd}" if case.n >> bit & 1 else "0"
        lines.append(f"vn{bit} n{bit} vss pwl(0 0 {RAMP:.4e} {level})")
    lines.append(common.smooth_logic("rst", "rst_source", [(0.0, 0), (release(case.frequency), 1)], EDGE))
    lines.append("xrst rst_source rst vdd vss bench_inverter")

    lines += [f"xmux {phases} ptr4 ptr3 ptr2 ptr1 ptr0 load rst clk_div vdd vss mux",
              "xdiv clk_div n4 n3 n2 n1 n0 rst fb load vdd vss div",
              "xfbload fb fb_load vdd vss bench_inverter",
              "cfbload fb_load vss 1f",
              common.OPTIONS,
              f".tran 10p {stop:.6e} 0 {max_step(case.frequency):.6e} uic"]
    probes = ["v(clk_div)", "v(fb)", "v(load)"] + [f"v(ptr{bit})" for bit in (4, 3, 2, 1, 0)]
    if timed:
        old, new = timed
        probes += [f"v(p{old})", f"v(p{new})", f"v(xmux.xslice{new}.sel_b)", f"v(xmux.xslice{new}.en)"]
    lines += [".control", "run", f"wrdata {wave} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Start:
    """Where the divider's first fb edge falls: clk_div rising edge count after reset's fall, the phase driver and
    mux delay to clk_div, and clk_div to fb. Each holds at every rate of one point."""
    edges: int
    to_clock: float
    to_fb: float

    def first_fb(self, frequency):
        period = 1 / frequency
        return PHASE_START + (1 + self.edges) * period + self.to_clock + self.to_fb


def simulate(text, run_folder, name, step):
    """Run a deck, once more with gear integration where the trapezoidal run's time step collapsed, and then with
    trap at FINE_STEP where step is longer; returns the method and step limit of the run that went through."""
    gear = common.OPTIONS.replace("trap", "gear")
    tran = f" 0 {step:.6e} uic"
    if tran not in text:
        raise common.BenchError(f"{name}: the deck's .tran line has no step limit of {step:g} s")
    attempts = [("trap", step, text), ("gear", step, text.replace(common.OPTIONS, gear))]
    if FINE_STEP < step:
        attempts.append(("trap", FINE_STEP, text.replace(tran, f" 0 {FINE_STEP:.6e} uic")))
    for index, (method, limit, deck_text) in enumerate(attempts):
        try:
            common.ngspice(deck_text, run_folder, name)
            return method, limit
        except common.BenchError:
            log = Path(run_folder) / f"{name}.log"
            if index + 1 == len(attempts) or not log.exists() or "Timestep too small" not in log.read_text(errors="replace"):
                raise


def probe(case, where, run_folder, header, cells):
    """The first fb edge of a run with the pointer held, read as a count of clk_div edges and two delays."""
    period = 1 / case.frequency
    stop = release(case.frequency) + 5 * period
    name = f"{case.name}_probe"
    simulate(deck(case, cells, header, [(0.0, case.codes[0])], stop, f"{name}.txt"), run_folder, name,
             max_step(case.frequency))
    time, values = measure.read_wrdata(run_folder / f"{name}.txt", ["clk_div", "fb", "load"] +
                                       [f"ptr{bit}" for bit in (4, 3, 2, 1, 0)])
    return start_of(time, values["clk_div"], values["fb"], where.vdd, case.frequency)


def start_of(time, clock, fb, vdd, frequency):
    period = 1 / frequency
    fb_rises = measure.crossings(time, fb, 0.5 * vdd, "rise")
    fb_rises = fb_rises[fb_rises > release(frequency)]
    if fb_rises.size == 0:
        raise measure.MeasureError("fb never rises after reset in the probe")
    clock_rises = measure.crossings(time, clock, 0.5 * vdd, "rise")
    clock_rises = clock_rises[clock_rises < fb_rises[0]]
    if clock_rises.size == 0:
        raise measure.MeasureError("no clk_div edge before the first fb edge")
    edge = int(np.floor((clock_rises[-1] - PHASE_START) / period))
    to_clock = clock_rises[-1] - PHASE_START - edge * period
    return Start(edge - 1, to_clock, fb_rises[0] - clock_rises[-1])


def plan(case, start):
    """Pointer schedule from the predicted fb edges, and the run's end half a period after the last counted cycle."""
    period = 1 / case.frequency
    edges = [start.first_fb(case.frequency)]
    for y in jumps_of(case.codes):
        edges.append(edges[-1] + (case.n - y / PHASES) * period)
    schedule = [(0.0, case.codes[0])] + [(edge + when, code) for edge, when, code in
                                         zip(edges, case.times, case.codes[1:])]
    return schedule, edges[-1] + period / 2


def run_case(case, where, run_folder, header, cells, start):
    """Run one case's deck and judge its counted moves; returns the figures of that case."""
    period = 1 / case.frequency
    wave = f"{case.name}.txt"
    schedule, stop = plan(case, start)
    method, step = simulate(deck(case, cells, header, schedule, stop, wave, case.timed), run_folder, case.name,
                            max_step(case.frequency))
    names = ["clk_div", "fb", "load", "ptr4", "ptr3", "ptr2", "ptr1", "ptr0"]
    if case.timed:
        names += ["old", "new", "sel_b", "en"]
    time, values = measure.read_wrdata(run_folder / wave, names)
    vdd = where.vdd
    fb_rises = measure.crossings(time, values["fb"], 0.5 * vdd, "rise")
    fb_rises = fb_rises[fb_rises > release(case.frequency)]
    if fb_rises.size == 0:
        raise measure.MeasureError("fb never rises after reset")
    steps = jumps_of(case.codes)
    clk_rises, runts = excursions(time, values["clk_div"], vdd)
    verdicts, errors = judge(fb_rises, clk_rises, runts, steps, period, case.n)
    skip = len(steps) - case.counted

    # the pointer is placed on predicted fb edges; a prediction off by more than ARRIVAL_SLIP is not the arrival
    # the case claims, so the run fails
    delays = arrival_times(time, [values[f"ptr{bit}"] for bit in (4, 3, 2, 1, 0)], fb_rises, vdd, case.codes)
    planned = np.array(case.times)
    moved = np.isfinite(delays)
    slip = np.abs(delays[moved] - planned[moved] - DRIVER_DELAY)
    if slip.size and slip.max() > ARRIVAL_SLIP:
        raise measure.MeasureError(f"pointer arrival is {slip.max() * 1e12:.1f} ps from its plan")
    load_rises = measure.crossings(time, values["load"], 0.5 * vdd, "rise")
    margins = []
    for k, delay in enumerate(delays):
        if not np.isfinite(delay):
            margins.append(np.nan)
            continue
        begin = fb_rises[k]
        after = load_rises[load_rises > begin + delay]
        if after.size == 0 or (k + 1 < fb_rises.size and after[0] > fb_rises[k + 1]):
            raise measure.MeasureError(f"move {k}: no load strobe between the pointer change and the next fb edge")
        margins.append(after[0] - begin - delay)

    result = {"steps": steps[skip:], "verdicts": verdicts[skip:], "errors": errors[skip:],
              "arrival": delays[skip:], "margin": np.array(margins[skip:]), "gear": int(method == "gear"),
              "step": step}
    if case.timed:
        jump = steps.index(3)
        change = fb_rises[jump] + delays[jump]
        register, _ = handoff(time, values["old"], values["sel_b"], vdd, change, "fall")
        enable, at = handoff(time, values["old"], values["en"], vdd, change, "rise")
        new_rises = measure.crossings(time, values["new"], 0.5 * vdd, "rise")
        new_rises = new_rises[new_rises > at]
        if new_rises.size == 0:
            raise measure.MeasureError("the new phase does not rise after its enable")
        result.update(register=register, enable=enable, slack=new_rises[0] - at)
    return result


def setup(bench):
    where = common.point()
    run_folder = common.folder(bench, where)
    return where, run_folder, common.header(where, run_folder), common.netlist(run_folder, LEAVES + ["div"])


def check_rotation(cells):
    """The flattened mux against itself with phase j renamed j + 1; any failure to read it fails the bench."""
    path = common.ROOT / "spice" / "mux.sp"
    try:
        text = Path(cells).read_text(errors="replace") + "\n" + path.read_text()
    except OSError as error:
        raise common.BenchError(f"rotation check: {error}") from None
    if not rotation.rotation_check(text, "mux", CUT):
        raise common.BenchError("rotation check: relabelling phase j as j + 1 does not map the mux onto itself, so "
                                "the jumps from one phase do not stand for the others")
    return 1


def summarise(cases, results):
    figures, bad, errors = {}, 0, []
    for case, result in zip(cases, results):
        verdicts, steps = result["verdicts"], result["steps"]
        failed = [v != "ok" for v in verdicts]
        bad += sum(failed)
        figures[f"bad_jumps_{case.name}"] = sum(failed)
        for y in sorted(set(steps)):
            figures[f"bad_{case.name}_y{y:+d}".replace("+", "p").replace("-", "m")] = sum(
                f for f, s in zip(failed, steps) if s == y)
        for kind in ("period", "lost", "extra", "runt"):
            figures[f"{kind}_{case.name}"] = verdicts.count(kind)
        figures[f"step_ps_{case.name}"] = result["step"] * 1e12
        figures[f"gear_{case.name}"] = result["gear"]
        errors += [abs(e) for e in result["errors"] if np.isfinite(e)]
    return bad, figures, errors


def run():
    where, run_folder, header, cells = setup("mux")
    rotation_ok = check_rotation(cells)
    cases = ci_cases()
    results = []
    try:
        start = probe(cases[0], where, run_folder, header, cells)
    except measure.MeasureError as error:
        raise common.BenchError(f"probe: {error}") from None
    for case in cases:
        try:
            results.append(run_case(case, where, run_folder, header, cells, start))
        except measure.MeasureError as error:
            raise common.BenchError(f"{case.name}: {error}") from None
    bad, figures, errors = summarise(cases, results)
    timing = {}
    for case, result in zip(cases, results):
        if case.timed:
            suffix = "" if case.name == "5g0" else f"_{case.name}"
            timing.update({f"register_ps{suffix}": result["register"] * 1e12, f"enable_ps{suffix}": result["enable"] * 1e12,
                           f"enable_slack_ps{suffix}": result["slack"] * 1e12})
    arrival = np.concatenate([r["arrival"] for r in results])
    arrival = arrival[np.isfinite(arrival)]
    margin = {case.name: r["margin"][np.isfinite(r["margin"])] for case, r in zip(cases, results)}
    common.report("mux", {"bad_jumps": bad, "jumps_simulated": sum(len(r["verdicts"]) for r in results),
                          "rotation_ok": rotation_ok, **timing,
                          "period_err_ps": max(errors) * 1e12 if errors else float("nan"),
                          "arrival_ps_min": arrival.min() * 1e12, "arrival_ps_max": arrival.max() * 1e12,
                          "load_margin_ps_5g0": margin["5g0"].min() * 1e12,
                          "load_margin_ps": min(m.min() for m in margin.values()) * 1e12, **figures})


def stop_estimate(case):
    return sum(case.n - y / PHASES for y in jumps_of(case.codes)) / case.frequency


def run_full():
    """Every jump from every phase in pieces, up to WORKERS ngspice runs at once."""
    import time as clock
    started = clock.time()
    where, run_folder, header, cells = setup("mux_full")
    rotation_ok = check_rotation(cells)
    os.environ.update(common.spice_environment(run_folder))
    cases = full_cases()
    try:
        start = probe(cases[0], where, run_folder, header, cells)
    except measure.MeasureError as error:
        raise common.BenchError(f"probe: {error}") from None

    def one(case):
        try:
            return run_case(case, where, run_folder, header, cells, start)
        except measure.MeasureError as error:
            raise common.BenchError(f"{case.name}: {error}") from None

    # the longest pieces start first, so that the last ones to finish are short
    order = sorted(range(len(cases)), key=lambda k: -stop_estimate(cases[k]))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        finished = dict(zip(order, pool.map(one, [cases[k] for k in order])))
    results = [finished[k] for k in range(len(cases))]
    bad, figures, errors = summarise(cases, results)
    totals = {}
    for rate in ("5g0", "2g5", "5g0_n12"):
        chosen = [(c, r) for c, r in zip(cases, results) if re.match(rf"{rate}(_\d+)?$", c.name)]
        for y in JUMPS:
            key = f"bad_{rate}_y{y:+d}".replace("+", "p").replace("-", "m")
            totals[key] = sum(v != "ok" for c, r in chosen for v, s in zip(r["verdicts"], r["steps"]) if s == y)
        totals[f"jumps_{rate}"] = sum(len(r["verdicts"]) for c, r in chosen)
    arrival = np.concatenate([r["arrival"] for r in results])
    arrival = arrival[np.isfinite(arrival)]
    margin = np.concatenate([r["margin"] for r in results])
    common.report("mux_full", {"bad_jumps": bad, "jumps_simulated": sum(len(r["verdicts"]) for r in results),
                               "rotation_ok": rotation_ok, "period_err_ps": max(errors) * 1e12,
                               "arrival_ps_min": arrival.min() * 1e12, "arrival_ps_max": arrival.max() * 1e12,
                               "load_margin_ps": np.nanmin(margin) * 1e12,
                               "pieces": len(cases), **totals, "wall_s": clock.time() - started})
