import math
import re
import sys

import numpy as np

import characterise
import common
import measure
import ring_bench

sys.path.insert(0, str(common.ROOT))
from loopmodel import calibration, linear, noise  # noqa: E402

REF_HZ = 250e6
RATIO = 20
TARGET = RATIO * REF_HZ
PHASES = 10
NOTE = ("note: random jitter is an estimate from .noise at the ring's held cycle points, the bias chain and the pump at "
        "their operating points, the impulse sensitivity from charge kicks and R1's thermal noise, through the "
        "calibrated loop model; ngspice's transient is noiseless")

# kicks: one every KICK_SPACING cycles on ph0, read SETTLE_CYCLES after it, their charge alternating in sign. The ring
# runs at its final period 1.7 ns after the supply ramp at tt, so the quiet cycles before the kicks start at 2 ns. By
# hand at tt wire 1 with kicks of one sign, 0.2 fC gave 1.97 times the rms shift of 0.1 fC (1.8 to 2.4 times by
# phase): a second-order delay of about +27 fs at 0.1 fC against shifts of 40 to 390 fs
KICKS = 20
KICK_SPACING = 3
SETTLE_CYCLES = 2
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 1e-12
QUIET_START = 2e-9
QUIET_CYCLES = 4
STEP = 1e-12

# held cycle points for .noise, and its frequencies; the top one stands for the white floor
HELD_POINTS = 8
NOISE_SWEEP = "dec 2 1e3 1e9"
ISF_NODES = PHASES
BENCH_DEVICES = {"npump_diode"}


# ISF extraction

def kick_shifts(edges, kicks, period, settle=SETTLE_CYCLES):
    """Edge delay (s) caused by each kick and the kick's phase in the cycle of tap 0 (0 to 1).

    edges holds the rising edges of each tap from a quiet stretch before the first kick on; period is a first guess.
    Every edge but those within the settling after a kick is fitted at once as tap offset + n T + n^2 D + the shifts
    of the kicks before it, so the undisturbed period T and its slow drift D come from the same run. The kicks'
    charge must alternate in sign: a mean shift of one sign in every kick reads the same as a longer period."""
    edges = [np.asarray(tap, float) for tap in edges]
    kicks = np.asarray(kicks, float)
    if len(edges) < 1 or kicks.size < 2 or not period > 0:
        raise measure.MeasureError("kick shifts need edge lists, two kicks or more and a period")
    if np.any(np.diff(kicks) <= (settle + 1) * period):
        raise measure.MeasureError("kicks are closer together than their settling and a cycle")
    rows, times = [], []
    for tap, tap_edges in enumerate(edges):
        if tap_edges.size < 2 or tap_edges[0] >= kicks[0] or tap_edges[-1] <= kicks[-1] + settle * period:
            raise measure.MeasureError(f"tap {tap} has no edges before the first kick or after the last")
        cycles = np.rint((tap_edges - tap_edges[0]) / period)
        for n, t in zip(cycles, tap_edges):
            since = t - kicks
            if np.any((since >= 0) & (since < settle * period)):
                continue
            row = np.zeros(len(edges) + 2 + kicks.size)
            row[tap], row[len(edges)], row[len(edges) + 1] = 1.0, n, n * n
            row[len(edges) + 2:] = since >= 0
            rows.append(row)
            times.append(t)
    design, times = np.array(rows), np.array(times)
    if design.shape[0] < 2 * design.shape[1]:
        raise measure.MeasureError(f"only {design.shape[0]} settled edges for {design.shape[1]} unknowns")
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    fitted = solution[len(edges)]
    if abs(fitted / period - 1) > 0.05:
        raise measure.MeasureError(f"the fitted period {fitted * 1e12:.2f} ps is far from {period * 1e12:.2f} ps")
    residual = np.max(np.abs(design @ solution - times))
    if residual > 0.01 * period:
        raise measure.MeasureError(f"edges stray {residual * 1e12:.2f} ps from the fitted train: not settled")
    tap0 = edges[0]
    phases = []
    for kick in kicks:
        before = tap0[tap0 < kick]
        phases.append(((kick - before[-1]) / fitted) % 1.0)
    return solution[len(edges) + 2:], np.array(phases)


