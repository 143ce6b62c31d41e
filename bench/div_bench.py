import math

import numpy as np

import characterise
import common
import measure

DRIVER = "INVx2_ASAP7_75t_L"
SOURCE = "INVx1_ASAP7_75t_L"
SEQUENCE = ((20, 2), (11, 2), (10, 3))
LOW_FRACTION = 55 / 170
RESET = 400e-12
TRIALS = 2
CEILING = 1.6
UNKNOWN_RING_BASE = 7e9


class CountError(measure.MeasureError):
    pass


def edge_counts(clock_rises, fb_rises):
    """Clock rising edges in each whole fb period [fb_k, fb_k+1)."""
    clock_rises, fb_rises = np.asarray(clock_rises, float), np.asarray(fb_rises, float)
    if fb_rises.size < 2:
        raise CountError(f"{fb_rises.size} fb rising edges: no whole fb period")
    if np.any(np.diff(fb_rises) <= 0) or np.any(np.diff(clock_rises) <= 0):
        raise CountError("edge times must increase")
    return np.diff(np.searchsorted(clock_rises, fb_rises, side="left"))


def counts_match(counts, wanted):
    """True when the fb periods hold exactly the wanted clock counts, in order; a missing period fails."""
    counts = np.asarray(counts, int)
    if counts.size < len(wanted):
        raise CountError(f"{counts.size} fb periods, {len(wanted)} needed")
    return bool(np.array_equal(counts[:len(wanted)], wanted))


def highest_passing(trials):
    """The highest rate that passed below every rate that failed, from (rate, passed) pairs in any order."""
    trials = sorted((float(rate), bool(passed)) for rate, passed in trials)
    if not trials:
        raise CountError("no trials")
    failed = [rate for rate, passed in trials if not passed]
    ceiling = min(failed) if failed else math.inf
    below = [rate for rate, passed in trials if passed and rate < ceiling]
    if not below:
        raise CountError(f"no rate passed below {ceiling:g} Hz")
    return max(below)


