import re
import sys
from pathlib import Path

import numpy as np

import characterise
import common
import measure
import mismatch

TARGET = 5.0e9
RATIO = 20
TAPS = 10
PHASES = 20
STEP = 1 / (PHASES * TARGET)
MAX_STEP = 1e-12
CYCLES = 2
WINDOW_MARGIN = 1.05
WARMUP = 4e-9
SETTLE = 1e-9
RETUNE_SETTLE = 0.6e-9
RETUNE = 2e-3
FREQUENCY_LIMIT = 5e-3
# the restart from a saved state moves the period by about 0.15 ps, which decays over a nanosecond (seed-free run,
# ss 125 C wire 2: 199.86 and 199.78 ps after 1 ns against 199.71 ps before the restart); a drift of 0.2 ps a window
# moves a step by under 0.01 ps
SETTLED = 1e-3
# a single draw on a starve device or a ring input shifts its stage's local rails, which then settle for over a
# nanosecond (sensitivity run by hand, tt wire 1), so the table's runs settle longer than the seeds'
SENSITIVITY_RETUNES = 3
SENSITIVITY_SETTLE = 2.5e-9
SENSITIVITY_RETUNE_SETTLE = 1.5e-9
# the edge-rate run's copies of the taps: the sharpened copy's gain, for 0.7 of the taps' 20 to 80 % rise time, and
# the slowed copy's source resistance into its own 2 fF and the interpolators, for 1.3 of it; the taps' edges slow
# down near the top, so a gain of 1/0.7 gave 0.64 and 2.4 kOhm gave 1.90 (tt wire 1)
EDGE_GAIN = 1.31
EDGE_RESISTANCE = 1.2e3
EDGE_CAPACITANCE = 2e-15
DRIVEN = {"vdd", "vss", "en", "vctrl", *(f"seg{k}" for k in range(common.SEGMENTS))}
FIXED_GATE = "xbias.fixed_gate"


def top_lines():
    taps = " ".join(f"ph{i}" for i in range(TAPS))
    outputs = " ".join(f"p{j}" for j in range(PHASES))
    return ["Xbias vdd vss en vss vctrl iref vbn vref_lo vref_mid vref_hi bias",
            "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
            f"Xring vbn {common.segment_nets()} {taps} vdd vss ring",
            f"Xphases {taps} {outputs} vdd vss phases",
            *[f"Xmux_input{j} p{j} vdd vss mux_input_load" for j in range(PHASES)]]


def bias_top():
    return top_lines()[:2]


def flattener(run_folder):
    """The deck's cells read once: leaf netlists, the kit's clock buffer, ring, phases and the mux input load."""
    netlist = common.netlist(run_folder, ["bias", "ring_stage", "ring_rails", "interp", "interp_even"])
    kit = common.kit_cells(["INVx2_ASAP7_75t_L"], run_folder, netlist)
    paths = [netlist, common.ROOT / "spice" / "ring.sp", common.ROOT / "spice" / "phases.sp"]
    if kit:
        paths.insert(1, Path(kit.removeprefix(".include ")))
    return mismatch.Flattener(mismatch.read(paths) + "\n" + characterise.MUX_INPUT)


def write_cells(run_folder, name, text):
    path = run_folder / f"{name}.spice"
    path.write_text(text)
    return path


# model check

