import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import common  # noqa: E402
import measure  # noqa: E402

REF_HZ = 250e6
PERIOD = 1 / REF_HZ
RATIO = 20
TARGET = RATIO * REF_HZ
FIRST_EDGE = 1e-9
EDGE = 20e-12
HELD_CYCLES = 2
FREE_CYCLES = 6
WINDOW_CYCLES = 2
SAMPLES = 4000
MAX_STEP = 100e-12
PACE_STEP = 2e-12
PACE_BEFORE = 20e-12
PACE_AFTER = 320e-12
PACE_FALL = 100e-12
REPEAT_LIMIT = 0.01
RESIDUAL_LIMIT = 0.1e-12


def cycle_charges(time, current, start, period, cycles):
    """Charge in each of cycles whole periods from start."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("charge needs equal, finite time and current arrays")
    if start < time[0] or start + cycles * period > time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"{cycles} cycles from {start:g} s run past the waveform's end at {time[-1]:g} s")
    charges = []
    for k in range(cycles):
        low, high = start + k * period, start + (k + 1) * period
        inside = (time > low) & (time < high)
        grid = np.concatenate(([low], time[inside], [high]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def filter_charge(time, vctrl, zero, start, period, c1, c2):
    """Charge that the filter took in over the last of the whole periods from start: C1 and C2 times the change of
    the zero node's and vctrl's means from the cycle before. Charge moving between the two capacitors cancels."""
    _, zeros = cycles_of(time, zero, start, period, 2)
    _, controls = cycles_of(time, vctrl, start, period, 2)
    means = c1 * zeros.mean(axis=1) + c2 * controls.mean(axis=1)
    return float(means[-1] - means[0])


def cancelling_offset(offset, charge, current):
    """fb's lag behind ref that cancels a cycle's net charge measured at offset, where fb later by dt adds current
    times dt."""
    if not (math.isfinite(offset) and math.isfinite(charge) and math.isfinite(current)) or current <= 0:
        raise measure.MeasureError("the offset needs a finite offset and charge and a positive pump current")
    return offset - charge / current


def cycles_of(time, value, start, period, cycles, samples=SAMPLES):
    """value on a uniform grid of samples points a period over cycles whole periods from start, one row a cycle."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value must be equal arrays of two or more samples")
    if not np.all(np.isfinite(value)):
        raise measure.MeasureError("waveform holds a value that is not finite")
    if cycles < 2:
        raise measure.MeasureError("the ripple needs two whole cycles or more")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"{cycles} cycles from {start:g} s need the waveform from {start:g} to {stop:g} s, "
                                   f"not {time[0]:g} to {time[-1]:g} s")
    grid = start + period * np.arange(cycles * samples) / samples
    return grid.reshape(cycles, samples), np.interp(grid, time, value).reshape(cycles, samples)


def secant(offsets, charges, current):
    """Charge per second of fb lag between two held offsets, or the pump's current where they coincide."""
    if len(offsets) != 2 or len(charges) != 2:
        raise measure.MeasureError("the secant needs two offsets, each with its charge")
    if offsets[1] == offsets[0]:
        return current
    return (charges[1] - charges[0]) / (offsets[1] - offsets[0])


def ripple(time, value, start, period, cycles=WINDOW_CYCLES, limit=REPEAT_LIMIT):
    """Ripple of value at 1 / period over cycles whole periods from start, once the linear drift is removed:
    its amplitude, the drift (per second), the last two cycles' largest difference as a share of the last cycle's
    peak-to-peak, and that peak-to-peak. A ripple that does not repeat within limit raises."""
    grid, cycle = cycles_of(time, value, start, period, cycles)
    means = cycle.mean(axis=1)
    slope = (means[-1] - means[0]) / ((cycles - 1) * period)
    flat = cycle - slope * (grid - start)
    swing = float(np.ptp(flat[-1]))
    if not swing > 0:
        raise measure.MeasureError("the waveform has no ripple")
    repeat = float(np.max(np.abs(flat[-1] - flat[-2])) / swing)
    if repeat > limit:
        raise measure.MeasureError(f"the last two cycles differ by {100 * repeat:.2f} % of the ripple, over "
                                   f"{100 * limit:g} %: not periodic yet")
    phasor = 2 * np.mean(flat * np.exp(-2j * np.pi * (grid - start) / period))
    return float(abs(phasor)), float(slope), repeat, swing


