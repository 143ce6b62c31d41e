import math
import re
import sys

import numpy as np

import characterise
import common
import measure

sys.path.insert(0, str(common.ROOT))
from loopmodel import linear, noise  # noqa: E402

REF_HZ = 250e6
RATIO = 20
TARGET = RATIO * REF_HZ
PHASES = 10
NOTE = ("note: random jitter is an estimate from .noise at the ring's held cycle points, the bias chain, the pump and "
        "the detector's output stages at their operating points, the impulse sensitivity from charge kicks on a tap "
        "and on the rails and R1's thermal noise, through the calibrated loop model; the flops' edge timing, the "
        "reference and the divider are left out; ngspice's transient is noiseless")

# kicks: KICKS on the tap and RAIL_KICKS on each rail in turn, each read SETTLE_CYCLES of its node after it and the
# next one a cycle later, their charge alternating in sign. The quiet cycles before the kicks start at 6 ns: at ss
# 125 C wire 1 the period still fell from 203.8 to 199.6 ps between 1.9 and 3.1 ns after the supply ramp, which the
# fit's quadratic drift can't follow, so with a start at 2 ns the kicks' shifts took the drift up and the ISF's rms
# read 0.73 instead of 0.18 (noise bench by hand), and on the shared rails at ss -40 C wire 1 the period between 4
# and 5 ns still wandered by 0.57 ps rms about a mean 0.4 ps long. By hand at tt wire 1 with kicks of one sign, 0.2 fC gave 1.97 times
# the rms shift of 0.1 fC (1.8 to 2.4 times by phase): a second-order delay of about +27 fs at 0.1 fC against shifts
# of 40 to 390 fs. Reading one cycle after each tap kick instead of two moved the ISF's rms 1.7 % and its mean 4.4 %
# on the same run, so the tap's settling stays at two. With the white noise read at the ISF's harmonics, 12 kicks gave
# the ring -85.70 dBc/Hz at 1 MHz and 20 kicks -85.38 dBc/Hz at tt 25 C wire 1 (1.667 and 1.730 ps): twelve phases
# miss the ISF's steep edges, so 20 stay on the tap. On the rails 12 and 20 kicks of 1 fC a rail gave the rails cell's
# term as 1.533 and 1.612 ps at tt 25 C wire 1 (vns's source alone 1.429 ps both times), all of the difference from
# vps's ISF at the fit's floor times the large noise into the held vps
KICKS = 20
TAP_NODE = "ph0"
RAIL_NODES = ["xring.vps", "xring.vns"]
KICKED_NODES = [TAP_NODE] + RAIL_NODES
SETTLE_CYCLES = 2

# the rails share their slots: each rail slot kicks vps and vns at once with the orthogonal signs of rail_codes, and
# separate_rails parts their shifts, which takes the rails' transient to half that of a rail at a time. Both rails'
# ISFs are nearly flat over the cycle (the decoupling holds the charge for several cycles), so each is fitted as its
# mean and first harmonic, which the codes separate exactly for slots of a multiple of four over eight. vps's ISF is
# weighted as nil and its share bounded apart (rail_isf_bound). So weighted, 12 and 20 slots gave the rails cell's
# term as 1.4335 and 1.4333 ps at tt 25 C wire 1 (commit 793b03e and cb3ea9c), where vps's fitted ISF moved it from
# 1.553 to 1.459 ps (0.54 dB), so the rails take 12 slots
RAIL_KICKS = 12
RAIL_HARMONICS = 1

# the rails move the frequency until the decoupling capacitor has settled against the sources and the ring's own
# load, several cycles, so a rail kick is read six cycles after it. The fit reads each kick's shift to about 2 fs
# (the shifts of vps's kicks at tt 25 C wire 1 with 0.1 fC, which the common-mode loop all but cancels), so the
# rails take ten times the tap's charge: 1 fC moves a rail by under 1 mV
RAIL_SETTLE_CYCLES = 6
KICK_CHARGE = 0.1e-15
RAIL_KICK_CHARGE = 1e-15
KICK_WIDTH = 1e-12
QUIET_START = 6e-9
QUIET_CYCLES = 4
STEP = 1e-12

# held cycle points for .noise. By hand at tt wire 1 the even 8 of 16 points read the ring 0.65 dB below all 16 at
# 1 MHz and the odd 8 0.6 dB above, and a point's deck takes about 0.3 CPU s, so 16 are held
HELD_POINTS = 16

# the low sweep gives flicker and the white floor (a + b / f fitted up to FIT_TOP), the points at f0 to HARMONICS f0
# the white noise that the ISF's harmonics convert. The noise into a held tap rises about 1.7 times from 1 GHz to
# 5 GHz, so one floor for every harmonic reads the fundamental's share low
NOISE_SWEEP = "dec 2 1e3 1e9"
FIT_TOP = 100e6
HARMONICS = 4

# the secant that checks the ring current's .ac gain from vbn
VBN_STEP = 1e-3
ISF_NODES = PHASES
BENCH_DEVICES = {"npump_diode"}
HELD_NODES = re.compile(r"(?i)^xring\.\S+$")
FLOP_RESET = "resetn"
FLOP_SET = "setn"


# ISF extraction

def kick_shifts(edges, kicks, period, settle=SETTLE_CYCLES):
    """Edge delay (s) caused by each kick and the kick's phase in the cycle of tap 0 (0 to 1).

    edges holds the rising edges of each tap from a quiet stretch before the first kick on; period is a first guess;
    settle is the settling in cycles, one for every kick or one for each. Every edge but those within the settling
    after a kick is fitted at once as tap offset + n T + n^2 D + the shifts of the kicks before it, so the undisturbed
    period T and its slow drift D come from the same run. The kicks' charge must alternate in sign: a mean shift of
    one sign in every kick reads the same as a longer period."""
    edges = [np.asarray(tap, float) for tap in edges]
    kicks = np.asarray(kicks, float)
    settle = np.asarray(settle, float)
    if len(edges) < 1 or kicks.ndim != 1 or kicks.size < 2 or not period > 0:
        raise measure.MeasureError("kick shifts need edge lists, two kicks or more and a period")
    if settle.shape not in ((), kicks.shape) or not np.all(settle > 0):
        raise measure.MeasureError("every kick needs a positive settling, one for all or one for each")
    settle = np.broadcast_to(settle, kicks.shape)
    if np.any(np.diff(kicks) <= (settle[:-1] + 1) * period):
        raise measure.MeasureError("kicks are closer together than their settling and a cycle")
    rows, times = [], []
    for tap, tap_edges in enumerate(edges):
        if tap_edges.size < 2 or tap_edges[0] >= kicks[0] or tap_edges[-1] <= kicks[-1] + settle[-1] * period:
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
    # a ring still settling in the quiet stretch (ss -40 C wire 1, 0.39 ps) left edges far off a train whose kicks
    # move it by tens of femtoseconds, well inside a hundredth of the period
    residual = np.max(np.abs(design @ solution - times))
    shifts = solution[len(edges) + 2:]
    if residual > 0.01 * period or residual > max(0.25 * np.sqrt(np.mean(shifts ** 2)), 1e-15):
        raise measure.MeasureError(f"edges stray {residual * 1e15:.1f} fs from the fitted train: not settled")
    tap0 = edges[0]
    phases = []
    for kick in kicks:
        before = tap0[tap0 < kick]
        phases.append(((kick - before[-1]) / fitted) % 1.0)
    return solution[len(edges) + 2:], np.array(phases)


def isf_samples(shifts, phases, period, charge, q_max, points):
    """Gamma on an even grid of points over the cycle: a delay s after a charge dq (one for each kick, signed) is a
    phase step -2 pi s / T = Gamma dq / q_max."""
    grid = np.arange(points) / points
    return grid, isf_at(shifts, phases, period, charge, q_max, grid)