def model_check(where, run_folder):
    """delvtrand must reach the model: +15 mV on an nmos_lvt and a pmos_lvt must draw the current of 15 mV more gate
    drive, and a draw that the model ignored would read as a design without mismatch."""
    half = where.vdd / 2
    shift = mismatch.SIGMA
    lines = ["delvtrand check", f".include {common.header(where, run_folder)}",
             f"Vd d 0 {where.vdd}", f"Vs s 0 {where.vdd}"]
    for k, (gate, offset) in enumerate([(half, 0.0), (half + shift, 0.0), (half, shift)]):
        lines += [f"Vgn{k} gn{k} 0 {gate:.6g}", f"Vgp{k} gp{k} 0 {where.vdd - gate:.6g}",
                  f"Nn{k} d gn{k} 0 0 nmos_lvt l=20n nfin=2 {mismatch.PARAMETER}={offset:g}",
                  f"Np{k} 0 gp{k} s s pmos_lvt l=20n nfin=2 {mismatch.PARAMETER}={offset:g}"]
    lines += [".control", "op"]
    lines += [f"let in{k} = @nn{k}[ids]" for k in range(3)]
    lines += [f"let ip{k} = @np{k}[ids]" for k in range(3)]
    lines += ["print " + " ".join(f"in{k} ip{k}" for k in range(3)), ".endc", ".end", ""]
    names = [f"{side}{k}" for k in range(3) for side in ("in", "ip")]
    _, values = common.ngspice("\n".join(lines), run_folder, "delvtrand_check", names)
    return judge_model_check(values)


def judge_model_check(values):
    """Current ratios of the drawn and the overdriven device to the plain one, each side."""
    ratios = {}
    for side in ("in", "ip"):
        plain, driven, drawn = (abs(values[f"{side}{k}"]) for k in range(3))
        if not plain > 0:
            raise common.BenchError(f"delvtrand check: no current in the plain {side[1]}mos")
        if not driven > 1.05 * plain:
            raise common.BenchError(f"delvtrand check: 15 mV more gate drive moved the {side[1]}mos current by "
                                    f"{driven / plain - 1:+.3f} only")
        if abs(drawn / driven - 1) > 0.01:
            raise common.BenchError(f"delvtrand check: +15 mV draw gives {drawn / plain:.3f} of the plain "
                                    f"{side[1]}mos current, 15 mV more drive {driven / plain:.3f}")
        ratios[side] = drawn / plain
    return ratios


# decks

def bias_state(where, run_folder, flat, offsets, vctrl, name):
    """Node voltages of the bias cell at its operating point with the given draws."""
    text, _ = flat.expand(bias_top(), offsets)
    cells = write_cells(run_folder, f"{name}_cells", text)
    deck = "\n".join([f"steps bias {name}", f".include {common.header(where, run_folder)}", f".include {cells}",
                      "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en vss {vdd}", f"Vctrl vctrl 0 {vctrl:.6g}",
                      ".options method=trap", ".control", "op", "print all", ".endc", ".end", ""])
    log, _ = common.ngspice(deck, run_folder, name)
    nodes = characterise.node_voltages(log)
    if FIXED_GATE not in nodes:
        raise common.BenchError(f"{name}: the bias cell's operating point has no {FIXED_GATE}")
    return {node: value for node, value in nodes.items() if node.startswith("xbias.") or node in
            ("vbn", "vbp", "iref", "vref_lo", "vref_mid", "vref_hi")}


def saved_state(path):
    """Node voltages that ngspice's wrnodev wrote."""
    try:
        return measure.saved_state(path.read_text(errors="replace"))[1]
    except (OSError, measure.MeasureError) as error:
        raise common.BenchError(f"saved state {path}: {error}") from None


def start_lines(state, bias):
    """.ic lines from a saved state, driven nodes left out, with the nodes of bias in place of the state's."""
    values = {name: value for name, value in state.items() if name not in DRIVEN}
    values.update(bias)
    return [f".ic v({name})={value:.9g}" for name, value in values.items()]