def isf_samples(shifts, phases, period, charge, q_max, points):
    """Gamma on an even grid of points over the cycle: a delay s after a charge dq (one for each kick, signed) is a
    phase step -2 pi s / T = Gamma dq / q_max."""
    shifts, phases = np.asarray(shifts, float), np.asarray(phases, float)
    charge = np.broadcast_to(np.asarray(charge, float), shifts.shape)
    if shifts.shape != phases.shape or shifts.size < 8 or np.any(charge == 0):
        raise measure.MeasureError("the ISF needs eight kicks or more, each with a charge")
    order = np.argsort(phases)
    x, gamma = phases[order], (-2 * math.pi * shifts / period * q_max / charge)[order]
    if np.max(np.diff(np.concatenate((x, [x[0] + 1])))) > 0.2:
        raise measure.MeasureError("the kicks leave a gap of over a fifth of the cycle")
    grid = np.arange(points) / points
    return grid, np.interp(grid, x, gamma, period=1.0)


def kick_capacitance(time, wave, kicks, charge, period, share=1 / 3):
    """Node capacitance dq / dV from the step each kick leaves on the node against the same moment a cycle earlier,
    median over the kicks where the node moves least, so that the earlier cycle's edge error stays small."""
    time, wave, kicks = np.asarray(time, float), np.asarray(wave, float), np.asarray(kicks, float)
    if kicks.size < 3 or not (charge > 0 and period > 0) or time[0] > kicks[0] - period:
        raise measure.MeasureError("kick capacitance needs three kicks or more, each a cycle into the run")
    after = kicks + KICK_WIDTH
    steps = np.interp(after, time, wave) - np.interp(after - period, time, wave)
    slopes = np.abs(np.interp(after - period + KICK_WIDTH, time, wave) - np.interp(after - period, time, wave))
    quiet = np.argsort(slopes)[:max(3, int(kicks.size * share))]
    step = float(np.median(steps[quiet]))
    if not step > 0:
        raise measure.MeasureError("the kicks left no rise on the node: no capacitance")
    return charge / step


# ngspice raw files and noise contributions

def read_raw(path):
    """Variables of an ascii raw file, by name; repeated names keep their first vector."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from None
    header, _, values = text.partition("\nValues:\n")
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", header)
    names = re.findall(r"(?m)^[ \t]+\d+[ \t]+(\S+)[ \t]+\S", header.partition("\nVariables:\n")[2])
    if not match or not values or len(names) != int(match.group(1)):
        raise measure.MeasureError(f"{path} is not an ascii raw file with its variables and values")
    count, points = int(match.group(1)), int(match.group(2))
    try:
        numbers = np.array(values.split(), float)
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    if numbers.size != points * (count + 1):
        raise measure.MeasureError(f"{path}: {numbers.size} values for {points} points of {count} variables")
    table = numbers.reshape(points, count + 1)[:, 1:]
    result = {}
    for index, name in enumerate(names):
        result.setdefault(name.lower(), table[:, index])
    return result


def device_spectra(raw):
    """Output noise power (unit^2/Hz) of each device, from a noise plot's per-device densities: a device's total is
    the vector that its generators' vectors (NAME_id, NAME_1overf, ...) follow."""
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise measure.MeasureError("no noise spectra: the raw file lacks frequency or onoise_spectrum")
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = {}
    for name, following in zip(names, names[1:] + [""]):
        if following.startswith(name + "_"):
            devices[name[len("onoise_"):].split(".", 1)[-1]] = raw[name] ** 2
    if not devices:
        raise measure.MeasureError("no device contributions in the noise plot")
    total = raw["onoise_spectrum"] ** 2
    summed = sum(devices.values())
    if np.any(np.abs(summed - total) > 0.01 * total + 1e-60):
        raise measure.MeasureError("the device contributions do not add up to the total output noise")
    return raw["frequency"], devices


