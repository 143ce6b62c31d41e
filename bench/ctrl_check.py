#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import measure  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
RELEASE = 10e-9
# clk_fb's edges 1 ns off clk_ref's: with the two on the same instant the time step collapsed at 40 ns
FIRST_EDGE = 21e-9
REF_START = 2e-9
ON_CYCLES = 24
OFF_CYCLES = 20
OFF_DELAY = 10
MAX_STEP = 20e-12
SETTLE_LIMIT = 1e-9
PHASES = 20
PRESET = {"n": 20, "band": 9, "icp": 40, "mcode": 62}
WIDTHS = {"ptr": 5, "n": 5, "seg": 15, "icp": 6}
DRIVER = "INVx2_ASAP7_75t_L"
BUFFER = "BUFx2_ASAP7_75t_L"
IMAGE = common.ROOT / "build" / "rtl" / "ctrl_cosim.vvp"
CTRL = common.ROOT / "spice" / "ctrl.sp"


class CheckError(measure.MeasureError):
    pass


def bits(name):
    return [f"{name}{k}" for k in range(WIDTHS[name] - 1, -1, -1)]


def mash_steps(mcode, cycles):
    """Steps y of a MASH 1-1 with 5-bit accumulators from a cleared state, input saturated at 63/32."""
    if not 0 <= mcode < 128:
        raise CheckError(f"modulator code {mcode} is outside 0 to 127")
    whole, frac = (1, 31) if mcode > 63 else divmod(mcode, 32)
    first = second = last_carry = 0
    steps = []
    for _ in range(cycles):
        first += frac
        carry1, first = divmod(first, 32)
        second += first
        carry2, second = divmod(second, 32)
        steps.append(whole + carry1 + carry2 - last_carry)
        last_carry = carry2
    return steps