def deck(where, run_folder, name, cells, band, vctrl, stop, record, starts=None, probe=None):
    """One transient of the flattened deck at (band, vctrl): from a supply ramp when starts is None, else from the
    .ic lines starts. It records every output phase from record on, and nodes probe0 to probe9 as well when probe
    names them, and saves the state at stop."""
    vdd = where.vdd
    supply = f"Vdd vdd 0 pwl(0 0 200p {vdd})" if starts is None else "Vdd vdd 0 {vdd}"
    lines = [f"steps bench {name}", f".include {common.header(where, run_folder)}", f".include {cells}",
             supply, "Vss vss 0 0", "Ven en vss {vdd}", f"Vctrl vctrl 0 {vctrl:.9g}"]
    lines += common.segment_sources(band, vdd)
    lines += [".ic v(ph0)=0 v(ph5)=0.3"] if starts is None else []
    lines += starts or []
    # a run from a saved state starts from an operating point with every saved node held: from uic the devices'
    # own charges started against a supply of 0 V, which dropped the shared rails' common mode by 0.26 V and the
    # first period by 22 ps (tt wire 1)
    start = " uic" if starts is None else ""
    lines += [common.OPTIONS, f".tran 1p {stop:.6g} {record:.6g} {MAX_STEP:g}{start}", ".control", "run",
              f"wrdata {name}.data " + " ".join(f"v(p{j})" for j in range(PHASES)), f"wrnodev {name}.ic"]
    lines += [f"wrdata {name}_probe.data " + " ".join(f"v({probe}{i})" for i in range(TAPS))] if probe else []
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# measurement

def output_edges(time, waves, level):
    return [measure.crossings(time, waves[f"p{j}"], level, "rise") for j in range(PHASES)]


def cycle_steps(edges, start, stop, cycles=CYCLES, settled=SETTLED):
    """Steps p[j+1] - p[j] (s) in each whole cycle of p0 inside start to stop, p[20] being p0 one period later; every
    phase must rise once a cycle, every step be positive and every phase's period hold within settled of the mean."""
    if len(edges) != PHASES:
        raise measure.MeasureError(f"steps need {PHASES} edge lists")
    inside = [np.asarray(edge, float)[(edge >= start) & (edge < stop)] for edge in edges]
    anchors = inside[0]
    if anchors.size < cycles + 1:
        raise measure.MeasureError(f"p0 rises {anchors.size} times between {start:g} and {stop:g} s: "
                                   f"fewer than {cycles} whole cycles")
    rises = np.empty((anchors.size - 1, PHASES + 1))
    for k, (first, last) in enumerate(zip(anchors[:-1], anchors[1:])):
        rises[k, 0], rises[k, PHASES] = first, last
        for j in range(1, PHASES):
            found = inside[j][(inside[j] >= first) & (inside[j] < last)]
            if found.size != 1:
                raise measure.MeasureError(f"p{j} rises {found.size} times in cycle {k} of p0")
            rises[k, j] = found[0]
    steps = np.diff(rises, axis=1)
    if np.any(steps <= 0):
        k, j = np.argwhere(steps <= 0)[0]
        raise measure.MeasureError(f"step {j} of cycle {k} is {steps[k, j] * 1e12:.3f} ps: phases out of order")
    periods = [np.diff(edge) for edge in inside if edge.size >= 2]
    mean = float(np.mean(np.concatenate(periods)))
    spread = max(float(np.ptp(period)) for period in periods)
    if spread > settled * mean:
        raise measure.MeasureError(f"periods vary by {spread * 1e12:.3f} ps within the window: not settled")
    return steps, mean