def group(path):
    """Source group of a device by its top instance: the bias cell, the pump or the ring with its tap loads."""
    top = path.split(".")[0]
    if path in BENCH_DEVICES:
        return "bench"
    if top == "xbias":
        return "bias"
    if top == "xcp":
        return "pump"
    return "ring"


def white_and_flicker(spectrum):
    """The floor at the sweep's top frequency, and what lies above it at each frequency."""
    spectrum = np.asarray(spectrum, float)
    white = spectrum[..., -1]
    return white, np.maximum(spectrum - white[..., None], 0.0)


def ring_terms(gamma, spectra):
    """White and flicker terms of one node's injected noise (A^2/Hz) weighted by the ISF: sum over devices of
    mean(Gamma^2 i_w^2) and of mean(Gamma i_f)^2 at each frequency, the devices' own noise modulation included.
    spectra[d] holds a device's spectrum at each held point (points x frequencies)."""
    gamma = np.asarray(gamma, float)
    white_term, flicker_term = 0.0, 0.0
    for spectrum in spectra:
        white, flicker = white_and_flicker(np.asarray(spectrum, float))
        if white.shape != gamma.shape:
            raise measure.MeasureError("one held point's spectrum for each ISF sample")
        white_term = white_term + float(np.mean(gamma ** 2 * white))
        flicker_term = flicker_term + np.mean(gamma[:, None] * np.sqrt(flicker), axis=0) ** 2
    return white_term, flicker_term


# decks

def ring_cells(run_folder):
    netlist = common.netlist(run_folder, ["bias", "ring_stage", "interp"])
    kit = ring_bench.kit_cells(run_folder, netlist, ["INVx2_ASAP7_75t_L"])
    return netlist, kit


def kick_deck(where, run_folder, band, vlock, kicks, charges, stop):
    """The ring bench's deck at one setting, with charge kicks on ph0 and the jitter time step."""
    text, _ = ring_bench.deck(where, run_folder, [(band, vlock)], "isf")
    points = ["0 0"]
    for kick, charge in zip(kicks, charges):
        height = charge / (KICK_WIDTH / 2)
        points += [f"{kick:.6g} 0", f"{kick + KICK_WIDTH / 2:.6g} {height:.6g}", f"{kick + KICK_WIDTH:.6g} 0"]
    source = f"Ikick 0 ph0 pwl({' '.join(points)})\n"
    text, count = re.subn(r"(?m)^\.tran .*$", f".tran {STEP:g} {stop:.6g} 0 {STEP:g} uic", text)
    if count != 1 or "\n.ic " not in text:
        raise common.BenchError("the ring bench's deck has no single .tran and .ic line to extend")
    return text.replace("\n.ic ", "\n" + source + ".ic ", 1)


def bias_deck(where, run_folder, vlock):
    """The bias cell alone at the lock voltage: its operating point, printed for the held deck's nodesets."""
    netlist = common.netlist(run_folder, ["bias"])
    return "\n".join(["bias operating point", f".include {common.header(where, run_folder)}", f".include {netlist}",
                      "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", f"Vctrl vctrl 0 {vlock:.6g}",
                      "Xbias vdd vss en vctrl iref vbn vbp vref_lo vref_mid vref_hi bias",
                      "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
                      ".options method=trap", ".control", "op", "print all", ".endc", ".end", ""])


