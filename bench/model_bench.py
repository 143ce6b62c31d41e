import json
import re
import subprocess
import sys

import numpy as np

import characterise
import common
import measure
import model_cases
import model_settling

sys.path.insert(0, str(common.ROOT))
from loopmodel import calibration, figures  # noqa: E402

REF_HZ = characterise.REF_HZ
SPREAD_RATIOS = (10, 20)
COLD_START_RATIOS = (10, 20)
FIT_POINTS = 7


def oscillator_fit(corner, band):
    """The settling run's oscillator: a cubic in vctrl through the fitted tuning of one band across the window."""
    vctrls = np.linspace(corner.window_lo, corner.window_hi, FIT_POINTS)
    freqs = np.array([corner.tuning.frequency(band, v) for v in vctrls])
    center = corner.vref_mid
    try:
        coefficients = model_settling.fit_tuning(vctrls, freqs, center)
        vlock = model_settling.lock_voltage(coefficients, center, model_settling.RATIO * REF_HZ, corner.window_lo,
                                          corner.window_hi)
    except measure.MeasureError as error:
        raise common.BenchError(f"band {band}: {error}") from None
    return {"band": band, "center": center, "low": corner.window_lo, "high": corner.window_hi,
            "coefficients": coefficients, "vlock": vlock}


def measure_corner(where, run_folder):
    """Block measurements at the point, and the loop model's corner built from them."""
    # without a forced settling there is no cold start, so its rows fail and the rest of the model still runs
    try:
        force_settle, tau_force = characterise.force_settling(where, run_folder)
    except common.BenchError as error:
        print(f"model: forced settling not measured, so no cold start: {error}", file=sys.stderr)
        force_settle, tau_force = None, None
    corner, pump, (bands, vctrls, freqs) = characterise.block_fits(where, run_folder, tau_force)
    taps = (corner.vref_lo, corner.vref_mid, corner.vref_hi)
    reset, tuning = corner.t_reset, corner.tuning
    low, high = characterise.window(where.vdd)
    r1, c1, c2 = corner.r1, corner.c1, corner.c2
    blocks = {"i_unit_ua": pump["i_unit"] * 1e6, "pump_mismatch_pct": pump["mismatch"] * 100,
              "reset_ps": reset * 1e12, "r1_kohm": r1 / 1e3,
              "c1_pf": c1 * 1e12, "c2_pf": c2 * 1e12, "vref_lo_v": taps[0], "vref_hi_v": taps[2],
              "tuning_residual_pct": tuning.residual() * 100}
    if force_settle is not None:
        blocks["force_settle_ns"] = force_settle * 1e9
    record = {"note": f"block measurements of the model bench at {where.tag}", "corner": where.corner,
              "vdd": where.vdd, "tuning": {"bands": bands.tolist(), "vctrls": vctrls.tolist(), "freqs": freqs.tolist()},
              "i_unit": pump["i_unit"], "r1": r1, "c1": c1, "c2": c2, "t_reset": reset, "mismatch": pump["mismatch"],
              "vref_lo": taps[0], "vref_mid": taps[1], "vref_hi": taps[2], "window_lo": low, "window_hi": high,
              "tau_force": tau_force, "cal_gain": corner.cal_gain, "f_ref": REF_HZ}
    (run_folder / "corner.json").write_text(json.dumps(record, indent=1))
    return corner, blocks


