#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import common  # noqa: E402
import measure  # noqa: E402

DRIVER = "INVx2_ASAP7_75t_L"
PERIOD = 200e-12
EDGE = 20e-12
CYCLES = 4
WARMUP = 3e-9


def deck(where, run_folder, ring=None):
    """Taps from kit inverters at 5 GHz, or from the ring itself at (band, vctrl) when ring is given."""
    interpolators = ["interp", "interp_even"]
    cells = common.netlist(run_folder, interpolators if ring is None else ["bias", "ring_stage", "ring_rails", *interpolators])
    taps = " ".join(f"ph{i}" for i in range(10))
    outputs = " ".join(f"p{j}" for j in range(20))
    lines = ["phase generator check", f".include {common.header(where, run_folder)}", f".include {cells}",
             common.kit_cells([DRIVER], run_folder, cells), f".include {common.ROOT / 'spice' / 'phases.sp'}"]

    if ring is None:
        lines += ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
        high = PERIOD / 2 - EDGE
        for i in range(10):
            delay = PERIOD + i * PERIOD / 10
            lines.append(f"Vs{i} s{i} 0 PULSE({{vdd}} 0 {delay:.6g} {EDGE:g} {EDGE:g} {high:.6g} {PERIOD:g})")
            lines.append(f"Xd{i} vss vdd s{i} ph{i} {DRIVER}")
            lines.append(f"Xserializer{i} vss vdd ph{i} serializer{i} {DRIVER}")
        stop, options = (CYCLES + 1) * PERIOD, ""
    else:
        band, vctrl = ring
        lines += [f".include {common.ROOT / 'spice' / 'ring.sp'}", "Vdd vdd 0 pwl(0 0 200p {vdd})", "Vss vss 0 0",
                  "Ven en 0 {vdd}", f"Vctrl vctrl 0 {vctrl:g}",
                  "Xbias vdd vss en vss vctrl iref vbn vref_lo vref_mid vref_hi bias",
                  "Npump_diode iref iref vss vss nmos_lvt l=40n nfin=4",
                  f"Xring vbn {common.segment_nets()} {taps} vdd vss ring", ".ic v(ph0)=0 v(ph5)=0.3",
                  characterise.filter_start(where, run_folder)]
        lines += common.segment_sources(band, where.vdd)
        stop, options = WARMUP + CYCLES * PERIOD * 1.5, " uic"

    # the mux inputs, taken as one kit inverter a phase
    lines.append(f"Xphases {taps} {outputs} vdd vss phases")
    lines += [f"Xload{j} vss vdd p{j} load{j} {DRIVER}" for j in range(20)]

    saves = " ".join(f"v(p{j})" for j in range(20)) + " " + " ".join(f"v(ph{i})" for i in range(10))
    lines += [".options method=trap", f".tran 0.25p {stop:.6g} 0 1p{options}", ".control", "run",
              f"wrdata waves.txt {saves}", ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def step_times(time, waves, vdd, period):
    """Rising edges of p0..p19 in the last whole period, and the nineteen steps plus the wrap from p19 to p0."""
    start = time[-1] - period - period / 2
    edges = []
    for j in range(20):
        rising = measure.crossings(time, waves[f"p{j}"], vdd / 2, "rise")
        rising = rising[rising >= start]
        if rising.size == 0:
            raise common.BenchError(f"p{j} has no rising edge after {start:g} s")
        edges.append(rising[0])
    edges = np.array(edges)
    steps = np.mod(np.diff(np.append(edges, edges[0] + period)), period)
    return edges, steps


def run(argv):
    options = dict(zip(argv[::2], argv[1::2]))
    ring = (int(options.pop("--band")), float(options.pop("--vctrl"))) if "--band" in options else None
    where = common.point([item for pair in options.items() for item in pair])
    run_folder = common.folder("phases" if ring is None else f"phases_b{ring[0]}_v{ring[1]:g}", where)
    common.ngspice(deck(where, run_folder, ring), run_folder, "phases")
    names = [f"p{j}" for j in range(20)] + [f"ph{i}" for i in range(10)]
    try:
        time, waves = measure.read_wrdata(run_folder / "waves.txt", names)
        tap = measure.crossings(time, waves["ph0"], where.vdd / 2, "rise")
        period = PERIOD if ring is None else float(np.mean(np.diff(tap[-4:])))
        edges, steps = step_times(time, waves, where.vdd, period)
    except measure.MeasureError as error:
        raise common.BenchError(str(error)) from None
    delay = measure.lag(tap, edges[:1], period)[0]
    spacing = []
    for i in range(10):
        early = measure.crossings(time, waves[f"ph{i}"], where.vdd / 2, "rise")
        late = measure.crossings(time, waves[f"ph{(i + 1) % 10}"], where.vdd / 2, "rise")
        spacing.append(np.median(measure.lag(early, late, period)))
    interpolation = [steps[2 * i] - spacing[i] / 2 for i in range(10)]
    figures = {f"step{j}_ps": float(step * 1e12) for j, step in enumerate(steps)}
    figures["step_err_ps"] = float(np.max(np.abs(steps - period / 20)) * 1e12)
    figures["interp_err_ps"] = float(np.max(np.abs(interpolation)) * 1e12)
    figures["delay_ps"] = float(delay * 1e12)
    figures["frequency_ghz"] = 1e-9 / period
    common.report("phases", figures)


if __name__ == "__main__":
    try:
        run(sys.argv[1:])
    except common.BenchError as error:
        print(f"check failed: {error}", file=sys.stderr)
        sys.exit(1)