def rise_time(time, wave, start, stop):
    """Mean 20 to 80 % rise time (s) of wave's rising edges inside start to stop, the levels taken from the wave's
    own swing there: the taps swing between the ring's starved rails, not the supplies."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= start) & (time <= stop)
    if time.shape != wave.shape or inside.sum() < 2 or not np.all(np.isfinite(wave[inside])):
        raise measure.MeasureError("rise time needs a finite wave with samples inside the window")
    low, high = float(wave[inside].min()), float(wave[inside].max())
    if not high - low > 0:
        raise measure.MeasureError("rise time: the wave does not move inside the window")
    lower = measure.crossings(time[inside], wave[inside], low + 0.2 * (high - low), "rise")
    upper = measure.crossings(time[inside], wave[inside], low + 0.8 * (high - low), "rise")
    rises = []
    for k, begin in enumerate(lower):
        end = upper[upper > begin]
        if end.size and (k + 1 == lower.size or end[0] < lower[k + 1]):
            rises.append(end[0] - begin)
    if not rises:
        raise measure.MeasureError("rise time: no whole rising edge inside the window")
    return float(np.mean(rises))


def window_frequency(edges, start, stop):
    """Mean frequency (Hz) of p0 over the whole periods inside start to stop."""
    edges = np.asarray(edges, float)
    return measure.frequency_of_edges(edges[(edges >= start) & (edges < stop)])


def read_run(run_folder, name, vdd, start, stop):
    """p0's frequency and the output phases' rising edges of one run."""
    try:
        time, waves = measure.read_wrdata(run_folder / f"{name}.data", [f"p{j}" for j in range(PHASES)])
        edges = output_edges(time, waves, vdd / 2)
        return window_frequency(edges[0], start, stop), edges
    except measure.MeasureError as error:
        raise common.BenchError(f"{name}: {error}") from None


def retuned(vctrl, frequency, gain, target=TARGET):
    """Control voltage that moves frequency onto target at gain (Hz/V)."""
    if not (np.isfinite(gain) and gain > 0):
        raise common.BenchError(f"ring gain {gain:g} Hz/V is not positive")
    return vctrl + (target - frequency) / gain


def step_errors(steps, step=STEP):
    """Largest |step - T/20| (s) of each row of steps, and the index of its step."""
    steps = np.atleast_2d(np.asarray(steps, float))
    if steps.shape[-1] != PHASES or steps.size == 0 or not np.all(np.isfinite(steps)):
        raise measure.MeasureError(f"step errors need rows of {PHASES} finite steps")
    errors = np.abs(steps - step)
    return errors.max(axis=1), errors.argmax(axis=1)


def random_sigma(seeded, nominal):
    """Spread (s) of the seeds' steps about the seed-free ones: the rms over the steps of each step's standard
    deviation over the seeds."""
    seeded, nominal = np.asarray(seeded, float), np.asarray(nominal, float)
    if seeded.ndim != 2 or seeded.shape[0] < 2 or seeded.shape[1:] != nominal.shape:
        raise measure.MeasureError("the random spread needs two seeds or more with a step each")
    return float(np.sqrt(np.mean(np.var(seeded - nominal, axis=0, ddof=1))))


def even_odd(steps, step=STEP):
    """Mean error (s) of the even steps (p[2i] to p[2i+1]) and of the odd ones."""
    steps = np.asarray(steps, float)
    if steps.shape != (PHASES,) or not np.all(np.isfinite(steps)):
        raise measure.MeasureError(f"even and odd errors need {PHASES} finite steps")
    return float(np.mean(steps[0::2]) - step), float(np.mean(steps[1::2]) - step)


def even_odd_error(steps, step=STEP):
    """Systematic mismatch (s) of the even and odd outputs: the larger of |even error| and |odd error|. An odd output
    that comes late lengthens every even step and shortens every odd one, so the two errors are equal and opposite
    at exactly 5.0 GHz, and the larger one also holds what is left of the frequency error."""
    even, odd = even_odd(steps, step)
    return max(abs(even), abs(odd))


class Result:
    def __init__(self, steps, frequency, vctrl, runs):
        self.steps, self.frequency, self.vctrl, self.runs = steps, frequency, vctrl, runs
        self.name, self.span = None, None

    @property
    def error(self):
        return self.frequency / TARGET - 1


class Setting:
    """One point's lock setting, the deck's cells and the seed-free state that every mismatch run starts from."""

    def __init__(self, where, run_folder):
        self.where, self.run_folder = where, run_folder
        model_check(where, run_folder)
        pump = characterise.pump(where, run_folder)
        taps = (pump["vref_lo"], pump["vref_mid"], pump["vref_hi"])
        self.band, self.vlock, self.kvco, _ = characterise.lock_setting(where, run_folder, taps, TARGET, RATIO)
        self.flat = flattener(run_folder)
        self.window = (CYCLES + 1) / TARGET * WINDOW_MARGIN
        self.state, self.vctrl = None, self.vlock
        self.top, self.probe = top_lines(), None

    def draws(self, offsets):
        """Offsets by transistor path, drawn once in deck order."""
        _, devices = self.flat.expand(self.top, offsets)
        return {device.path: device.offset for device in devices}

    def nominal(self, retunes=1, settle=SETTLE, retune_settle=RETUNE_SETTLE):
        """The seed-free state from a supply ramp, then the seed-free steps from that state with the same settling as
        every mismatch run, so that a draw's change is not mixed with the state's own settling."""
        cold = self.run("cold", mismatch.nominal, retunes)
        self.vctrl = cold.vctrl
        return self.run("nominal", mismatch.nominal, retunes, settle, retune_settle)

    def run(self, name, offsets, retunes=1, settle=SETTLE, retune_settle=RETUNE_SETTLE):
        """Steps at the control voltage of TARGET with the given draws: from a supply ramp while there is no
        seed-free state, else from it. A run more than RETUNE off is retuned and continued from its own end, up to
        retunes times, with the lock setting's gain and then the secant of the last two runs."""
        where, run_folder = self.where, self.run_folder
        table = self.draws(offsets)
        offsets = lambda path, count: table[path]  # noqa: E731
        text, _ = self.flat.expand(self.top, offsets)
        cells = write_cells(run_folder, f"{name}_cells", text)
        bias = bias_state(where, run_folder, self.flat, offsets, self.vctrl, f"{name}_bias")
        if self.state is None:
            starts, length = None, WARMUP + self.window
        else:
            # only the filtered gate is taken from the draws' own operating point: the other bias nodes settle
            # within the run, whereas presetting them too disturbed the seed-free restart by 0.15 ps a period at ss
            # wire 2 after 1 ns
            starts = start_lines(self.state, {FIXED_GATE: bias[FIXED_GATE]})
            length = settle + self.window
        vctrl, previous = self.vctrl, None
        for attempt in range(retunes + 1):
            run_name = f"{name}_{attempt}"
            text = deck(where, run_folder, run_name, cells, self.band, vctrl, length, length - self.window, starts,
                        self.probe)
            if starts is None:
                # the fixed share's filtered gate starts at its own operating point, because its filter settles in
                # tens of microseconds
                text = text.replace("\n.options", f"\n.ic v({FIXED_GATE})={bias[FIXED_GATE]:.9g}\n.options", 1)
            common.ngspice(text, run_folder, run_name)
            frequency, edges = read_run(run_folder, run_name, where.vdd, length - self.window, length)
            if abs(frequency / TARGET - 1) <= RETUNE or attempt == retunes:
                break
            gain = self.kvco
            if previous is not None and frequency != previous[1]:
                gain = (frequency - previous[1]) / (vctrl - previous[0])
                gain = gain if gain > 0 else self.kvco
            previous = (vctrl, frequency)
            vctrl = retuned(vctrl, frequency, gain)
            starts, length = start_lines(saved_state(run_folder / f"{run_name}.ic"), {}), retune_settle + self.window
        if abs(frequency / TARGET - 1) > FREQUENCY_LIMIT:
            raise common.BenchError(f"{name}: {frequency / 1e9:.5f} GHz after {attempt} retuning, "
                                    f"{(frequency / TARGET - 1) * 1e6:+.0f} ppm off")
        try:
            steps, _ = cycle_steps(edges, length - self.window, length)
        except measure.MeasureError as error:
            raise common.BenchError(f"{name}: {error}") from None
        if self.state is None:
            self.state = saved_state(run_folder / f"{run_name}.ic")
        result = Result(steps.mean(axis=0), frequency, vctrl, attempt + 1)
        result.name, result.span = run_name, (length - self.window, length)
        return result


