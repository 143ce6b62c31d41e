import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import characterise  # noqa: E402
import common  # noqa: E402
import ring_bench  # noqa: E402
from loopmodel import calibration, linear  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.7
CENTER = 6.8e9
GAIN = 0.7
RSCALE, CSCALE = 0.85, 1.15
FILTER = """.subckt lf vctrl vzero vss
R1 vctrl vzero {5k*rscale}
C1 vzero vss {90p*cscale}
C2 vctrl vss {1.5p*cscale}
.ends lf
"""


def surface(band, v):
    # band b runs CENTER / (1 + 0.1 b) at 0.35 V and GAIN of its frequency per volt: the period is linear in the
    # band and the frequency linear in vctrl, so the tuning's fit holds it exactly
    return CENTER * (1 + GAIN * (v - 0.35)) / (1 + 0.1 * band)


def where():
    return common.Point("tt", "tt", VDD, 125.0, {"rscale": RSCALE, "cscale": CSCALE, "wire": 1})


def pump(**changes):
    figures = {"i_unit": 0.75e-6, "mismatch": 0.01, "vref_lo": 0.23, "vref_mid": 0.35, "vref_hi": 0.47}
    figures.update(changes)
    return figures


def ring_run(skip=None, middle_errors=None):
    settings = ring_bench.plan(VDD)
    middle_errors = middle_errors or {}
    frequencies = [surface(band, v) for band, v in settings]
    middle = ring_bench.gain_points(VDD)[1]
    frequencies = [f / (1 + middle_errors.get(band, 0.0)) if math.isclose(v, middle) else f
                   for (band, v), f in zip(settings, frequencies)]
    if skip is not None:
        keep = [index for index, setting in enumerate(settings) if setting != skip]
        settings = [settings[index] for index in keep]
        frequencies = [frequencies[index] for index in keep]
    return settings, np.array(frequencies)


@pytest.fixture
def filter_netlist(tmp_path, monkeypatch):
    path = tmp_path / "lf.spice"
    path.write_text(FILTER)
    monkeypatch.setattr(common, "netlist", lambda run_folder, cells=None: path)
    return path