def node_voltages(text):
    """Node voltages that an op's print all wrote, branch currents left out."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*([\w.#%]+)\s*=\s*([-+]?\d\.\d+e[-+]\d+)\s*$", text):
        if "#" not in name:
            values[name.lower()] = float(value)
    if not values:
        raise common.BenchError("the bias cell's operating point printed no node voltage")
    return values


def held_deck(where, run_folder, band, vlock, levels, bias_nodes):
    """The ring at DC with every tap held at its level of one cycle point after another, vbn and vbp held at the bias
    cell's own levels: .noise of the current into ph0's holder at each point, then the gains of the ring's supply
    current from vbn and vbp at the first point. The tap loads are left out: they reach a held tap only through their gates, and with them the operating
    point did not converge in over a CPU minute at tt."""
    lines = ["held ring noise"] + ring_lines(where, run_folder, band, vlock, levels[0])
    lines += [f"Vbn vbn 0 dc {bias_nodes['vbn']:.6g} ac 0", f"Vbp vbp 0 dc {bias_nodes['vbp']:.6g} ac 0"]
    # .noise runs with ngspice's default solver, because KLU gives wrong noise. The bank's nodes float at DC
    # behind their off switches, so a shunt gives them an operating point; its 1e12 ohm adds 1.3e-16 A/rtHz at
    # 25 C, negligible
    lines += [".options method=trap rshunt=1e12", ".control", "set filetype=ascii"]
    for k, level in enumerate(levels):
        lines += [f"alter vhold{i} dc={level[i]:.6g}" for i in range(PHASES)]
        lines += [f"noise v(node_current) vhold0 {NOISE_SWEEP} 1", f"setplot noise{2 * k + 1}", f"write held{k}.raw"]
    lines += [f"alter vhold{i} dc={levels[0][i]:.6g}" for i in range(PHASES)]
    lines += ["alter vhold0 acmag=0", "alter vbn acmag=1", "ac lin 1 1e3 1e3", "let from_vbn = real(v(ring_current))",
              "print from_vbn", "alter vbn acmag=0", "alter vbp acmag=1", "ac lin 1 1e3 1e3",
              "let from_vbp = real(v(ring_current))", "print from_vbp", ".endc", ".end", ""]
    return "\n".join(lines)


def ring_lines(where, run_folder, band, vlock, level):
    netlist, kit = ring_cells(run_folder)
    phases = " ".join(f"ph{i}" for i in range(PHASES))
    lines = [f".include {common.header(where, run_folder)}", f".include {netlist}", f".include {kit}",
             f".include {common.ROOT / 'spice' / 'ring.sp'}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", f"Vctrl vctrl 0 dc {vlock:.6g} ac 0"]
    lines += [f"Vband{bit} band{bit} 0 {where.vdd if band >> bit & 1 else 0:g}" for bit in range(4)]
    lines += ["Vring_supply vdd_ring 0 {vdd}", "Vring_ground vss_ring 0 0",
              f"Xring vbn vbp band3 band2 band1 band0 {phases} vdd_ring vss_ring ring"]
    lines += [f"Vhold{i} ph{i} 0 dc {level[i]:.6g} ac {1 if i == 0 else 0}" for i in range(PHASES)]
    # sensed currents as voltages: ph0's holder, and the mean of the ring's supply and ground currents
    lines += ["Hnode node_current 0 Vhold0 1", "Hsupply supply_half 0 Vring_supply -0.5",
              "Hring ring_current supply_half Vring_ground 0.5"]
    return lines


def bias_noise_deck(where, run_folder, vlock, weights):
    """The bias cell alone with the ring's supply current as weights[0] v(vbn) + weights[1] v(vbp): .noise of that
    current referred to vctrl. The ring's starve gates load vbn and vbp only by their capacitance, over 100 kohm at
    10 MHz against the diodes' few kohm, so they are left out."""
    netlist = common.netlist(run_folder, ["bias"])
    return "\n".join(["bias noise", f".include {common.header(where, run_folder)}", f".include {netlist}",
                      "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", f"Vctrl vctrl 0 dc {vlock:.6g} ac 1",
                      "Xbias vdd vss en vctrl iref vbn vbp vref_lo vref_mid vref_hi bias",
                      "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
                      f"Ebn from_vbn 0 vbn 0 {weights[0]:.6g}", f"Ebp ring_current from_vbn vbp 0 {weights[1]:.6g}",
                      ".options method=trap", ".control", "set filetype=ascii",
                      f"noise v(ring_current) vctrl {NOISE_SWEEP} 1", "setplot noise1", "write bias.raw",
                      ".endc", ".end", ""])