def seed_figures(nominal, seeds, failures):
    """Figures of the seed-free run and the seeds; step_err_ps only when every seed gave its steps."""
    free_error, free_index = step_errors(nominal.steps)
    even, odd = even_odd(nominal.steps)
    figures = {"systematic_err_ps": float(free_error[0]) * 1e12, "systematic_step": int(free_index[0]),
               "even_err_ps": even * 1e12, "odd_err_ps": odd * 1e12,
               "even_odd_err_ps": even_odd_error(nominal.steps) * 1e12}
    figures.update({f"nominal_step{j}_ps": float(step) * 1e12 for j, step in enumerate(nominal.steps)})
    figures["seeds_failed"] = len(failures)
    results = [nominal, *seeds.values()]
    figures["freq_err_ppm"] = max(abs(result.error) for result in results) * 1e6
    figures["retuned_runs"] = sum(result.runs > 1 for result in results)
    if seeds:
        order = list(seeds)
        errors, indices = step_errors([seeds[seed].steps for seed in order])
        worst = int(np.argmax(errors))
        figures.update({"passing_err_ps": float(errors[worst]) * 1e12, "worst_seed": order[worst],
                        "worst_step": int(indices[worst])})
        if len(seeds) >= 2:
            figures["random_sigma_ps"] = random_sigma([seeds[seed].steps for seed in order], nominal.steps) * 1e12
        if not failures:
            figures = {"step_err_ps": figures.pop("passing_err_ps"), **figures}
    return figures