def spur_dbc(kvco, amplitude, f_ref=REF_HZ):
    """Narrow-band FM sideband of a control ripple of amplitude (V) at f_ref on a ring of gain kvco (Hz/V)."""
    if not all(math.isfinite(x) and x > 0 for x in (kvco, amplitude, f_ref)):
        raise measure.MeasureError("the spur needs a positive, finite gain, amplitude and reference frequency")
    return 20 * math.log10(kvco * amplitude / (2 * f_ref))


def clock_source(name, node, rises, period=PERIOD, edge=EDGE):
    """A plain-device inverter driven by a PWL source that falls at each of rises (so node rises there) and comes
    back half a period later."""
    points = ["0 {vdd}"]
    for rise in rises:
        fall = rise + period / 2
        points += [f"{rise:.9g} {{vdd}}", f"{rise + edge:.9g} 0", f"{fall:.9g} 0", f"{fall + edge:.9g} {{vdd}}"]
    return "\n".join([f"V{name} {name}_gate 0 pwl({' '.join(points)})",
                      f"X{name}_driver {name}_gate {node} vdd vss bench_inverter"])


def pacing(rises, period=PERIOD):
    """A dummy source whose breakpoints hold the time step to step from before each rising edge to after the reset,
    and around each falling edge."""
    windows = [(rise - PACE_BEFORE, rise + PACE_AFTER) for rise in rises]
    windows += [(rise + period / 2 - PACE_BEFORE, rise + period / 2 + PACE_FALL) for rise in rises]
    times = np.unique(np.concatenate([np.arange(low, high, PACE_STEP) for low, high in windows]))
    points = " ".join(f"{t:.9g} {k % 2}m" for k, t in enumerate(times[times > 0]))
    return f"Vpace pace 0 pwl(0 0 {points})\nRpace pace 0 1k"


def deck(where, run_folder, name, vlock, icp, offset, cycles, held):
    """Detector, pump, bias and (unless held) filter from an operating point with vctrl and the zero node at vlock,
    ref and fb edges every period with fb offset behind ref. held ties vctrl and the zero node to vlock by sources.
    Returns the deck and the start of the first of cycles whole periods, which ends the run."""
    cells = common.netlist(run_folder, ["pfd", "cp", "lf", "bias"])
    start = FIRST_EDGE - PERIOD / 4
    rises = FIRST_EDGE + PERIOD * np.arange(cycles)

    pfd_ports, _ = characterise.subckt(cells, "pfd")
    pump_ports, _ = characterise.subckt(cells, "cp")
    filter_ports, _ = characterise.subckt(cells, "lf")
    bias_ports, _ = characterise.subckt(cells, "bias")
    pump_nets = {port: port for port in pump_ports}
    pump_nets.update({f"icp{bit}": "vdd" if icp >> bit & 1 else "vss" for bit in range(6)})
    pump_nets.update({"en": "vdd", "force_lo": "vss", "force_mid": "vss", "force_hi": "vss"})
    bias_nets = {port: port for port in bias_ports}
    bias_nets.update({"en": "vdd", "fast": "vss"})

    lines = [f"spur bench {name}", f".include {common.header(where, run_folder)}", f".include {cells}",
             common.BENCH_INVERTER,
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             clock_source("ref", "ref", rises), clock_source("fb", "fb", rises + offset), pacing(rises),
             characterise.instance("pfd", "pfd", pfd_ports, {port: port for port in pfd_ports}),
             characterise.instance("cp", "cp", pump_ports, pump_nets),
             characterise.instance("bias", "bias", bias_ports, bias_nets)]
    if held:
        lines += [f"Vhold vctrl 0 {vlock:.6g}", f"Vzero vzero 0 {vlock:.6g}"]
        saves = "i(vhold) i(vzero)"
    else:
        lines += [characterise.instance("lf", "lf", filter_ports, {port: port for port in filter_ports}),
                  f".ic v(vctrl)={vlock:.6g} v(vzero)={vlock:.6g}"]
        saves = "v(vctrl) v(vzero)"

    # the detector's flops and their reset gate form a loop that the operating point can't always resolve
    lines += [".nodeset v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd}",
              ".options method=trap klu abstol=1e-10 gmin=1e-10 itl1=1000 itl6=1000",
              f".tran 1p {start + cycles * PERIOD:.6g} 0 {MAX_STEP:g}", ".control", "run",
              f"wrdata {name}.txt {saves}", ".endc", ".end", ""]
    return "\n".join(lines), start