def starve_weights(text):
    """The ring supply current's gains from vbn and vbp (A/V, signed) that the held deck printed."""
    found = [re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", text) for name in ("from_vbn", "from_vbp")]
    if not all(found):
        raise common.BenchError("the held deck printed no gain of the ring's current from vbn and vbp")
    return [float(match.group(1)) for match in found]


def pump_deck(where, run_folder, vlock, code):
    """Bias and pump at DC with up and down both on, as in the detector's reset pulse, vctrl held: .noise of the
    current into vctrl."""
    cells = common.netlist(run_folder, ["bias", "cp"])
    ports, nets = characterise._pump_nets(cells, code)
    nets["vzero"] = "vctrl"
    lines = ["pump noise", f".include {common.header(where, run_folder)}", f".include {cells}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vup up_source 0 {vdd}", "Rup up_source up 1k", "Vupb upb_source 0 0", "Rupb upb_source upb 1k",
             "Vdn dn_source 0 {vdd}", "Rdn dn_source dn 1k", "Vdnb dnb_source 0 0", "Rdnb dnb_source dnb 1k",
             f"Vhold vctrl 0 dc {vlock:.6g} ac 1", "Hpump pump_current 0 Vhold 1",
             "Xbias vdd vss vdd vctrl iref vbn vbp vref_lo vref_mid vref_hi bias",
             characterise.instance("cp", "cp", ports, nets),
             ".options method=trap abstol=1e-10 gmin=1e-10 itl1=1000",
             ".control", "set filetype=ascii", f"noise v(pump_current) vhold {NOISE_SWEEP} 1", "setplot noise1",
             "write pump.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# lock point

def lock_point(settings, frequencies, target=TARGET):
    """Control voltage of target on a quadratic through three (vctrl, frequency) points of one band, and the slope
    (Hz/V) there."""
    vctrls = np.array([v for _, v in settings], float)
    frequencies = np.asarray(frequencies, float)
    if vctrls.size != 3 or frequencies.shape != (3,) or np.any(np.diff(vctrls) <= 0):
        raise measure.MeasureError("the lock point needs three rising control voltages with a frequency each")
    if np.any(np.diff(frequencies) <= 0):
        raise measure.MeasureError("frequency does not rise with the control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise measure.MeasureError(f"{target / 1e9:g} GHz lies outside {frequencies[0] / 1e9:.3f} to "
                                   f"{frequencies[-1] / 1e9:.3f} GHz")
    curve = np.polynomial.Polynomial.fit(vctrls, frequencies, 2)
    roots = [r.real for r in (curve - target).roots() if abs(r.imag) < 1e-12 and vctrls[0] <= r.real <= vctrls[-1]]
    if len(roots) != 1:
        raise measure.MeasureError("no single crossing of the target between the points")
    return float(roots[0]), float(curve.deriv()(roots[0]))


def cycle_levels(time, waves, start, period, points):
    """Tap voltages at points evenly spread over one cycle from start."""
    moments = start + period * np.arange(points) / points
    return [[float(np.interp(t, time, waves[f"ph{i}"])) for i in range(PHASES)] for t in moments]


def option(name):
    argv = sys.argv[2:]
    if name in argv and argv.index(name) + 1 < len(argv):
        return argv[argv.index(name) + 1]
    return None


def plot_sources(path, f, sources, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    for name, ssb in sources.items():
        if np.any(ssb > 0):
            axes.semilogx(f, noise.dbc(np.maximum(ssb, 1e-30)), lw=1.0, label=name)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=9)
    axes.set_ylim(bottom=-200)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def run():
    where = common.point()
    run_folder = common.folder("noise", where)
    print(NOTE)

    # pump unit, taps, reset pulse and filter at the point
    pump = characterise.pump(where, run_folder)
    taps = (pump["vref_lo"], pump["vref_mid"], pump["vref_hi"])
    reset = characterise.reset_pulse(where, run_folder)
    r1, c1, c2 = characterise.filter_values(common.netlist(run_folder, ["lf"]), where.params.get("rscale", 1.0),
                                            where.params.get("cscale", 1.0))

    # band, lock voltage, gain and the calibration's code on that band
    try:
        band = characterise.predict_band(*characterise.band_ends(where, run_folder, taps[1]), TARGET)
        settings = [(band, taps[0]), (band, taps[1]), (band, taps[2])]
        frequencies, _ = ring_bench.simulate(where, run_folder, settings, "tuning")
        if not frequencies[0] <= TARGET <= frequencies[-1]:
            band += 1 if frequencies[0] > TARGET else -1
            settings = [(band, v) for _, v in settings]
            frequencies, _ = ring_bench.simulate(where, run_folder, settings, "tuning")
        vlock, kvco = lock_point(settings, frequencies)
    except measure.MeasureError as error:
        raise common.BenchError(f"lock point: {error}") from None
    counts = [calibration.count(f, RATIO, calibration.CAL_CYCLES, REF_HZ) for f in (frequencies[0], frequencies[-1])]
    if counts[1] <= counts[0]:
        raise common.BenchError(f"band {band}: no count difference between the calibration taps")
    icp = calibration.icp_code(characterise.cal_gain(), counts[1] - counts[0])
    loop = linear.open_loop(icp * pump["i_unit"], kvco, RATIO, r1, c1, c2)
    cpu = {"lock": common.cpu_seconds()}

    # charge kicks on ph0 at the lock point
    period = 1 / TARGET
    first = QUIET_START + QUIET_CYCLES * period
    kicks = first + period * (KICK_SPACING * np.arange(KICKS) + np.arange(KICKS) / KICKS)
    charges = KICK_CHARGE * (-1.0) ** np.arange(KICKS)
    stop = kicks[-1] + (KICK_SPACING + 0.5) * period
    common.ngspice(kick_deck(where, run_folder, band, vlock, kicks, charges, stop), run_folder, "isf")
    try:
        time, waves = measure.read_wrdata(run_folder / "isf.data", [f"ph{i}" for i in range(PHASES)])
        edges = [measure.crossings(time, waves[f"ph{i}"], where.vdd / 2, "rise") for i in range(PHASES)]
        quiet = [tap[(tap > QUIET_START) & (tap < first)] for tap in edges]
        measured = ring_bench.tap_frequency(quiet)
        shifts, phases = kick_shifts([tap[tap > QUIET_START] for tap in edges], kicks, 1 / measured)
    except measure.MeasureError as error:
        raise common.BenchError(f"isf: {error}") from None
    period = 1 / measured
    cpu["isf"] = common.cpu_seconds()
    start = quiet[0][-2]
    inside = (time >= start) & (time <= start + period)
    swing = float(np.ptp(waves["ph0"][inside]))
    try:
        q_max = kick_capacitance(time, waves["ph0"], kicks[::2], KICK_CHARGE, period) * swing
    except measure.MeasureError as error:
        raise common.BenchError(f"isf: {error}") from None

    # ring and bias noise at the held cycle points
    levels = cycle_levels(time, waves, start, period, HELD_POINTS)
    bias_text, _ = common.ngspice(bias_deck(where, run_folder, vlock), run_folder, "bias_op")
    bias_nodes = node_voltages(bias_text)
    held_text, _ = common.ngspice(held_deck(where, run_folder, band, vlock, levels, bias_nodes), run_folder, "held")
    weights = starve_weights(held_text)
    common.ngspice(bias_noise_deck(where, run_folder, vlock, weights), run_folder, "bias_noise")
    try:
        grid, gamma = isf_samples(shifts, phases, period, charges, q_max, HELD_POINTS)
        node_spectra = {}
        for k in range(HELD_POINTS):
            f_sweep, devices = device_spectra(read_raw(run_folder / f"held{k}.raw"))
            for name, spectrum in devices.items():
                if group(name) == "ring":
                    node_spectra.setdefault(name, []).append(spectrum)
        white, flicker = ring_terms(gamma, [np.array(s) for s in node_spectra.values()])
        bias_raw = read_raw(run_folder / "bias.raw")
        f_bias, bias_devices = device_spectra(bias_raw)
        gain = (bias_raw["onoise_spectrum"] / bias_raw["inoise_spectrum"]) ** 2
        bias_vctrl = {name: s / gain for name, s in bias_devices.items() if group(name) == "bias"}
    except measure.MeasureError as error:
        raise common.BenchError(f"noise: {error}") from None

    cpu["held"] = common.cpu_seconds()

    # pump current noise, on only in the reset pulse
    common.ngspice(pump_deck(where, run_folder, vlock, icp), run_folder, "pump_noise")
    try:
        f_pump, pump_devices = device_spectra(read_raw(run_folder / "pump.raw"))
    except measure.MeasureError as error:
        raise common.BenchError(f"pump noise: {error}") from None
    duty = reset * REF_HZ
    pump_current = duty * sum(s for name, s in pump_devices.items() if group(name) != "bench")

    # phase noise by source and the integrated jitter
    f = noise.offsets()
    ring_ssb = ISF_NODES * noise.oscillator_phase_noise(f, 1.0, 1.0, q_max, white, noise.resample(f_sweep, flicker, f))
    ring_free = ring_ssb.copy()
    ring_ssb = ring_ssb * noise.high_pass(f, loop)
    bias_psd = noise.resample(f_bias, sum(bias_vctrl.values()), f)
    sources = {
        "ring": ring_ssb,
        "bias": noise.locked_from_vctrl(f, bias_psd, kvco, loop),
        "pump": noise.locked_from_vctrl(f, noise.pump_vctrl_psd(f, noise.resample(f_pump, pump_current, f), r1, c1, c2),
                                        kvco, loop),
        "r1": noise.locked_from_vctrl(f, noise.resistor_vctrl_psd(f, r1, c1, c2, where.temp), kvco, loop),
    }
    total = sum(sources.values())
    gamma_rms, gamma_dc = noise.isf_moments(gamma)
    result = {"jitter_ps": noise.jitter(f, total, TARGET) * 1e12}
    for name, ssb in sources.items():
        result[f"jitter_{name}_ps"] = noise.jitter(f, ssb, TARGET) * 1e12
    bias_free = noise.vco_phase_noise(f, bias_psd, kvco)
    for label, offset in (("1mhz", 1e6), ("10mhz", 10e6)):
        result[f"ring_pn_{label}_dbc"] = float(noise.dbc(np.interp(offset, f, ring_free)))
        result[f"bias_pn_{label}_dbc"] = float(noise.dbc(np.interp(offset, f, bias_free)))
    result.update({
        "isf_rms": gamma_rms, "isf_dc": gamma_dc, "q_max_fc": q_max * 1e15, "swing_v": swing,
        "band": band, "vlock_v": vlock, "kvco_ghz_v": kvco / 1e9, "icp": icp, "i_unit_ua": pump["i_unit"] * 1e6,
        "bandwidth_mhz": linear.bandwidth_hz(icp * pump["i_unit"], kvco, RATIO, r1, c1, c2) / 1e6,
        "isf_freq_err_ppm": (measured / TARGET - 1) * 1e6, "reset_ps": reset * 1e12,
        "bias_vn_10mhz_nv": float(np.sqrt(np.interp(10e6, f, bias_psd))) * 1e9,
        "r1_vn_nv": math.sqrt(noise.resistor_vctrl_psd(1e3, r1, c1, c2, where.temp)) * 1e9,
    })
    shares = {name: noise.jitter(f, noise.locked_from_vctrl(f, noise.resample(f_bias, s, f), kvco, loop), TARGET)
              for name, s in bias_vctrl.items()}
    for name, value in sorted(shares.items(), key=lambda item: -item[1])[:8]:
        result["jitter_bias_" + re.sub(r"\W", "_", name.split(".", 1)[-1]) + "_ps"] = value * 1e12
    result.update({"cpu_lock_s": cpu["lock"], "cpu_isf_s": cpu["isf"] - cpu["lock"], "cpu_held_s": cpu["held"] - cpu["isf"]})
    plot = option("--plot")
    if plot:
        plot_sources(plot, f, sources, f"phase noise by source, {where.tag}, 5.0 GHz, estimate")
    common.report("noise", result)