def thermometer(band):
    """The bank's segment word for a band code: bit k set when band > k."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < 16:
        raise CheckError(f"band {band!r} is not a code 0 to 15")
    return (1 << band) - 1


def decode(columns, name, index, vdd):
    """Bus value, most significant bit first, from the samples at index."""
    value = 0
    for bit in bits(name):
        value = 2 * value + int(columns[bit][index] > vdd / 2)
    return value


def pointer_moves(before, after):
    """Signed step from each pointer value to the next, positive towards earlier phases, -16 to +3."""
    moves = []
    for old, new in zip(before, after):
        if not (0 <= old < PHASES and 0 <= new < PHASES):
            raise CheckError(f"pointer {old} or {new} is outside 0 to {PHASES - 1}")
        step = (old - new) % PHASES
        moves.append(step if step <= 3 else step - PHASES)
    return moves


def settle_times(edges, time, columns, names, vdd):
    """Delay from each clk_fb rise to the last output crossing before the next rise."""
    delays = np.zeros(len(edges))
    crossings = {name: measure.crossings(time, columns[name], vdd / 2, "both") for name in names}
    for k, edge in enumerate(edges):
        stop = edges[k + 1] if k + 1 < len(edges) else time[-1]
        for name in names:
            inside = crossings[name][(crossings[name] > edge) & (crossings[name] < stop)]
            if inside.size:
                delays[k] = max(delays[k], inside.max() - edge)
    return delays


def link_image(run_folder):
    if not IMAGE.exists():
        raise common.BenchError(f"{IMAGE} is missing: run make rtl")
    link = run_folder / IMAGE.name
    if link.is_symlink() or link.exists():
        link.unlink()
    os.symlink(IMAGE, link)


def deck(where, run_folder, stop, saves):
    outputs = " ".join(bit for name in WIDTHS for bit in bits(name))
    spread_off = FIRST_EDGE + (ON_CYCLES + 4) * PERIOD + PERIOD / 2
    presets = " ".join(f"{name}={value}" for name, value in PRESET.items())
    lines = [
        "ctrl check",
        f".include {common.header(where, run_folder)}",
        common.kit_cells([DRIVER, BUFFER], run_folder),
        f".include {CTRL}",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",

        # inverted sources through kit inverters
        f"Vref ref_source 0 PULSE({{vdd}} 0 {REF_START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"Xref vss vdd ref_source clk_ref {DRIVER}",
        f"Vclk clk_source 0 PULSE({{vdd}} 0 {FIRST_EDGE:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        f"Xclk vss vdd clk_source clk_fb {DRIVER}",
        f"Vrst rst_source 0 PWL(0 {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + EDGE:g} 0)",
        f"Xrst vss vdd rst_source rst_n {DRIVER}",
        f"Vspread spread_source 0 PWL(0 0 {spread_off:g} 0 {spread_off + EDGE:g} {{vdd}})",
        f"Xspread vss vdd spread_source spread_en {DRIVER}",

        f"Xctrl clk_ref clk_fb rst_n {outputs} spread_en vdd vdd vss ctrl {presets}",
    ]

    # next-stage loads. Without them the static outputs' buffers collapsed the time step as they
    # switched at start.
    lines += [f"Xload_{bit} vss vdd {bit} load_{bit} {DRIVER}" for bit in outputs.split()]

    # KLU as in the other decks; with Sparse the step collapsed at a segment's buffer as the presets came out
    lines += [common.OPTIONS, f".tran 2p {stop:g} 0 {MAX_STEP:g}", ".control", "run",
              f"wrdata waves.txt {' '.join(f'v({name})' for name in saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run():
    where = common.point(sys.argv[1:])
    run_folder = common.folder("ctrl_check", where)
    link_image(run_folder)
    stop = FIRST_EDGE + (ON_CYCLES + OFF_CYCLES + 8) * PERIOD
    outputs = [bit for name in WIDTHS for bit in bits(name)]
    saves = ["clk_ref", "clk_fb", "rst_n", "spread_en"] + outputs
    common.ngspice(deck(where, run_folder, stop, saves), run_folder, "ctrl_check")
    time, columns = measure.read_wrdata(run_folder / "waves.txt", saves)
    figures, failures = evaluate(time, columns, where.vdd)
    common.report("ctrl_check", figures)
    if failures:
        raise common.BenchError("; ".join(failures))


def preset_faults(columns, index, vdd):
    """The outputs at index that differ from the presets, band as its segments."""
    faults = []
    expected = {"n": PRESET["n"], "seg": thermometer(PRESET["band"]), "icp": PRESET["icp"]}
    for name, wanted in expected.items():
        value = decode(columns, name, index, vdd)
        if value != wanted:
            faults.append(f"{name} is {value:#x}, preset {wanted:#x}")
    return faults


def evaluate(time, columns, vdd):
    """Figures and failures of one run from its waveforms."""

    edges = measure.crossings(time, columns["clk_fb"], vdd / 2, "rise")
    edges = edges[edges < time[-1] - PERIOD]
    if edges.size < ON_CYCLES + OFF_CYCLES:
        raise CheckError(f"{edges.size} clk_fb edges, fewer than {ON_CYCLES + OFF_CYCLES}")
    before = [decode(columns, "ptr", np.searchsorted(time, edge - PERIOD / 4), vdd) for edge in edges]
    after = [decode(columns, "ptr", np.searchsorted(time, edge + SETTLE_LIMIT), vdd) for edge in edges]
    moves = pointer_moves(before, after)

    # reset, with clk_fb still
    failures = []
    in_reset = decode(columns, "ptr", np.searchsorted(time, RELEASE - 1e-9), vdd)
    released = decode(columns, "ptr", np.searchsorted(time, FIRST_EDGE - 1e-9), vdd)
    if in_reset or released:
        failures.append(f"ptr is {in_reset} in reset and {released} after release, not 0")
    failures += preset_faults(columns, np.searchsorted(time, RELEASE - 1e-9), vdd)

    # steps against the modulator
    spread_off = measure.crossings(time, columns["spread_en"], vdd / 2, "fall")
    if spread_off.size != 1:
        raise CheckError(f"spread_en falls {spread_off.size} times, not once")
    on = [move for move, edge in zip(moves, edges) if edge < spread_off[0]]
    off = [move for move, edge in zip(moves, edges) if edge > spread_off[0] + OFF_DELAY * PERIOD]
    start = next((k for k, move in enumerate(on) if move), None)
    if start is None:
        raise CheckError("ptr never moved with spread on")
    expected = mash_steps(PRESET["mcode"], len(on) - start)
    mismatches = sum(a != b for a, b in zip(on[start:], expected))
    if mismatches:
        failures.append(f"{mismatches} of {len(expected)} steps differ from the modulator")
    off_moves = sum(move != 0 for move in off)
    if off_moves:
        failures.append(f"ptr moved {off_moves} times with spread off")

    # output timing
    delays = settle_times(edges, time, columns, bits("ptr"), vdd)
    if delays.max() >= SETTLE_LIMIT:
        failures.append(f"ptr settles {delays.max() * 1e12:.0f} ps after clk_fb, limit {SETTLE_LIMIT * 1e12:.0f} ps")

    figures = {
        "first_step_edge": start + 1,
        "steps_checked": len(expected),
        "step_mismatches": mismatches,
        "mean_step": float(np.mean(on[start:])),
        "off_cycles_checked": len(off),
        "off_moves": off_moves,
        "ptr_settle_ps": float(delays.max() * 1e12),
        "failures": len(failures),
    }
    return figures, failures


if __name__ == "__main__":
    try:
        run()
    except (common.BenchError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