def isf_at(shifts, phases, period, charge, q_max, at):
    """Gamma at the phases at (0 to 1 of the cycle of tap 0), interpolated between the kicks around the cycle."""
    shifts, phases = np.asarray(shifts, float), np.asarray(phases, float)
    charge = np.broadcast_to(np.asarray(charge, float), shifts.shape)
    if shifts.shape != phases.shape or shifts.size < 8 or np.any(charge == 0):
        raise measure.MeasureError("the ISF needs eight kicks or more, each with a charge")
    order = np.argsort(phases)
    x, gamma = phases[order], (-2 * math.pi * shifts / period * q_max / charge)[order]
    if np.max(np.diff(np.concatenate((x, [x[0] + 1])))) > 0.2:
        raise measure.MeasureError("the kicks leave a gap of over a fifth of the cycle")
    return np.interp(np.asarray(at, float) % 1.0, x, gamma, period=1.0)


def moment_phases(edges, moments, period):
    """Phase (0 to 1) of each moment in the cycle that starts at tap 0's rising edge before it."""
    edges, moments = np.asarray(edges, float), np.asarray(moments, float)
    if edges.size < 1 or not period > 0 or np.any(moments <= edges[0]):
        raise measure.MeasureError("every held moment needs a rising edge of tap 0 before it")
    before = edges[np.searchsorted(edges, moments, side="right") - 1]
    return ((moments - before) / period) % 1.0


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
    """Source group of a device by its top instance: the bias cell, the pump, the detector or the ring."""
    top = path.split(".")[0]
    if path in BENCH_DEVICES:
        return "bench"
    if top == "xbias":
        return "bias"
    if top == "xcp":
        return "pump"
    if top == "xpfd":
        return "detector"
    return "ring"


def flicker_fit(f, spectrum, top=FIT_TOP):
    """White floor a and flicker b of a + b / f fitted to each held point's spectrum at f <= top, as least squares of
    the error relative to the spectrum so that every decade counts alike, with a and b kept non-negative."""
    f, spectrum = np.asarray(f, float), np.asarray(spectrum, float)
    below = f <= top
    if f.ndim != 1 or spectrum.shape[-1:] != f.shape or np.count_nonzero(below) < 3:
        raise measure.MeasureError("the flicker fit needs a spectrum at three frequencies or more below its top")
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise measure.MeasureError("a spectrum for the flicker fit is negative or not finite")
    rows = spectrum.reshape(-1, f.size)[:, below]
    floors, flickers = [], []
    for values in rows:
        if not np.any(values > 0):
            floors.append(0.0)
            flickers.append(0.0)
            continue
        weights = 1 / np.maximum(values, values.max() * 1e-12)
        design = np.column_stack((weights, weights / f[below]))
        target = np.ones(values.size)

        # either term alone, or both where that fits better than rounding, without a negative term
        best = None
        for columns in ([0], [1], [0, 1]):
            solution, *_ = np.linalg.lstsq(design[:, columns], target, rcond=None)
            if np.any(solution < 0):
                continue
            residual = float(np.sum((design[:, columns] @ solution - target) ** 2))
            terms = np.zeros(2)
            terms[columns] = solution
            if best is None or residual < best[0] - 1e-12 * values.size:
                best = (residual, terms)
        floors.append(best[1][0])
        flickers.append(best[1][1])
    shape = spectrum.shape[:-1]
    return np.reshape(floors, shape), np.reshape(flickers, shape)


def harmonic_white(gamma, floor, harmonics):
    """White term of one device by harmonic n of the cycle, n = 0 to half the held points: w_n |C_n|^2, where C_n is
    the n-th Fourier coefficient of Gamma(x) sqrt(S(x, n f0)) over the held points x (evenly spaced over one cycle),
    w_n is 1 at n = 0 and at the grid's Nyquist harmonic and 2 between (c_n^2 / 2 in cosine amplitudes), S at n = 0
    is the fitted floor and S above the last harmonic is held at the last. A spectrum flat in frequency gives
    mean(Gamma^2 S) exactly, by Parseval."""
    gamma, floor, harmonics = np.asarray(gamma, float), np.asarray(floor, float), np.asarray(harmonics, float)
    if gamma.ndim != 1 or floor.shape != gamma.shape or harmonics.ndim != 2 or harmonics.shape[0] != gamma.size:
        raise measure.MeasureError("one held point's floor and harmonic spectrum for each ISF sample")
    if harmonics.shape[1] < 1 or not (np.all(np.isfinite(harmonics)) and np.all(np.isfinite(floor))):
        raise measure.MeasureError("a harmonic spectrum is missing or not finite")
    if np.any(harmonics < 0) or np.any(floor < 0):
        raise measure.MeasureError("a noise spectrum can't be negative")
    return product_white(gamma[:, None] * np.sqrt(np.column_stack((floor, harmonics))))