def spread_sequence(run_folder, ratio):
    """The modulator's steps, one a reference cycle, from the RTL's profile and mash11 in Icarus."""
    image = run_folder / "spread_dump_tb.vvp"
    built = subprocess.run(["make", "-s", "-C", str(common.ROOT / "rtl"), f"BUILD={run_folder}", str(image)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if built.returncode != 0:
        raise common.BenchError(f"spread dump did not build:\n{built.stdout}")
    done = subprocess.run(["vvp", "-n", str(image), f"+n={ratio}"], cwd=run_folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise common.BenchError(f"spread dump at N = {ratio} exited {done.returncode}")
    rows = [line.split() for line in done.stdout.splitlines() if re.fullmatch(r"\s*-?\d+\s+\d+\s+\d+\s*", line)]
    if len(rows) < 100:
        raise common.BenchError(f"spread dump at N = {ratio} printed {len(rows)} steps")
    return np.array([int(row[0]) for row in rows])


def section(name, result, compute):
    """Figures of one part of the model. A part that can't be formed (a calibration that fails, a band that
    can't lock) prints why and leaves its figures out, so their rows fail; a failed simulation still stops the
    bench."""
    try:
        result.update(compute())
    except (ValueError, measure.MeasureError) as error:
        print(f"model: {name} not computed: {error}", file=sys.stderr)


def loop_figures(corner):
    budget_min, budget_max, budget_peaking, _, _ = figures.gain_error_sweep(corner)
    return dict(characterise.loop_figures(corner), design_gain=figures.design_gain(corner),
                bw_budget_min_mhz=budget_min / 1e6, bw_budget_max_mhz=budget_max / 1e6,
                peaking_budget_db=budget_peaking)


def spread_figures(corner, run_folder, ratio):
    steps = spread_sequence(run_folder, ratio)
    frequency = figures.output_frequency(steps, ratio, corner)
    result = {f"spread_n{ratio}_ppm": figures.spread_ppm(frequency, ratio, corner),
              f"mod_n{ratio}_khz": figures.modulation_khz(frequency, corner),
              f"triangle_n{ratio}_err_pct": figures.triangle_err_pct(frequency, corner)}
    if ratio == 20:
        result["emi_db"] = figures.emi_db(frequency, ratio, corner)
        result["c2c_ps"] = figures.c2c_ps(frequency, ratio, corner)
    return result


def cold_start(corner, run_folder):
    if corner.tau_force is None:
        raise ValueError("no forced settling was measured at this point")
    result = {}
    for ratio in COLD_START_RATIOS:
        start = model_cases.cold_start(run_folder / "corner.json", ratio, run_folder / f"coldstart_n{ratio}")
        if start["cal_fail"] or start["lock_us"] is None:
            raise ValueError(f"cold start at N = {ratio} did not lock: {start}")
        result[f"coldstart_n{ratio}_us"] = start["lock_us"]
    result["lock_us"] = max(result[f"coldstart_n{ratio}_us"] for ratio in COLD_START_RATIOS)
    return result


def run():
    where = common.point()
    run_folder = common.folder("model", where)
    corner, blocks = measure_corner(where, run_folder)
    result = dict(blocks)

    section("bandwidth", result, lambda: loop_figures(corner))
    section("lock window", result, lambda: {"window_margin_mv": figures.window_margin(corner) * 1e3})
    for ratio in SPREAD_RATIOS:
        section(f"spread at N = {ratio}", result, lambda ratio=ratio: spread_figures(corner, run_folder, ratio))
    if all(f"triangle_n{ratio}_err_pct" in result for ratio in SPREAD_RATIOS):
        result["triangle_err_pct"] = max(result[f"triangle_n{ratio}_err_pct"] for ratio in SPREAD_RATIOS)
    section("cold start", result, lambda: cold_start(corner, run_folder))

    # settling run on the codes that the controller's search and calibration give at N = 20
    band = calibration.band_search(corner, model_settling.RATIO)
    calibrated = calibration.calibrate(corner, model_settling.RATIO, band)
    if calibrated.fail:
        raise common.BenchError(f"calibration fails at N = {model_settling.RATIO}: {calibrated}")
    fit = oscillator_fit(corner, calibrated.band)
    settled = model_settling.settle(where, run_folder, fit, calibrated.icp, plot=common.option("--plot"))
    result.update({f"settle_{key}": value for key, value in settled.items() if key != "locked"})
    result.update({"locked": settled["locked"], "settle_icp": calibrated.icp})

    common.report("model", result)