def run():
    where = common.point()
    run_folder = common.folder("steps", where)
    cpu = {}
    before = common.cpu_seconds()
    setting = Setting(where, run_folder)
    cpu["lock_cpu_s"] = common.cpu_seconds() - before

    before = common.cpu_seconds()
    nominal = setting.nominal()
    cpu["nominal_cpu_s"] = common.cpu_seconds() - before

    before = common.cpu_seconds()
    seeds, failures = {}, {}
    for seed in mismatch.SEEDS:
        try:
            seeds[seed] = setting.run(f"seed{seed}", mismatch.seeded(seed))
        except common.BenchError as error:
            failures[seed] = str(error)
    cpu["seeds_cpu_s"] = common.cpu_seconds() - before

    try:
        figures = seed_figures(nominal, seeds, failures)
    except measure.MeasureError as error:
        raise common.BenchError(str(error)) from None
    figures.update({"band": setting.band, "vlock_v": setting.vlock, "vctrl_v": setting.vctrl,
                    "kvco_ghz_per_v": setting.kvco / 1e9, **cpu})
    common.report("steps", figures)
    if failures:
        for seed, reason in failures.items():
            print(f"seed {seed}: {reason}", file=sys.stderr)
        raise common.BenchError(f"{len(failures)} of {len(mismatch.SEEDS)} seeds gave no steps")


# seed-free run alone

def free_figures(nominal):
    """Figures of the seed-free run: its step errors and each step."""
    free_error, free_index = step_errors(nominal.steps)
    even, odd = even_odd(nominal.steps)
    figures = {"even_odd_err_ps": even_odd_error(nominal.steps) * 1e12, "even_err_ps": even * 1e12,
               "odd_err_ps": odd * 1e12, "systematic_err_ps": float(free_error[0]) * 1e12,
               "systematic_step": int(free_index[0]), "freq_err_ppm": abs(nominal.error) * 1e6}
    figures.update({f"nominal_step{j}_ps": float(step) * 1e12 for j, step in enumerate(nominal.steps)})
    return figures


def run_free():
    """The steps bench's seed-free run alone, for sizing by hand."""
    where = common.point()
    setting = Setting(where, common.folder("steps_free", where))
    try:
        figures = free_figures(setting.nominal())
    except measure.MeasureError as error:
        raise common.BenchError(str(error)) from None
    figures.update({"band": setting.band, "vctrl_v": setting.vctrl})
    common.report("steps_free", figures)


# tap edge rate