def held_charge(where, run_folder, vlock, icp, offset):
    """Net charge into vctrl and the zero node over the last reference cycle, both held at vlock."""
    text, start = deck(where, run_folder, "held", vlock, icp, offset, HELD_CYCLES, held=True)
    common.ngspice_klu_first(text, run_folder, "held")
    time, columns = measure.read_wrdata(run_folder / "held.txt", ["ctrl", "zero"])
    return float(cycle_charges(time, columns["ctrl"] + columns["zero"], start, PERIOD, HELD_CYCLES)[-1])


def free_ripple(where, run_folder, vlock, icp, offset, c1, c2):
    """vctrl on the filter at offset: the ripple over the last whole cycles and the charge that the filter took in
    the last cycle, from its capacitors."""
    text, start = deck(where, run_folder, "free", vlock, icp, offset, FREE_CYCLES, held=False)
    common.ngspice_klu_first(text, run_folder, "free")
    time, columns = measure.read_wrdata(run_folder / "free.txt", ["vctrl", "zero"])
    window = start + (FREE_CYCLES - WINDOW_CYCLES) * PERIOD
    amplitude, _, repeat, swing = ripple(time, columns["vctrl"], window, PERIOD)
    charge = filter_charge(time, columns["vctrl"], columns["zero"], window, PERIOD, c1, c2)
    return amplitude, repeat, swing, charge


def run():
    where = common.point()
    run_folder = common.folder("spur", where)
    cpu = {"start": common.cpu_seconds()}

    pump = characterise.pump(where, run_folder)
    cpu["pump"] = common.cpu_seconds()
    taps = (pump["vref_lo"], pump["vref_mid"], pump["vref_hi"])
    band, vlock, kvco, icp = characterise.lock_setting(where, run_folder, taps, TARGET, RATIO)
    cpu["lock"] = common.cpu_seconds()
    current = icp * pump["i_unit"]
    _, c1, c2 = characterise.filter_values(common.netlist(run_folder, ["lf"]), where.params.get("rscale", 1.0),
                                           where.params.get("cscale", 1.0))

    try:
        # the offset that cancels the held cycle's charge at the pump's current, then on the secant through a
        # second held cycle there; the free run is checked against the same charge from the filter's capacitors
        charges = [held_charge(where, run_folder, vlock, icp, 0.0)]
        offsets = [0.0, cancelling_offset(0.0, charges[0], current)]
        charges.append(held_charge(where, run_folder, vlock, icp, offsets[1]))
        gain = secant(offsets, charges, current)
        offset = cancelling_offset(offsets[1], charges[1], gain)
        cpu["offset"] = common.cpu_seconds()
        amplitude, repeat, swing, residual = free_ripple(where, run_folder, vlock, icp, offset, c1, c2)
        free_runs = 1

        # the free filter's balance can sit about the check's width from the held runs' (ff 125 C wire 2), so one
        # more step is taken on the free run's own residual where it is over the check
        if abs(residual / gain) > RESIDUAL_LIMIT:
            offset = cancelling_offset(offset, residual, gain)
            amplitude, repeat, swing, residual = free_ripple(where, run_folder, vlock, icp, offset, c1, c2)
            free_runs = 2
        cpu["ripple"] = common.cpu_seconds()
        if abs(residual / gain) > RESIDUAL_LIMIT:
            raise measure.MeasureError(f"the filter takes {residual * 1e15:.4g} fC a cycle at {offset * 1e12:.3g} ps, "
                                       f"{residual / gain * 1e12:.3g} ps at the held runs' gain")
        figures = {"ref_spur_dbc": spur_dbc(kvco, amplitude)}
    except measure.MeasureError as error:
        raise common.BenchError(f"spur: {error}") from None

    figures.update({
        "ripple_uv": amplitude * 1e6, "ripple_pp_uv": swing * 1e6, "offset_ps": offset * 1e12,
        "charge_fc": charges[0] * 1e15, "charge_gain_ua": gain * 1e6, "residual_ps": residual / gain * 1e12,
        "repeat_pct": 100 * repeat, "free_runs": free_runs, "kvco_ghz_per_v": kvco / 1e9, "icp": icp,
        "icp_ua": current * 1e6, "band": band, "vlock": vlock})
    steps = list(cpu)
    figures.update({f"cpu_{name}_s": cpu[name] - cpu[before] for before, name in zip(steps, steps[1:])})
    common.report("spur", figures)