def product_white(products):
    """harmonic_white from the signed products themselves (points x harmonics + 1): column 0 is Gamma sqrt(S) at
    the floor, column n at n f0, the last column held above the last harmonic."""
    products = np.asarray(products, float)
    if products.ndim != 2 or products.shape[1] < 2 or not np.all(np.isfinite(products)):
        raise measure.MeasureError("a product over the held points is missing or not finite")
    points = products.shape[0]
    terms = np.zeros(points // 2 + 1)
    for n in range(terms.size):
        coefficient = np.fft.rfft(products[:, min(n, products.shape[1] - 1)])[n] / points
        weight = 1.0 if n == 0 or 2 * n == points else 2.0
        terms[n] = weight * abs(coefficient) ** 2
    return terms


def weighted_noise(gammas, powers, differences):
    """One device's noise into the held nodes, each node's share weighted by that node's ISF, at every held point
    and frequency (arrays of points x frequencies). powers[node] is the device's noise into the node's holder alone
    and differences[(a, b)] that into the difference of two holders' currents, so (S_a + S_b - D_ab) / 2 is the
    pair's cross spectrum Re(h_a h_b*) S. The result is the signed amplitude along the node that takes most of the
    device's noise (its sign held over the cycle, as for a single node) and the weighted power left over, which is
    nil when the device's currents into the nodes are fully correlated, as for a channel between a tap and a rail."""
    nodes = list(gammas)
    if set(powers) != set(nodes) or len(nodes) < 1:
        raise measure.MeasureError("the device needs its noise into every held node with an ISF")
    shape = np.shape(powers[nodes[0]])
    if len(shape) != 2 or any(np.shape(value) != shape for value in [*powers.values(), *differences.values()]):
        raise measure.MeasureError("the device's noise into each node must come at the same points and frequencies")
    cross = {}
    for a in nodes:
        cross[a, a] = np.asarray(powers[a], float)
        for b in nodes[nodes.index(a) + 1:]:
            key = (a, b) if (a, b) in differences else (b, a)
            if key not in differences:
                raise measure.MeasureError(f"no noise into the difference of {a} and {b}")
            cross[a, b] = cross[b, a] = (cross[a, a] + np.asarray(powers[b], float)
                                         - np.asarray(differences[key], float)) / 2
    if any(np.shape(gammas[node]) != shape[:1] for node in nodes):
        raise measure.MeasureError("one ISF sample for each held point")
    reference = max(nodes, key=lambda node: float(np.sum(cross[node, node])))
    weight = {node: np.asarray(gammas[node], float)[:, None] for node in nodes}
    total = sum(weight[a] * weight[b] * cross[a, b] for a in nodes for b in nodes)
    along = sum(weight[node] * cross[node, reference] for node in nodes)
    scale = np.sqrt(cross[reference, reference])
    amplitude = np.divide(along, scale, out=np.zeros(shape), where=scale > 0)
    return amplitude, np.maximum(total - amplitude ** 2, 0.0)


def coherent_terms(f, amplitude, remainder, upper, upper_remainder):
    """White term by harmonic and flicker term at each f of one device from weighted_noise over the low sweep
    (amplitude, remainder) and at f0 to HARMONICS f0 (upper, upper_remainder). The amplitude's square is fitted as
    a + b / f, and its sign below FIT_TOP is carried into sqrt(a) and sqrt(b), so harmonic n takes the product's
    n-th Fourier coefficient as in harmonic_white. The remainder, whose sign over the cycle is not known, adds its
    mean floor to the white term and its flicker through the mean of sqrt(b), the most it can give."""
    f = np.asarray(f, float)
    amplitude, upper = np.asarray(amplitude, float), np.asarray(upper, float)
    if amplitude.ndim != 2 or amplitude.shape[1] != f.size or upper.ndim != 2 or upper.shape[0] != amplitude.shape[0]:
        raise measure.MeasureError("one low sweep and one harmonic amplitude for each held point")
    if np.shape(remainder) != amplitude.shape or np.shape(upper_remainder) != upper.shape:
        raise measure.MeasureError("the remainders must come with their amplitudes")
    floor, flicker = flicker_fit(f, amplitude ** 2)
    sign = np.where(np.sum(amplitude[:, f <= FIT_TOP], axis=1) < 0, -1.0, 1.0)
    white = product_white(np.column_stack((sign * np.sqrt(floor), upper)))
    flicker_term = np.mean(sign * np.sqrt(flicker)) ** 2 / f
    left_floor, left_flicker = flicker_fit(f, remainder)
    white[0] += max(float(np.mean(left_floor)), float(np.mean(np.asarray(upper_remainder, float)[:, 0])))
    return white, flicker_term + np.mean(np.sqrt(left_flicker)) ** 2 / f


def ring_terms(gamma, f, spectra, harmonics):
    """White term by harmonic (A^2/Hz, summed over devices) and flicker term at each f of one node's injected noise
    weighted by the ISF. spectra[d] holds a device's low-frequency spectrum at each held point (points x f) and
    harmonics[d] its spectrum at f0, 2 f0, ... (points x harmonics). Flicker is mean(Gamma sqrt(b / f))^2 with b
    from the fit of a + b / f, the devices' own noise modulation included."""
    gamma = np.asarray(gamma, float)
    f = np.asarray(f, float)
    if len(spectra) != len(harmonics) or not spectra:
        raise measure.MeasureError("each device needs its low-frequency and its harmonic spectrum")
    white_terms, flicker_term = 0.0, 0.0
    for spectrum, harmonic in zip(spectra, harmonics):
        spectrum = np.asarray(spectrum, float)
        if spectrum.shape != (gamma.size, f.size):
            raise measure.MeasureError("one held point's spectrum for each ISF sample")
        floor, flicker = flicker_fit(f, spectrum)
        white_terms = white_terms + harmonic_white(gamma, floor, harmonic)
        flicker_term = flicker_term + np.mean(gamma * np.sqrt(flicker)) ** 2 / f
    return white_terms, flicker_term


def node_terms(gamma, f, spectra, harmonics):
    """ring_terms of one held node, summed ("total") and by device ("devices"), from each device's spectra at the
    held points by name."""
    if set(spectra) != set(harmonics) or not spectra:
        raise measure.MeasureError("each device needs its low-frequency and its harmonic spectrum")
    devices = {name: ring_terms(gamma, f, [np.array(spectra[name])], [np.array(harmonics[name])])
               for name in sorted(spectra)}
    white = sum(terms for terms, _ in devices.values())
    flicker = sum(term for _, term in devices.values())
    return {"total": (white, flicker), "devices": devices}


def ring_shares(gammas, f, low, upper, share=1e-3):
    """coherent_terms of every device of the ring by name, as "tap" (a device with its own noise into ph0, counted
    for each of the ten taps) or "rails" (a device of the rails cell, xring.xrails, counted once). low[held][name]
    and upper[held][name] hold a device's spectra at each held point into each held node and each pair's
    difference. A tap device is one whose noise into ph0 is share or more of its noise into every held node; the
    other stages' devices are the taps' own devices at other phases, so their noise into the rails is left to the
    ten taps' count."""
    devices = sorted(low[TAP_NODE])
    if any(set(low[held]) != set(devices) or set(upper[held]) != set(devices) for held in low):
        raise measure.MeasureError("every held node's noise plots must name the same devices")
    if set(low) != set(KICKED_NODES + held_pairs()):
        raise measure.MeasureError("a held node's or pair's noise plots are missing")
    result = {"tap": {}, "rails": {}}
    for name in devices:
        alone = {node: np.sum(low[node][name]) for node in KICKED_NODES}
        if name.startswith("xring.xrails."):
            kind = "rails"
        elif alone[TAP_NODE] >= share * sum(alone.values()) and alone[TAP_NODE] > 0:
            kind = "tap"
        else:
            continue
        parts = []
        for spectra in (low, upper):
            powers = {node: np.array(spectra[node][name]) for node in KICKED_NODES}
            differences = {pair: np.array(spectra[pair][name]) for pair in held_pairs()}
            parts += weighted_noise(gammas, powers, differences)
        result[kind][name] = coherent_terms(f, *parts)
    if not result["tap"] or not result["rails"]:
        raise measure.MeasureError("no device of the taps or of the rails cell in the held decks' noise")
    return result


def larger_terms(candidates, size):
    """Each device's terms from whichever of the candidate ring_shares gives it the larger size(kind, terms), such
    as its jitter: the bound over a rail ISF whose sign is not known."""
    if not candidates or any(set(c) != set(candidates[0]) or any(set(c[kind]) != set(candidates[0][kind])
                                                                 for kind in c) for c in candidates):
        raise measure.MeasureError("the candidates must hold the same kinds and devices")
    return {kind: {name: max((c[kind][name] for c in candidates), key=lambda terms: size(kind, terms))
                   for name in candidates[0][kind]} for kind in candidates[0]}


def rail_gain_ratio(gamma, q_max, kvco, current_gain):
    """The ring's frequency per ampere into a rail from that rail's ISF, |mean(Gamma)| / (2 pi q_max), over that of
    the ring current from vctrl, kvco / |dI / dvctrl|. The two see the same current by different paths, so a ratio
    far from one shows a rail's ISF or the ring current's gain read wrong."""
    gamma = np.asarray(gamma, float)
    if gamma.ndim != 1 or gamma.size < 1 or not np.all(np.isfinite(gamma)):
        raise measure.MeasureError("the rail's ISF is missing or not finite")
    if not (q_max > 0 and kvco > 0 and abs(current_gain) > 0):
        raise measure.MeasureError("the rail gain needs a positive q_max, kvco and current gain")
    return float(abs(np.mean(gamma)) / (2 * math.pi * q_max) / (kvco / abs(current_gain)))


def rail_phase_noise(f, f_sweep, terms, q_max):
    """Free-running L(f) of one rail's weighted noise (white terms by harmonic and flicker on f_sweep, from
    ring_terms): one node, where the taps count ten."""
    white, flicker = terms
    return noise.oscillator_phase_noise(f, 1.0, 1.0, q_max, float(np.sum(white)), noise.resample(f_sweep, flicker, f))


def floor_white(gamma, f, spectra, at):
    """White term with each device's floor read from the low sweep at frequency at, the sum over devices of
    mean(Gamma^2 S(at)), for comparison with the harmonics."""
    f, gamma = np.asarray(f, float), np.asarray(gamma, float)
    index = int(np.argmin(np.abs(np.log(f / at))))
    if abs(f[index] / at - 1) > 0.01:
        raise measure.MeasureError(f"the low sweep has no point at {at:g} Hz")
    return float(sum(np.mean(gamma ** 2 * np.asarray(spectrum, float)[:, index]) for spectrum in spectra))


def harmonic_spectra(raw, f0, count=HARMONICS):
    """Each device's output noise power at f0, 2 f0, ... count f0 from a held deck's second noise plot."""
    f, devices = device_spectra(raw)
    expected = f0 * np.arange(1, count + 1)
    if f.shape != expected.shape or not np.allclose(f, expected, rtol=1e-6, atol=0):
        raise measure.MeasureError(f"the harmonic noise plot is not at {count} multiples of {f0 / 1e9:.4g} GHz")
    if any(not np.all(np.isfinite(values)) for values in devices.values()):
        raise measure.MeasureError("a harmonic noise value is not finite")
    return devices


def tap_levels(values):
    try:
        return [values[f"ph{i}"] for i in range(PHASES)]
    except KeyError as missing:
        raise measure.MeasureError(f"saved state has no tap voltage {missing}") from None


def rail_levels(values):
    try:
        return [values[node] for node in RAIL_NODES]
    except KeyError as missing:
        raise measure.MeasureError(f"saved state has no rail voltage {missing}") from None


def nodesets(values):
    """.nodeset lines for the held deck's own nodes inside the ring that no source holds."""
    lines = [f".nodeset v({name})={value:.6g}" for name, value in values.items()
             if HELD_NODES.match(name) and name not in RAIL_NODES]
    if not lines:
        raise measure.MeasureError("saved state holds no node of the ring")
    return lines


# decks

def ring_cells(run_folder):
    netlist = common.netlist(run_folder, ["bias", "ring_stage", "ring_rails", "interp", "interp_even"])
    kit = common.kit_cells(["INVx2_ASAP7_75t_L"], run_folder, netlist)
    return netlist, kit


def settling(node):
    """Cycles a kick on the node is read after: a tap's or a rail's."""
    if node in RAIL_NODES:
        return RAIL_SETTLE_CYCLES
    if re.fullmatch(r"ph\d", node):
        return SETTLE_CYCLES
    raise common.BenchError(f"{node} is neither a tap nor a rail: no settling for its kicks")


def rail_codes(count):
    """Sign of each rail's charge in each of count rail slots: vns alternates (+ - + -) and vps goes in pairs
    (+ + - -), two Walsh codes, orthogonal over every four slots and each of zero sum, so a shift of the same sign
    in every slot (the fit's ambiguity with the period) reaches neither rail."""
    if count < 8 or count % 4:
        raise common.BenchError(f"{count} rail slots: the rails' codes need a multiple of four, eight or more")
    index = np.arange(count)
    return {"xring.vns": (-1.0) ** index, "xring.vps": (-1.0) ** (index // 2)}


def kick_schedule(first, period, tap_count, rail_count):
    """Times, charges and settling (cycles) of the kick slots: tap_count kicks on the tap, one every SETTLE_CYCLES
    + 1 cycles, their charge alternating in sign, then after a spare cycle rail_count slots, one every
    RAIL_SETTLE_CYCLES + 1 cycles, each kicking both rails at once with the signs of rail_codes. Each slot is 1 /
    count of a cycle later in phase than the one before. charges holds each kicked node's charge in every slot, nil
    where the slot does not kick it."""
    if tap_count < 2:
        raise common.BenchError("the kicks need two kicks or more on the tap")
    codes = rail_codes(rail_count)
    times, settle = [], []
    for count, cycles, start in ((tap_count, SETTLE_CYCLES, first),
                                 (rail_count, RAIL_SETTLE_CYCLES, first + period * ((SETTLE_CYCLES + 1) * tap_count
                                                                                     + 1))):
        index = np.arange(count)
        times.extend(start + period * ((cycles + 1) * index + index / count))
        settle += [cycles] * count
    charges = {TAP_NODE: np.concatenate((KICK_CHARGE * (-1.0) ** np.arange(tap_count), np.zeros(rail_count)))}
    for node in RAIL_NODES:
        charges[node] = np.concatenate((np.zeros(tap_count), RAIL_KICK_CHARGE * codes[node]))
    return np.array(times), charges, np.array(settle, float)


def rail_basis(phases, harmonics):
    """1, cos and sin of 2 pi h x for h = 1 to harmonics, at each phase x (0 to 1), as columns."""
    x = 2 * math.pi * np.asarray(phases, float)[:, None]
    h = np.arange(1, harmonics + 1)[None, :]
    return np.column_stack((np.ones(x.shape[0]), np.cos(h * x), np.sin(h * x)))


def separate_rails(shifts, phases, charges, period, q_max, harmonics=RAIL_HARMONICS):
    """Each rail's ISF from slots that kick all the rails at once with orthogonal codes: every slot's shift is fitted
    as the sum over the rails of charge x k(x), with k a Fourier series to harmonic harmonics of the slot's phase x,
    plus a charge-free part of the same order (the fit's ambiguity with the period, a second-order delay). Below a
    quarter of the slots' count the codes' columns are orthogonal, so this is each rail's correlation with its code.
    Gamma = -2 pi k q_max / T. Returns the ISF's Fourier coefficients by rail (mean, cosines, sines), their standard
    errors from the residual, the residual's rms (s) and the charge-free part's rms (s)."""
    shifts, phases = np.asarray(shifts, float), np.asarray(phases, float)
    nodes = list(charges)
    slots = shifts.size
    columns = 2 * harmonics + 1
    if (shifts.ndim != 1 or phases.shape != shifts.shape or not nodes or slots < 8 or harmonics < 0
            or not (period > 0 and q_max > 0)):
        raise measure.MeasureError("the rails' separation needs eight slots or more, a phase for each and a period")
    if not (np.all(np.isfinite(shifts)) and np.all(np.isfinite(phases))):
        raise measure.MeasureError("a rail slot's shift or phase is not finite")
    if any(np.shape(charges[node]) != shifts.shape or np.any(np.asarray(charges[node]) == 0) for node in nodes):
        raise measure.MeasureError("every rail needs a charge in every slot")
    x = np.sort(phases % 1.0)
    if np.max(np.diff(np.concatenate((x, [x[0] + 1])))) > 0.2:
        raise measure.MeasureError("the rail slots leave a gap of over a fifth of the cycle")
    if 4 * harmonics >= slots or (len(nodes) + 1) * columns >= slots:
        raise measure.MeasureError(f"{slots} rail slots can't separate {len(nodes)} rails to harmonic {harmonics}")
    basis = rail_basis(phases, harmonics)
    blocks = [np.asarray(charges[node], float)[:, None] * basis for node in nodes] + [basis]
    design = np.column_stack(blocks)

    # a rail's columns against every other's: codes that don't separate leave one rail's ISF in another's
    norms = np.linalg.norm(design, axis=0)
    unit = design / norms
    overlap = np.abs(unit.T @ unit)
    for a in range(len(nodes) + 1):
        for b in range(a + 1, len(nodes) + 1):
            if np.max(overlap[a * columns:(a + 1) * columns, b * columns:(b + 1) * columns]) > 0.2:
                raise measure.MeasureError("the rails' codes don't separate: their columns overlap")
    # on columns of unit length, since the charges' columns are some 1e-15 of the charge-free part's
    solution, *_ = np.linalg.lstsq(unit, shifts, rcond=None)
    solution = solution / norms
    residual = shifts - design @ solution
    freedom = slots - design.shape[1]
    sigma = float(np.sqrt(np.sum(residual ** 2) / freedom))
    covariance = sigma ** 2 * np.linalg.inv(unit.T @ unit) / np.outer(norms, norms)
    scale = -2 * math.pi * q_max / period
    result = {"isf": {}, "errors": {}, "residual": float(np.sqrt(np.mean(residual ** 2))),
              "even": float(np.sqrt(np.mean((basis @ solution[-columns:]) ** 2)))}
    for k, node in enumerate(nodes):
        part = slice(k * columns, (k + 1) * columns)
        result["isf"][node] = scale * solution[part]
        result["errors"][node] = abs(scale) * np.sqrt(np.diag(covariance)[part])
    # the fitted shifts of the largest rail against the residual: a rail ISF with more harmonics than the fit holds,
    # or kicks read before they settled, leave slots off the model
    largest = max(float(np.sqrt(np.mean((np.asarray(charges[node], float) * (basis @ solution[k * columns:
                  (k + 1) * columns])) ** 2))) for k, node in enumerate(nodes))
    if not largest > 0 or result["residual"] > 0.1 * largest:
        raise measure.MeasureError(f"the rails' slots stray {result['residual'] * 1e15:.2f} fs from their model "
                                   f"against {largest * 1e15:.2f} fs for the largest rail")
    return result


def rail_isf_at(coefficients, at):
    """Gamma at the phases at from a rail's Fourier coefficients (mean, cosines, sines) from separate_rails."""
    coefficients = np.asarray(coefficients, float)
    if coefficients.ndim != 1 or coefficients.size % 2 != 1:
        raise measure.MeasureError("a rail's ISF needs a mean and a cosine and sine for each harmonic")
    return rail_basis(np.atleast_1d(np.asarray(at, float)) % 1.0, coefficients.size // 2) @ coefficients


def rail_isf_bound(coefficients, errors, spread=2.0):
    """A flat ISF as large as a rail's could be: the fitted ISF's rms over the cycle plus spread times its standard
    error, for a rail whose kicks sit near the fit's floor."""
    coefficients, errors = np.asarray(coefficients, float), np.asarray(errors, float)
    if coefficients.shape != errors.shape or coefficients.ndim != 1 or coefficients.size % 2 != 1:
        raise measure.MeasureError("a rail's ISF bound needs each coefficient's standard error")
    if not (np.all(np.isfinite(coefficients)) and np.all(np.isfinite(errors)) and np.all(errors >= 0)):
        raise measure.MeasureError("a rail's ISF coefficient or its error is not finite")

    def rms(values):
        return math.sqrt(values[0] ** 2 + float(np.sum(values[1:] ** 2)) / 2)
    return rms(coefficients) + spread * rms(errors)


def kick_deck(where, run_folder, band, vlock, kicks, charges, stop, moments):
    """The ring bench's deck at one setting, with charge kicks at the times kicks on their nodes (charges holds each
    node's charge at every kick, nil where it is not kicked; an array alone is the first kicked node's), the jitter
    time step, the ring on its own supply, and its state saved at each held moment."""
    text, _ = characterise.ring_deck(where, run_folder, [(band, vlock)], "isf")
    if not isinstance(charges, dict):
        charges = {KICKED_NODES[0]: charges}
    if not charges or any(np.shape(value) != np.shape(kicks) for value in charges.values()):
        raise common.BenchError("one charge for each kick on each kicked node")
    source = ""
    for node, node_charges in charges.items():
        points = ["0 0"]
        for kick, charge in zip(kicks, node_charges):
            if charge != 0:
                height = charge / (KICK_WIDTH / 2)
                points += [f"{kick:.6g} 0", f"{kick + KICK_WIDTH / 2:.6g} {height:.6g}", f"{kick + KICK_WIDTH:.6g} 0"]
        if len(points) == 1:
            raise common.BenchError(f"no kick on {node}")
        label = re.sub(r"\W", "_", node)
        source += f"Ikick_{label} 0 {node} pwl({' '.join(points)})\n"
    text, count = re.subn(r"(?m)^\.tran .*$", f".tran {STEP:g} {stop:.6g} 0 {STEP:g} uic", text)
    text, supplies = re.subn(r"(?m)^(Xring .*) vdd vss ring$", r"\1 vdd_ring vss ring\nVring_supply vdd vdd_ring 0",
                             text)
    text, data = re.subn(r"(?m)^(wrdata isf\.data .*)$", r"\1 i(vring_supply)", text)
    if count != 1 or supplies != 1 or data != 1 or "\n.ic " not in text or "\n.control\nrun\n" not in text:
        raise common.BenchError("the ring bench's deck has no single .tran, .ic, ring, run and wrdata line to extend")

    # a stop at each held moment saves the whole state there, for the held decks' nodesets
    steps = []
    for k, moment in enumerate(moments):
        steps += [f"stop when time gt {moment:.6g}", "run" if k == 0 else "resume", f"wrnodev state{k}.ic", "delete all"]
    steps.append("resume")
    text = text.replace("\n.control\nrun\n", "\n.control\n" + "\n".join(steps) + "\n", 1)
    return text.replace("\n.ic ", "\n" + source + ".ic ", 1)


def held_deck(where, run_folder, band, vlock, level, rails, vbn, states, raw, f0):
    """The ring at DC with every tap held at its level of one cycle point, the rails at theirs and vbn at the bias
    cell's own level: .noise of the current into the holder of ph0, vps and vns in turn, over the low sweep and at f0
    to HARMONICS f0 (noise_raw names the files). Every node inside starts from the kick transient's own state at that
    moment.

    The held decks carry the noise of the ring's own devices, the rails cell's included, as short-circuit currents
    into the held nodes, and the ISF of each node weights its own. vbn is held by a noiseless source, so the bias
    cell's noise is not in them: it reaches the ring only as the low-frequency modulation of the rails' current
    through vbn (bias_noise_deck). The nmos source's and the amplifier's own noise, and every stage's current into
    the rails, reach the ring only through the rails' kicks.

    The tap loads are left out: they reach a held tap only through their gates. By hand at tt wire 1, one held point
    with the ring bench's interpolators and mux inputs on the taps gave them 1.2e-5 of the noise into ph0's holder at
    1 GHz and less below, for ten times the CPU of the operating point."""
    if len(rails) != len(RAIL_NODES):
        raise common.BenchError(f"one level for each rail of {RAIL_NODES}")
    lines = ["held ring noise"] + ring_lines(where, run_folder, band, vlock, level) + states
    lines += [f"Vbn vbn 0 dc {vbn:.6g} ac 0"]
    for node, value in zip(RAIL_NODES, rails):
        name = rail_name(node)
        lines += [f"Vhold_{name} {node} 0 dc {value:.6g} ac 0", f"H{name} {name}_current 0 Vhold_{name} 1"]
    # .noise runs with ngspice's default solver, because KLU gives wrong noise. The bank's nodes float at DC
    # behind their off switches, so a shunt gives them an operating point. With 1e12 ohm the operating point came
    # only from ngspice's transient start (about 5 CPU s a point at tt) and failed at one point at ff and -40 C. With
    # 1e9 ohm it converges directly in 0.3 s, and by hand at tt wire 1 the noise into ph0's holder moved less than
    # 2e-5 from that with 1e10 ohm
    lines += [".options method=trap rshunt=1e9 @OPTIONS@", ".control", "set filetype=ascii"]
    plot = 1
    for held in KICKED_NODES + held_pairs():
        output = ", ".join(held_output(node) for node in (held if isinstance(held, tuple) else (held,)))
        lines += [f"noise v({output}) vhold0 {NOISE_SWEEP} 1", f"setplot noise{plot}",
                  f"write {noise_raw(raw, held)}",
                  f"noise v({output}) vhold0 lin {HARMONICS} {f0:.9g} {HARMONICS * f0:.9g} 1",
                  f"setplot noise{plot + 2}", f"write {noise_raw(raw, held, True)}"]
        plot += 4
    return "\n".join(lines + [".endc", ".end", ""])


def gain_deck(where, run_folder, band, vlock, level, vbn, states):
    """The ring at DC with the taps held at one cycle point and the rails free: the ring current's gain from vbn by
    .ac at 1 kHz (from_vbn) and the ring current at two operating points VBN_STEP either side (ring_low,
    ring_high)."""
    lines = ["ring gain from vbn"] + ring_lines(where, run_folder, band, vlock, level) + states
    lines += [f"Vbn vbn 0 dc {vbn:.6g} ac 0", ".options method=trap rshunt=1e9 @OPTIONS@", ".control"]
    for label, value in (("low", vbn - VBN_STEP), ("high", vbn + VBN_STEP)):
        lines += [f"alter vbn dc={value:.6g}", "op", f"let ring_{label} = v(ring_current)", f"print ring_{label}"]
    lines += [f"alter vbn dc={vbn:.6g}", "alter vhold0 acmag=0", "alter vbn acmag=1", "ac lin 1 1e3 1e3",
              "let from_vbn = real(v(ring_current))", "print from_vbn"]
    return "\n".join(lines + [".endc", ".end", ""])


def vbn_gain(text, tolerance=0.02):
    """The ring current's gain from vbn (A/V) that the gain deck printed. Its .ac reading must be positive and agree
    with the secant of the two operating points within tolerance, or the gain was read from the wrong source or sign."""
    found = {}
    for name in ("ring_low", "ring_high", "from_vbn"):
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if not match:
            raise common.BenchError(f"the gain deck printed no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise common.BenchError(f"the gain deck's {name} {match.group(1)!r} is not a number") from None
    secant = (found["ring_high"] - found["ring_low"]) / (2 * VBN_STEP)
    if not (found["from_vbn"] > 0 and secant > 0):
        raise common.BenchError(f"the ring current falls as vbn rises (.ac {found['from_vbn']:.4g} A/V, secant "
                                f"{secant:.4g} A/V)")
    if abs(found["from_vbn"] / secant - 1) > tolerance:
        raise common.BenchError(f"the ring current's gain from vbn reads {found['from_vbn']:.4g} A/V by .ac and "
                                f"{secant:.4g} A/V between operating points")
    return found["from_vbn"]


def rail_name(node):
    return node.split(".")[-1]


def held_pairs():
    """Pairs of held nodes whose holders' current difference a held deck's .noise reads, for the cross spectra."""
    return [(a, b) for index, a in enumerate(KICKED_NODES) for b in KICKED_NODES[index + 1:]]


def held_output(node):
    if node == TAP_NODE:
        return "node_current"
    if node in RAIL_NODES:
        return f"{rail_name(node)}_current"
    raise common.BenchError(f"{node} is not a held node with its noise")


def noise_raw(raw, held, harmonics=False):
    """A held deck's raw file for one held node or the difference of a pair: raw itself for ph0's low sweep, with
    the rails' and pairs' names and _harmonics before the suffix for the others."""
    stem = re.sub(r"\.raw$", "", raw)
    nodes = held if isinstance(held, tuple) else (held,)
    for node in nodes:
        held_output(node)
    if nodes != (TAP_NODE,):
        stem += "".join("_" + rail_name(node) for node in nodes)
    return stem + ("_harmonics" if harmonics else "") + ".raw"


def harmonic_raw(raw):
    return noise_raw(raw, TAP_NODE, True)


def held_variants(text):
    """The held deck as it is, then with more gmin and source steps and iterations."""
    return [text.replace("@OPTIONS@", ""),
            text.replace("@OPTIONS@", "gminsteps=100 srcsteps=100 itl1=2000 itl6=2000")]


def ring_lines(where, run_folder, band, vlock, level):
    netlist, kit = ring_cells(run_folder)
    phases = " ".join(f"ph{i}" for i in range(PHASES))
    lines = [f".include {common.header(where, run_folder)}", f".include {netlist}", kit,
             f".include {common.ROOT / 'spice' / 'ring.sp'}",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", f"Vctrl vctrl 0 dc {vlock:.6g} ac 0"]
    lines += common.segment_sources(band, where.vdd)
    lines += ["Vring_supply vdd_ring 0 {vdd}", "Vring_ground vss_ring 0 0",
              f"Xring vbn {common.segment_nets()} {phases} vdd_ring vss_ring ring"]
    lines += [f"Vhold{i} ph{i} 0 dc {level[i]:.6g} ac {1 if i == 0 else 0}" for i in range(PHASES)]

    # sensed currents as voltages: ph0's holder, and the mean of the ring's supply and ground currents
    lines += ["Hnode node_current 0 Vhold0 1", "Hsupply supply_half 0 Vring_supply -0.5",
              "Hring ring_current supply_half Vring_ground 0.5"]
    return lines


def bias_noise_deck(where, run_folder, vlock, gain):
    """The bias cell alone with the ring's current as gain v(vbn): .noise of that current referred to vctrl. vbn is
    the bias cell's only output into the ring, through the rails' nmos source and the amplifier's tail, so every
    device of the chain reaches the ring this way and no other. The rails cell's gates load vbn by their capacitance
    only and are left out, which can only overstate the chain's noise above the pole they would make with the vbn
    diode."""
    if not gain > 0:
        raise common.BenchError(f"the ring current's gain from vbn is {gain:g} A/V")
    netlist = common.netlist(run_folder, ["bias"])
    return "\n".join(["bias noise", f".include {common.header(where, run_folder)}", f".include {netlist}",
                      "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", f"Vctrl vctrl 0 dc {vlock:.6g} ac 1",
                      "Xbias vdd vss en vss vctrl iref vbn vref_lo vref_mid vref_hi bias",
                      "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
                      f"Ebn ring_current 0 vbn 0 {gain:.6g}",
                      ".options method=trap", ".control", "set filetype=ascii",
                      f"noise v(ring_current) vctrl {NOISE_SWEEP} 1", "setplot noise1", "write bias.raw",
                      ".endc", ".end", ""])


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
             "Xbias vdd vss vdd vdd vctrl iref vbn vref_lo vref_mid vref_hi bias",
             characterise.instance("cp", "cp", ports, nets),
             ".options method=trap abstol=1e-10 gmin=1e-10 itl1=1000",
             ".control", "set filetype=ascii", f"noise v(pump_current) vhold {NOISE_SWEEP} 1", "setplot noise1",
             "write pump.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def detector_cell(netlist_path):
    """The detector as a cell named pfd_on whose flops take their reset and set from two last ports, flop_reset and
    flop_set, in place of the nets they had, so that a bench can hold both flops set."""
    ports, body = characterise.subckt(netlist_path, "pfd")
    kit = common._kit_subcircuits()
    flops, lines = 0, []
    for line in body:
        words = line.split()
        cell = words[-1].lower() if words else ""
        if words and words[0].lower().startswith("x") and cell in kit:
            pins = [pin.lower() for pin in kit[cell].split("\n", 1)[0].split()[2:]]
            if FLOP_RESET in pins and FLOP_SET in pins and len(pins) == len(words) - 2:
                words[1 + pins.index(FLOP_RESET)] = "flop_reset"
                words[1 + pins.index(FLOP_SET)] = "flop_set"
                line, flops = " ".join(words), flops + 1
        lines.append(line)
    if flops != 2:
        raise common.BenchError(f"the detector has {flops} flops with a reset and a set, not two")
    return "\n".join([f".subckt pfd_on {' '.join(ports)} flop_reset flop_set"] + lines + [".ends pfd_on", ""])


def detector_deck(where, run_folder, vlock, code):
    """Detector, bias and pump at DC with both flops held set, as in the reset pulse before the reset arrives, ref and
    fb high and vctrl held: .noise of the current into vctrl, with the detector's own output stages driving the pump's
    switches."""
    cells = common.netlist(run_folder, ["pfd", "bias", "cp"])
    ports, nets = characterise._pump_nets(cells, code)
    nets["vzero"] = "vctrl"
    pfd_ports, _ = characterise.subckt(cells, "pfd")
    pfd_nets = {port: port for port in pfd_ports}
    pfd_nets.update({"ref": "vdd", "fb": "vdd"})
    lines = ["detector noise", f".include {common.header(where, run_folder)}", f".include {cells}",
             detector_cell(cells), "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vhold vctrl 0 dc {vlock:.6g} ac 1", "Hpump pump_current 0 Vhold 1",
             "Xbias vdd vss vdd vdd vctrl iref vbn vref_lo vref_mid vref_hi bias",
             f"Xpfd {' '.join(pfd_nets[port] for port in pfd_ports)} vdd vss pfd_on",
             characterise.instance("cp", "cp", ports, nets),
             # the operating point took 11 CPU s with the shunt and 15 s without it at tt (by hand)
             ".options method=trap abstol=1e-10 gmin=1e-10 itl1=1000 rshunt=1e9",
             ".control", "set filetype=ascii", f"noise v(pump_current) vhold {NOISE_SWEEP} 1", "setplot noise1",
             "write detector.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def same_pump(driven, ideal):
    """Median ratio of the pump's own noise with the detector driving its switches to that with the pump deck's
    ideal drives. Switches left off by the detector show as a ratio far below one."""
    driven, ideal = np.asarray(driven, float), np.asarray(ideal, float)
    if driven.shape != ideal.shape or driven.size < 1 or np.any(ideal <= 0) or not np.all(np.isfinite(driven)):
        raise measure.MeasureError("the pump's noise must come at the same frequencies from both decks")
    return float(np.median(driven / ideal))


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
    band, vlock, kvco, icp = characterise.lock_setting(where, run_folder, taps, TARGET, RATIO)
    loop = linear.open_loop(icp * pump["i_unit"], kvco, RATIO, r1, c1, c2)
    cpu = {"lock": common.cpu_seconds()}

    # charge kicks at the lock point, the ring's state saved at the held moments of a quiet cycle
    period = 1 / TARGET
    first = QUIET_START + QUIET_CYCLES * period
    tap_count = int(common.option("--kicks") or KICKS)
    rail_count = int(common.option("--rail-kicks") or RAIL_KICKS)
    kicks, charges, settle = kick_schedule(first, period, tap_count, rail_count)
    stop = kicks[-1] + (settle[-1] + 1.5) * period
    points = int(common.option("--held-points") or HELD_POINTS)
    moments = first - 2 * period + period * np.arange(points) / points
    for old in run_folder.glob("held*.raw"):
        old.unlink()

    # by hand, --reuse-isf 1 keeps a finished kick transient of the very same deck, to reweight its noise
    deck = kick_deck(where, run_folder, band, vlock, kicks, charges, stop, moments)
    reused = (common.option("--reuse-isf") == "1" and (run_folder / "isf.data").exists()
              and (run_folder / "isf.sp").exists() and (run_folder / "isf.sp").read_text() == deck)
    if not reused:
        for old in run_folder.glob("state*.ic"):
            old.unlink()
        common.ngspice(deck, run_folder, "isf")
    try:
        time, waves = measure.read_wrdata(run_folder / "isf.data", [f"ph{i}" for i in range(PHASES)] + ["ring"])
        edges = [measure.crossings(time, waves[f"ph{i}"], where.vdd / 2, "rise") for i in range(PHASES)]
        quiet = [tap[(tap > QUIET_START) & (tap < first)] for tap in edges]
        measured = characterise.tap_frequency(quiet)
        after = [tap[tap > QUIET_START] for tap in edges]
        shifts, phases = kick_shifts(after, kicks, 1 / measured, settle)

        # the rails' shifts read two cycles sooner, to show how far they still move at six
        on_rails = settle > SETTLE_CYCLES
        sooner, _ = kick_shifts(after, kicks, 1 / measured, np.where(on_rails, settle - 2, settle))
        settling_change = float(np.sqrt(np.mean((sooner - shifts)[on_rails] ** 2) / np.mean(shifts[on_rails] ** 2)))
        ring_power = measure.mean_power(time, waves["ring"], where.vdd, quiet[0][0], quiet[0][-1])
        states = [measure.saved_state((run_folder / f"state{k}.ic").read_text(errors="replace")) for k in range(points)]
    except OSError as error:
        raise common.BenchError(f"isf: {error}") from None
    except measure.MeasureError as error:
        raise common.BenchError(f"isf: {error}") from None
    if not ring_power > 0:
        raise common.BenchError(f"isf: the ring draws {ring_power:g} W from its supply")
    period = 1 / measured
    cpu["isf"] = common.cpu_seconds()
    start = quiet[0][-2]
    inside = (time >= start) & (time <= start + period)
    swing = float(np.ptp(waves[TAP_NODE][inside]))
    on_tap = charges[TAP_NODE] != 0

    # every node's ISF on the tap's q_max, which cancels in each node's phase noise; the rails' from their shared
    # slots, and vps's bound for a rail near the fit's floor
    gammas = {}
    try:
        q_max = kick_capacitance(time, waves[TAP_NODE], kicks[charges[TAP_NODE] > 0], KICK_CHARGE, period) * swing
        held_phases = moment_phases(edges[0], [moment for moment, _ in states], period)
        gammas[TAP_NODE] = isf_at(shifts[on_tap], phases[on_tap], period, charges[TAP_NODE][on_tap], q_max,
                                  held_phases)
        rail_fit = separate_rails(shifts[on_rails], phases[on_rails],
                                  {node: charges[node][on_rails] for node in RAIL_NODES}, period, q_max)
        fitted = {node: rail_isf_at(rail_fit["isf"][node], held_phases) for node in RAIL_NODES}
        vps_bound = rail_isf_bound(rail_fit["isf"]["xring.vps"], rail_fit["errors"]["xring.vps"])
        gammas["xring.vns"] = fitted["xring.vns"]
        gammas["xring.vps"] = np.zeros(len(states))
    except measure.MeasureError as error:
        raise common.BenchError(f"isf: {error}") from None

    # ring noise at the held moments, from the transient's own state there; the gain deck at the first
    vbn = characterise.bias_op(where, run_folder, vlock)["vbn"]
    low, upper = {}, {}
    for k, (_, values) in enumerate(states):
        try:
            level, rails, starts = tap_levels(values), rail_levels(values), nodesets(values)
        except measure.MeasureError as error:
            raise common.BenchError(f"held point {k}: {error}") from None
        if k == 0:
            free = starts + [f".nodeset v({node})={value:.6g}" for node, value in zip(RAIL_NODES, rails)]
            gain_text, _ = characterise.converged(
                run_folder, "vbn_gain", held_variants(gain_deck(where, run_folder, band, vlock, level, vbn, free)))
            from_vbn = vbn_gain(gain_text)
        text = held_deck(where, run_folder, band, vlock, level, rails, vbn, starts, f"held{k}.raw", measured)
        characterise.converged(run_folder, f"held{k}", held_variants(text))
        try:
            for held in KICKED_NODES + held_pairs():
                f_sweep, devices = device_spectra(read_raw(run_folder / noise_raw(f"held{k}.raw", held)))
                above = harmonic_spectra(read_raw(run_folder / noise_raw(f"held{k}.raw", held, True)), measured)
                if set(above) != set(devices):
                    raise measure.MeasureError("the harmonic noise plot names other devices than the low sweep")
                for name, spectrum in devices.items():
                    if group(name) == "ring":
                        low.setdefault(held, {}).setdefault(name, []).append(spectrum)
                        upper.setdefault(held, {}).setdefault(name, []).append(above[name])
        except measure.MeasureError as error:
            raise common.BenchError(f"held point {k}: {error}") from None
    common.ngspice(bias_noise_deck(where, run_folder, vlock, from_vbn), run_folder, "bias_noise")
    try:
        # each node alone, as if the nodes' noise were independent, for comparison
        terms = {node: node_terms(gammas[node], f_sweep, low[node], upper[node]) for node in KICKED_NODES}
        white_terms, flicker = terms[TAP_NODE]["total"]
        white = float(np.sum(white_terms))
        white_1ghz = floor_white(gammas[TAP_NODE], f_sweep, [np.array(s) for s in low[TAP_NODE].values()], 1e9)

        # each device over the tap and the rails at once
        parts = ring_shares(gammas, f_sweep, low, upper)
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

    # the detector's output stages on the pump's switches, also only in the reset pulse
    common.ngspice(detector_deck(where, run_folder, vlock, icp), run_folder, "detector_noise")
    try:
        f_detector, detector_devices = device_spectra(read_raw(run_folder / "detector.raw"))
        ratio = same_pump(sum(s for name, s in detector_devices.items() if group(name) == "pump"),
                          sum(s for name, s in pump_devices.items() if group(name) == "pump"))
    except measure.MeasureError as error:
        raise common.BenchError(f"detector noise: {error}") from None
    if not 0.5 < ratio < 2:
        raise common.BenchError(f"detector noise: the pump's noise is {ratio:.3g} times that with ideal drives, so "
                                "its switches are not on as in the reset pulse")
    detector_current = duty * sum(s for name, s in detector_devices.items() if group(name) == "detector")
    if not np.any(detector_current > 0):
        raise common.BenchError("detector noise: no device of the detector in the noise plot")

    # phase noise by source and the integrated jitter
    f = noise.offsets()
    ring_free = sum(ISF_NODES * rail_phase_noise(f, f_sweep, term, q_max) for term in parts["tap"].values())
    rails_free = sum(rail_phase_noise(f, f_sweep, term, q_max) for term in parts["rails"].values())
    tap_alone = ISF_NODES * noise.oscillator_phase_noise(f, 1.0, 1.0, q_max, white,
                                                         noise.resample(f_sweep, flicker, f))
    nodes_alone = tap_alone + sum(rail_phase_noise(f, f_sweep, terms[node]["total"], q_max) for node in RAIL_NODES)
    bias_psd = noise.resample(f_bias, sum(bias_vctrl.values()), f)
    sources = {
        "ring": ring_free * noise.high_pass(f, loop),
        "rails": rails_free * noise.high_pass(f, loop),
        "bias": noise.locked_from_vctrl(f, bias_psd, kvco, loop),
        "pump": noise.locked_from_vctrl(f, noise.pump_vctrl_psd(f, noise.resample(f_pump, pump_current, f), r1, c1, c2),
                                        kvco, loop),
        "detector": noise.locked_from_vctrl(
            f, noise.pump_vctrl_psd(f, noise.resample(f_detector, detector_current, f), r1, c1, c2), kvco, loop),
        "r1": noise.locked_from_vctrl(f, noise.resistor_vctrl_psd(f, r1, c1, c2, where.temp), kvco, loop),
    }
    total = sum(sources.values())
    high_pass = noise.high_pass(f, loop)

    # vps's ISF sits at the fit's floor, so the figures above weight vps by nil, and its share is bounded apart: a
    # flat ISF of rail_isf_bound with the sign that gives each device the more. The fitted ISF, for comparison
    def free(kind, terms):
        return (ISF_NODES if kind == "tap" else 1) * rail_phase_noise(f, f_sweep, terms, q_max)

    try:
        flat = {sign: ring_shares(dict(gammas, **{"xring.vps": np.full(len(states), sign * vps_bound)}), f_sweep, low,
                                  upper) for sign in (1.0, -1.0)}
        flat["fitted"] = ring_shares(dict(gammas, **{"xring.vps": fitted["xring.vps"]}), f_sweep, low, upper)
        bounded = larger_terms([flat[1.0], flat[-1.0]],
                               lambda kind, terms: noise.jitter(f, free(kind, terms) * high_pass, TARGET))
    except measure.MeasureError as error:
        raise common.BenchError(f"noise: {error}") from None
    bound_sources = dict(sources)
    for kind, name in (("tap", "ring"), ("rails", "rails")):
        bound_sources[name] = sum(free(kind, terms) for terms in bounded[kind].values()) * high_pass
    gamma_rms, gamma_dc = noise.isf_moments(gammas[TAP_NODE])
    own = float(np.interp(1e6, f, ring_free + rails_free))
    result = {"jitter_ps": noise.jitter(f, total, TARGET) * 1e12,
              "ring_fom_dbc": noise.figure_of_merit(own, measured, ring_power)}
    for name, ssb in sources.items():
        result[f"jitter_{name}_ps"] = noise.jitter(f, ssb, TARGET) * 1e12
    result["jitter_bias_rails_ps"] = noise.jitter(f, sources["bias"] + sources["rails"], TARGET) * 1e12
    result["jitter_vps_bound_ps"] = noise.jitter(f, sum(bound_sources.values()), TARGET) * 1e12
    result["jitter_rails_vps_bound_ps"] = noise.jitter(f, bound_sources["rails"], TARGET) * 1e12
    result["jitter_ring_vps_bound_ps"] = noise.jitter(f, bound_sources["ring"], TARGET) * 1e12
    result["jitter_rails_vps_fitted_ps"] = noise.jitter(
        f, sum(free("rails", terms) for terms in flat["fitted"]["rails"].values()) * high_pass, TARGET) * 1e12
    result["jitter_ring_tap_alone_ps"] = noise.jitter(f, tap_alone * high_pass, TARGET) * 1e12
    result["jitter_ring_nodes_alone_ps"] = noise.jitter(f, nodes_alone * high_pass, TARGET) * 1e12
    result["rails_settling_change"] = settling_change
    try:
        result["vns_gain_ratio"] = rail_gain_ratio(fitted["xring.vns"], q_max, kvco, math.sqrt(float(gain[0])))
    except measure.MeasureError as error:
        raise common.BenchError(f"noise: {error}") from None
    result["isf_reused"] = int(reused)
    result["ring_devices"] = len(parts["tap"])
    result["rails_devices"] = len(parts["rails"])
    bias_free = noise.vco_phase_noise(f, bias_psd, kvco)
    for label, offset in (("1mhz", 1e6), ("10mhz", 10e6)):
        result[f"ring_pn_{label}_dbc"] = float(noise.dbc(np.interp(offset, f, ring_free)))
        result[f"rails_pn_{label}_dbc"] = float(noise.dbc(np.interp(offset, f, rails_free)))
        result[f"bias_pn_{label}_dbc"] = float(noise.dbc(np.interp(offset, f, bias_free)))
    result["ring_power_mw"] = ring_power * 1e3

    # white term by harmonic of the cycle, as shares, and against the floor at the low sweep's top
    for n in range(HARMONICS + 1):
        result[f"white_h{n}"] = float(white_terms[n] / white)
    result[f"white_above_h{HARMONICS}"] = float(np.sum(white_terms[HARMONICS + 1:]) / white)
    result["white_ratio_1ghz"] = white / white_1ghz
    result["pump_driven_ratio"] = ratio
    result.update({
        "isf_rms": gamma_rms, "isf_dc": gamma_dc, "q_max_fc": q_max * 1e15, "swing_v": swing,
        **{f"isf_{rail_name(node)}_{label}": value for node in RAIL_NODES
           for label, value in zip(("rms", "dc"), noise.isf_moments(fitted.get(node, gammas[node])))},
        **{f"isf_{rail_name(node)}_err": float(rail_fit["errors"][node][0]) for node in RAIL_NODES},
        "isf_vps_bound": vps_bound, "rails_residual_fs": rail_fit["residual"] * 1e15,
        "rails_charge_free_fs": rail_fit["even"] * 1e15,
        "vbn_v": vbn, "ring_gain_vbn_ma_v": from_vbn * 1e3,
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
    rails_shares = {name: noise.jitter(f, rail_phase_noise(f, f_sweep, term, q_max) * high_pass, TARGET)
                    for name, term in parts["rails"].items()}
    for name, value in sorted(rails_shares.items(), key=lambda item: -item[1])[:5]:
        result["jitter_rails_" + re.sub(r"\W", "_", name.split(".", 2)[-1]) + "_ps"] = value * 1e12
    result.update({"cpu_lock_s": cpu["lock"], "cpu_isf_s": cpu["isf"] - cpu["lock"], "cpu_held_s": cpu["held"] - cpu["isf"],
                   "cpu_pump_s": common.cpu_seconds() - cpu["held"]})
    plot = common.option("--plot")
    if plot:
        plot_sources(plot, f, sources, f"phase noise by source, {where.tag}, 5.0 GHz, estimate")
    common.report("noise", result)