def high_times(rises, falls):
    """Width of each high pulse that starts at a rise and ends at the next fall."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    index = np.searchsorted(falls, rises, side="right")
    keep = index < falls.size
    if not np.any(keep):
        raise CountError("no high pulse ends inside the run")
    return falls[index[keep]] - rises[keep]


def clocks_after(clock_rises, starts, events):
    """Clock rising edges after each start up to the first event that follows it."""
    clock_rises, starts, events = (np.asarray(a, float) for a in (clock_rises, starts, events))
    index = np.searchsorted(events, starts, side="right")
    keep = index < events.size
    if not np.any(keep):
        raise CountError("no event follows a start")
    ends = events[index[keep]]
    return np.searchsorted(clock_rises, ends, side="left") - np.searchsorted(clock_rises, starts[keep], side="right")


def bits(ratio):
    return [(ratio >> k) & 1 for k in range(4, -1, -1)]


def schedule():
    """Clock edges at which each ratio after the first is set, and the run's length in clock periods.

    Edges count from 0 at the first clock edge after reset, which starts the first state one edge later.
    Each switch lands just after the second state starts, two edges clear of any counter edge and long
    before the compare that ends the cycle."""
    switches, edge = [], 1
    for ratio, periods in SEQUENCE:
        if edge > 1:
            switches.append(edge + 2.15)
        edge += ratio * periods
    return switches, edge + 3


def expected():
    return [ratio for ratio, periods in SEQUENCE for _ in range(periods)]


def deck(where, run_folder, rate, steps_per_period=30):
    period = 1 / rate
    switches, clocks = schedule()
    stop = RESET + clocks * period
    cells = common.netlist(run_folder, ["div"])

    # the supply ramps up under reset with uic, because the operating point of the floating tspc stack
    # nodes is singular at -40 C
    lines = [f"divider at {rate / 1e9:.4g} GHz", f".include {common.header(where, run_folder)}", f".include {cells}",
             common.kit_cells([DRIVER, SOURCE], run_folder, cells), "Vdd vdd 0 PWL(0 0 100p {vdd})", "Vss vss 0 0"]

    # clock with the low time of a +3 jump, through two kit inverters
    edge = 0.12 * period
    high = (1 - LOW_FRACTION) * period - edge
    lines.append(f"Vclock clock_source 0 PULSE(0 {{vdd}} {RESET:.6g} {edge:.6g} {edge:.6g} {high:.6g} {period:.6g})")
    lines.append(f"Xclock vss vdd clock_source clock_b {SOURCE}")
    lines.append(f"Xdrive vss vdd clock_b clk {DRIVER}")
    lines.append(f"Vreset reset_source 0 PWL(0 0 {RESET - 150e-12:.6g} 0 {RESET - 130e-12:.6g} {{vdd}})")
    lines.append(f"Xreset vss vdd reset_source rst {SOURCE}")

    # ratio bits, switched early in a state and clear of every counter edge
    ratios = [ratio for ratio, _ in SEQUENCE]
    for index, name in enumerate(("n4", "n3", "n2", "n1", "n0")):
        levels = [bits(ratio)[index] for ratio in ratios]
        points = [f"0 {{{levels[0]}*vdd}}"]
        for before, after, edge in zip(levels, levels[1:], switches):
            at = RESET + edge * period
            points += [f"{at:.6g} {{{before}*vdd}}", f"{at + 15e-12:.6g} {{{after}*vdd}}"]
        lines.append(f"V{name} {name} 0 PWL({' '.join(points)})")

    lines.append("Xdiv clk n4 n3 n2 n1 n0 rst fb load vdd vss div")
    lines.append(f"Xfb_next vss vdd fb fb_next {SOURCE}")
    lines.append(f"Xload_next vss vdd load load_next {SOURCE}")
    step = period / steps_per_period
    lines += [common.OPTIONS, f".tran {period / 100:.4g} {stop:.6g} 0 {step:.4g} uic", ".control", "run",
              "wrdata waves.txt v(clk) v(fb) v(load)", ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def analyse(time, waves, vdd):
    """Whether fb counted the expected clock edges, and its high time and load position when it did."""
    half = vdd / 2
    clock = measure.crossings(time, waves["clk"], half, "rise")
    clock_falls = measure.crossings(time, waves["clk"], half, "fall")
    fb = measure.crossings(time, waves["fb"], half, "rise")
    fb_falls = measure.crossings(time, waves["fb"], half, "fall")
    load = measure.crossings(time, waves["load"], half, "rise")
    try:
        counts = edge_counts(clock, fb)
        passed = counts_match(counts, expected())
    except CountError:
        counts, passed = np.array([], int), False
    result = {"passed": passed, "counts": counts.tolist()}
    if passed:
        result["fb_high"] = float(np.min(high_times(fb, fb_falls)))
        result["load_clocks"] = sorted(set(clocks_after(clock, fb, load).tolist()))
        result["clock_low"] = float(np.min(high_times(clock_falls, clock)))
    return result


def trial(where, run_folder, rate):
    # at 11.2 GHz with doubled wire loads at ff -40 C the clock source's kit inverter collapsed the time step at a
    # maximum step of a thirtieth of the period, and a sixtieth ran through (by hand), so that is the second start
    name = f"div_{rate / 1e9:.4f}"
    failures = []
    for steps in (30, 60):
        try:
            common.ngspice(deck(where, run_folder, rate, steps), run_folder, name)
            break
        except common.BenchError as error:
            failures.append(str(error))
    else:
        raise common.BenchError(f"{name}: no start ran through: " + "; ".join(failures))
    time, waves = measure.read_wrdata(run_folder / "waves.txt", ["clk", "fb", "load"])
    return dict(analyse(time, waves, where.vdd), rate=rate)


def search(where, run_folder, base):
    """base first, then a bisection in log rate above it when it passes, or below it when it fails.

    The bracket's far end is never run. Above the base it counts as failing, so the figure can only err
    low, and below the base a run of failures leaves no passing rate and fails the bench."""
    trials = [trial(where, run_folder, base)]
    low, high = (base, CEILING * base) if trials[0]["passed"] else (base / CEILING, base)
    for _ in range(TRIALS):
        middle = math.sqrt(low * high)
        trials.append(trial(where, run_folder, middle))
        if trials[-1]["passed"]:
            low = middle
        else:
            high = middle
    return trials


def run():
    where = common.point()
    run_folder = common.folder("div", where)
    try:
        top, missing = characterise.top_frequency(where, run_folder), None
    except common.BenchError as error:
        top, missing = None, error
    required = top / 0.85 if top else UNKNOWN_RING_BASE

    try:
        trials = search(where, run_folder, required)
        best = highest_passing([(t["rate"], t["passed"]) for t in trials])
    except measure.MeasureError as error:
        raise common.BenchError(str(error)) from None
    chosen = next(t for t in trials if t["rate"] == best)

    # fb and load leave through different gate depths, so near the top rate the clock count between them
    # at the pins drops; their position is read at the rate the ring can reach
    placed = trials[0] if trials[0]["passed"] else chosen
    figures = {"max_rate_ghz": best / 1e9, "fb_high_ps": chosen["fb_high"] * 1e12,
               "clk_low_ps": chosen["clock_low"] * 1e12, "load_clocks_min": min(placed["load_clocks"]),
               "load_clocks_max": max(placed["load_clocks"]), "load_rate_ghz": placed["rate"] / 1e9,
               "trials": len(trials)}
    if missing:
        common.report("div", figures)
        raise missing
    figures["ring_top_ghz"] = top / 1e9
    figures["margin"] = best / required
    common.report("div", figures)