def hand_sweep(figures):
    """Every N and band by hand: the lock voltage and Kvco of the surface, both count phases, then the loop."""
    r1, c1, c2 = 5e3 * RSCALE, 90e-12 * CSCALE, 1.5e-12 * CSCALE
    low, high = characterise.window(VDD)
    bandwidths, peakings, codes = [], [], set()
    for n in range(10, 21):
        for band in range(16):
            v = 0.35 + (n * 250e6 * (1 + 0.1 * band) / CENTER - 1) / GAIN
            if not low <= v <= high:
                continue
            kvco = CENTER * GAIN / (1 + 0.1 * band)
            for phase_lo in (0.0, 1 - 1e-6):
                for phase_hi in (0.0, 1 - 1e-6):
                    diff = (calibration.count(surface(band, figures["vref_hi"]), n, 512, 250e6, phase_hi)
                            - calibration.count(surface(band, figures["vref_lo"]), n, 512, 250e6, phase_lo))
                    code = (2530 + diff // 2) // diff
                    codes.add(code)
                    bandwidths.append(linear.bandwidth_hz(code * figures["i_unit"], kvco, n, r1, c1, c2))
                    peakings.append(linear.peaking_db(code * figures["i_unit"], kvco, n, r1, c1, c2))
    return min(bandwidths), max(bandwidths), max(peakings), min(codes), max(codes)


def test_corner_takes_the_pump_filter_and_window(filter_netlist, tmp_path):
    settings, frequencies = ring_run()
    tuning = ring_bench.loop_tuning(where(), settings, frequencies)
    corner = characterise.loop_corner(where(), tmp_path, tuning, pump())
    assert (corner.r1, corner.c1, corner.c2) == pytest.approx((4250.0, 103.5e-12, 1.725e-12))
    assert (corner.vref_lo, corner.vref_mid, corner.vref_hi) == (0.23, 0.35, 0.47)
    assert (corner.window_lo, corner.window_hi) == pytest.approx((0.18, 0.51))
    assert corner.i_unit == 0.75e-6 and corner.mismatch == 0.01 and corner.t_reset is None
    assert corner.cal_gain == 2530
    assert corner.tuning.frequency(7, 0.3) == pytest.approx(surface(7, 0.3), rel=1e-9)
    assert corner.tuning.gain(7, 0.3) == pytest.approx(CENTER * GAIN / 1.7, rel=1e-9)


def test_bandwidth_from_ring_run_matches_the_loop_by_hand(filter_netlist, tmp_path):
    settings, frequencies = ring_run()
    tuning = ring_bench.loop_tuning(where(), settings, frequencies)
    result = characterise.loop_figures(characterise.loop_corner(where(), tmp_path, tuning, pump()))
    bw_min, bw_max, peaking, code_min, code_max = hand_sweep(pump())
    assert result["bw_min_mhz"] == pytest.approx(bw_min / 1e6, rel=1e-6)
    assert result["bw_max_mhz"] == pytest.approx(bw_max / 1e6, rel=1e-6)
    assert result["peaking_db"] == pytest.approx(peaking, abs=1e-6)
    assert (result["icp_min"], result["icp_max"]) == (code_min, code_max)
    assert 3.0 < result["bw_min_mhz"] < result["bw_max_mhz"] < 6.0


def test_missing_band_fails():
    settings, frequencies = ring_run(skip=(9, ring_bench.taps(VDD)[1]))
    with pytest.raises(MeasureError):
        ring_bench.loop_tuning(where(), settings, frequencies)


@pytest.mark.parametrize("changes", [{"i_unit": float("nan")}, {"i_unit": -0.75e-6}, {"i_unit": "0.75u"},
                                     {"vref_lo": 0.5}, {"mismatch": 2.0}])
def test_garbled_pump_figure_fails(filter_netlist, tmp_path, changes):
    settings, frequencies = ring_run()
    tuning = ring_bench.loop_tuning(where(), settings, frequencies)
    with pytest.raises((ValueError, TypeError)):
        characterise.loop_corner(where(), tmp_path, tuning, pump(**changes))


def test_garbled_pump_leaves_the_loop_figures_out(filter_netlist, tmp_path, monkeypatch):
    settings, frequencies = ring_run()
    monkeypatch.setattr(characterise, "pump", lambda where, run_folder: pump(i_unit=float("nan")))
    result = ring_bench.loop_figures(where(), tmp_path, settings, frequencies)
    assert not {"bw_min_mhz", "bw_max_mhz", "peaking_db", "icp_min", "icp_max"} & set(result)


def test_missing_pump_figure_fails(filter_netlist, tmp_path):
    settings, frequencies = ring_run()
    tuning = ring_bench.loop_tuning(where(), settings, frequencies)
    figures = pump()
    del figures["vref_mid"]
    with pytest.raises(KeyError):
        characterise.loop_corner(where(), tmp_path, tuning, figures)


def test_middle_error_known_answer_in_either_band():
    for band in ring_bench.GAIN_BANDS:
        settings, frequencies = ring_run(middle_errors={band: 0.02})
        tuning = ring_bench.loop_tuning(where(), settings, frequencies)
        assert ring_bench.middle_error(where(), settings, frequencies, tuning) == pytest.approx(0.02, rel=1e-6)


def test_middle_error_needs_the_middle_points():
    settings, frequencies = ring_run()
    tuning = ring_bench.loop_tuning(where(), settings, frequencies)
    skip = (15, ring_bench.gain_points(VDD)[1])
    keep = [index for index, setting in enumerate(settings) if setting != skip]
    with pytest.raises(MeasureError):
        ring_bench.middle_error(where(), [settings[i] for i in keep], frequencies[keep], tuning)