def shaped_top(shaping):
    """The deck's top with the interpolators that are measured driven from copies of the taps (nodes in0 to in9,
    shaped by the lines that shaping gives for tap i), and a second set of interpolators with its own mux inputs left
    on the taps, so that the ring keeps its load."""
    taps = " ".join(f"ph{i}" for i in range(TAPS))
    inputs = " ".join(f"in{i}" for i in range(TAPS))
    spare = " ".join(f"spare{j}" for j in range(PHASES))
    lines = [line.replace(f"Xphases {taps} ", f"Xphases {inputs} ") for line in top_lines()]
    if lines == top_lines():
        raise common.BenchError("the deck's top has no phases instance on the taps")
    lines += [f"Xspare {taps} {spare} vdd vss phases"]
    lines += [f"Xspare_input{j} spare{j} vdd vss mux_input_load" for j in range(PHASES)]
    return lines + [line for i in range(TAPS) for line in shaping(i)]


def copied(i):
    return [f"Ecopy{i} in{i} 0 ph{i} 0 1"]


def sharpened(low, high, gain=EDGE_GAIN):
    """Copies of the taps with gain about mid-swing, held within the taps' own swing low to high."""
    middle = (low + high) / 2
    return lambda i: [f"Bcopy{i} in{i} 0 v = max({low:.6g}, min({high:.6g}, "
                      f"{middle:.6g} + {gain:.6g} * (v(ph{i}) - {middle:.6g})))"]


def slowed(resistance=EDGE_RESISTANCE, capacitance=EDGE_CAPACITANCE):
    """Copies of the taps behind a resistance into a capacitance and the interpolators' inputs."""
    return lambda i: [f"Ecopy{i} source{i} 0 ph{i} 0 1", f"Rcopy{i} source{i} in{i} {resistance:.6g}",
                      f"Ccopy{i} in{i} 0 {capacitance:.6g}"]


def input_waves(run_folder, result):
    """Time and the interpolator inputs' waves of a run's window."""
    names = [f"in{i}" for i in range(TAPS)]
    try:
        return measure.read_wrdata(run_folder / f"{result.name}_probe.data", names)
    except measure.MeasureError as error:
        raise common.BenchError(f"{result.name}: {error}") from None


def input_rise(time, waves, span):
    """Mean 20 to 80 % rise time (s) of the interpolator inputs over span."""
    try:
        return float(np.mean([rise_time(time, waves[f"in{i}"], *span) for i in range(TAPS)]))
    except (KeyError, measure.MeasureError) as error:
        raise common.BenchError(f"interpolator inputs: {error}") from None


def run_edges():
    """Seed-free runs with the interpolators driven from copies of the taps: plain, sharpened and slowed, each
    retuned to 5.0 GHz from the seed-free lock point, with the copies' rise time beside the even and odd errors."""
    where = common.point()
    run_folder = common.folder("steps_edges", where)
    setting = Setting(where, run_folder)
    setting.probe = "in"
    figures, rows, plain = {}, [], None
    for label in ("plain", "fast", "slow"):
        if label == "plain":
            shaping = copied
        elif plain is None:
            rows.append((label, None, None, None, None, "no plain run to scale from"))
            continue
        else:
            shaping = sharpened(*plain[1]) if label == "fast" else slowed()
        setting.top, setting.state, setting.vctrl = shaped_top(shaping), None, setting.vlock
        try:
            nominal = setting.nominal(SENSITIVITY_RETUNES, SENSITIVITY_SETTLE, SENSITIVITY_RETUNE_SETTLE)
            time, waves = input_waves(run_folder, nominal)
            rise = input_rise(time, waves, nominal.span)
            even, odd = even_odd(nominal.steps)
            error = even_odd_error(nominal.steps)
        except (common.BenchError, measure.MeasureError) as failure:
            rows.append((label, None, None, None, None, str(failure)))
            continue
        if label == "plain":
            inside = (time >= nominal.span[0]) & (time <= nominal.span[1])
            swing = [waves[f"in{i}"][inside] for i in range(TAPS)]
            plain = (rise, (float(np.mean([wave.min() for wave in swing])),
                            float(np.mean([wave.max() for wave in swing]))))
        rows.append((label, rise, even, odd, error, f"vctrl {setting.vctrl:.4f} V, {nominal.runs} runs, "
                     f"{nominal.error * 1e6:+.0f} ppm"))
        figures.update({f"rise_{label}_ps": rise * 1e12, f"even_odd_err_{label}_ps": error * 1e12,
                        f"even_err_{label}_ps": even * 1e12, f"odd_err_{label}_ps": odd * 1e12})
        if plain and label != "plain":
            figures[f"rise_ratio_{label}"] = rise / plain[0]
    print(f"{'inputs':>8} {'rise (ps)':>10} {'even (ps)':>10} {'odd (ps)':>9} {'even_odd (ps)':>14}  run")
    for label, rise, even, odd, error, note in rows:
        if rise is None:
            print(f"{label:>8} {'failed':>10}  {note}")
            continue
        print(f"{label:>8} {rise * 1e12:10.3f} {even * 1e12:+10.3f} {odd * 1e12:+9.3f} {error * 1e12:14.3f}  {note}")
    figures["shapes_failed"] = sum(row[1] is None for row in rows)
    common.report("steps_edges", figures)
    if figures["shapes_failed"]:
        raise common.BenchError(f"{figures['shapes_failed']} of {len(rows)} input shapes gave no steps")


# one-device sensitivity

def positions(paths):
    """Transistor paths of one ring stage, the ring's rails, one clock buffer, one even and one odd interpolator, one
    mux input and the bias cell."""
    groups = (r"xring\.xstage0\.", r"xring\.xrails\.", r"xring\.xbuffer0\.", r"xphases\.xp0\.", r"xphases\.xp1\.",
              r"xmux_input0\.", r"xbias\.")
    chosen = [path for group in groups for path in paths if re.match(group, path)]
    if not chosen:
        raise common.BenchError("no transistor at any sensitivity position")
    return chosen


def run_sensitivity():
    """Change of every step for +SIGMA / sqrt(m) of delvtrand on one transistor at a time, at the control voltage of
    5.0 GHz, against the seed-free run; up to three retunings each."""
    where = common.point()
    run_folder = common.folder("steps_sensitivity", where)
    setting = Setting(where, run_folder)
    nominal = setting.nominal(SENSITIVITY_RETUNES, SENSITIVITY_SETTLE, SENSITIVITY_RETUNE_SETTLE)
    table = setting.draws(mismatch.nominal)
    rows, figures = [], {}
    for path in positions(list(table)):
        name = "s_" + re.sub(r"\W", "_", path)
        try:
            result = setting.run(name, mismatch.single(path), SENSITIVITY_RETUNES, SENSITIVITY_SETTLE,
                                 SENSITIVITY_RETUNE_SETTLE)
        except common.BenchError as error:
            rows.append((path, None, None, str(error)))
            continue
        change = result.steps - nominal.steps
        index = int(np.argmax(np.abs(change)))
        rows.append((path, float(change[index]), index, f"{result.runs} runs, {result.error * 1e6:+.0f} ppm, "
                     f"vctrl {(result.vctrl - setting.vctrl) * 1e3:+.1f} mV"))
        figures[f"sens_{re.sub(r'[^a-z0-9]+', '_', path)}_ps"] = abs(change[index]) * 1e12
    print(f"{'transistor':34} {'largest change (ps)':>20} {'step':>5}  run")
    for path, change, index, note in rows:
        shown = f"{change * 1e12:+20.3f} {index:5d}" if change is not None else f"{'failed':>20} {'-':>5}"
        print(f"{path:34} {shown}  {note}")
    even, odd = even_odd(nominal.steps)
    figures.update({"systematic_err_ps": float(step_errors(nominal.steps)[0][0]) * 1e12, "even_err_ps": even * 1e12,
                    "odd_err_ps": odd * 1e12, "even_odd_err_ps": even_odd_error(nominal.steps) * 1e12,
                    "positions_failed": sum(change is None for _, change, _, _ in rows)})
    common.report("steps_sensitivity", figures)
