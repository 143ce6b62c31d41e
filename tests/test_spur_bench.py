import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import spur_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 4e-9
START = 0.75e-9


def uneven_time(cycles, stop_extra=0.0):
    """A time axis with fine steps near each edge and coarse ones between, as a transient writes it."""
    fine = np.concatenate([START + PERIOD / 4 + k * PERIOD + np.arange(0, 200e-12, 2e-12) for k in range(cycles)])
    coarse = np.arange(0, START + cycles * PERIOD + stop_extra, 31e-12)
    return np.unique(np.concatenate([fine, coarse, [START + cycles * PERIOD + stop_extra]]))


def ripple_wave(time, amplitude=12e-6, phase=0.4, ramp=-2e2, harmonic=30e-6):
    return (0.35 + amplitude * np.sin(2 * np.pi * time / PERIOD + phase) + ramp * time
            + harmonic * np.cos(4 * np.pi * time / PERIOD + 1.0))


def test_ripple_amplitude_of_sine_with_ramp_and_harmonic():
    time = uneven_time(4)
    amplitude, slope, repeat, swing = spur_bench.ripple(time, ripple_wave(time), START + 2 * PERIOD, PERIOD)
    assert amplitude == pytest.approx(12e-6, rel=5e-3)
    assert slope == pytest.approx(-2e2, rel=1e-2)
    assert repeat < 1e-3
    assert swing > 2 * 12e-6


def test_ripple_amplitude_any_phase():
    time = uneven_time(3)
    for phase in (0.0, 1.3, -2.5):
        value = ripple_wave(time, amplitude=5e-6, phase=phase, harmonic=0.0)
        assert spur_bench.ripple(time, value, START, PERIOD)[0] == pytest.approx(5e-6, rel=5e-3)


def test_ripple_reads_only_the_reference_frequency():
    time = uneven_time(4)
    double = 0.3 + 20e-6 * np.sin(4 * np.pi * time / PERIOD)
    assert spur_bench.ripple(time, double, START, PERIOD)[0] < 0.01 * 20e-6
    slower = ripple_wave(time, amplitude=20e-6, harmonic=0.0)
    assert spur_bench.ripple(time, slower, START, 2 * PERIOD, cycles=2)[0] < 0.01 * 20e-6


def test_ripple_not_repeating_fails():
    time = uneven_time(4)
    settling = ripple_wave(time, harmonic=0.0) * (1 + 0.5 * np.exp(-time / 5e-9)) - 0.35 * 0.5 * np.exp(-time / 5e-9)
    with pytest.raises(MeasureError, match="not periodic"):
        spur_bench.ripple(time, settling, START + 2 * PERIOD, PERIOD)
    growing = 0.35 + 12e-6 * np.sin(2 * np.pi * time / PERIOD) * (1 + time / 4e-9)
    with pytest.raises(MeasureError, match="not periodic"):
        spur_bench.ripple(time, growing, START + 2 * PERIOD, PERIOD)


def test_ripple_short_or_garbled_waveform_fails():
    time = uneven_time(2)
    value = ripple_wave(time)
    with pytest.raises(MeasureError):
        spur_bench.ripple(time, value, START + PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        spur_bench.ripple(time, value, START, PERIOD, cycles=1)
    with pytest.raises(MeasureError):
        spur_bench.ripple(time, value[:-1], START, PERIOD)
    broken = value.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        spur_bench.ripple(time, broken, START, PERIOD)
    with pytest.raises(MeasureError, match="no ripple"):
        spur_bench.ripple(time, np.full_like(time, 0.3), START, PERIOD)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "free.txt", ["vctrl", "zero"])
    (tmp_path / "free.txt").write_text("0 0.3 0 0.3\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "free.txt", ["vctrl", "zero"])


def test_spur_known_answer():
    # beta = 4e9 * 1e-4 / 250e6 = 1.6e-3, sideband beta / 2
    assert spur_bench.spur_dbc(4e9, 1e-4, 250e6) == pytest.approx(20 * math.log10(8e-4), abs=1e-9)
    assert spur_bench.spur_dbc(4e9, 1e-4) == pytest.approx(-61.94, abs=0.01)
    assert spur_bench.spur_dbc(4e9, 2e-4) - spur_bench.spur_dbc(4e9, 1e-4) == pytest.approx(6.02, abs=0.01)


def test_spur_rejects_bad_input():
    for args in ((0.0, 1e-5), (4e9, 0.0), (-4e9, 1e-5), (4e9, float("nan")), (float("inf"), 1e-5)):
        with pytest.raises(MeasureError):
            spur_bench.spur_dbc(*args)


def test_cycle_charges_known_pulses():
    picoseconds = np.arange(12001)
    phase = picoseconds % 4000
    time = picoseconds * 1e-12
    current = np.where((phase >= 1000) & (phase < 1100), 20e-6, 0.0) - np.where((phase >= 1000) & (phase < 1095), 20e-6, 0.0)
    charges = spur_bench.cycle_charges(time, current, 0.0, PERIOD, 3)
    assert charges == pytest.approx([0.1e-15] * 3, rel=0.05, abs=0)
    with pytest.raises(MeasureError):
        spur_bench.cycle_charges(time, current, 0.0, PERIOD, 4)
    with pytest.raises(MeasureError):
        spur_bench.cycle_charges(time, current[:-1], 0.0, PERIOD, 3)


def test_cancelling_offset_sign():
    # up wins by 0.1 fC at 20 uA: fb must come 5 ps earlier
    assert spur_bench.cancelling_offset(0.0, 0.1e-15, 20e-6) == pytest.approx(-5e-12, rel=1e-9, abs=0)
    assert spur_bench.cancelling_offset(2e-12, -0.1e-15, 20e-6) == pytest.approx(7e-12, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        spur_bench.cancelling_offset(0.0, 0.1e-15, 0.0)
    with pytest.raises(MeasureError):
        spur_bench.cancelling_offset(0.0, float("nan"), 20e-6)


def test_filter_charge_ignores_exchange_between_capacitors():
    c1, c2 = 90e-12, 1.5e-12
    time = uneven_time(3)
    drift = 1e-16 / (c1 + c2) / PERIOD
    exchange = 50e-6 * np.exp(-time / 7e-9)
    vctrl = 0.3 + drift * time + exchange * c1 / (c1 + c2)
    zero = 0.3 + drift * time - exchange * c2 / (c1 + c2)
    charge = spur_bench.filter_charge(time, vctrl, zero, START + PERIOD, PERIOD, c1, c2)
    assert charge == pytest.approx(1e-16, rel=1e-3, abs=0)
    swapped = spur_bench.filter_charge(time, zero, vctrl, START + PERIOD, PERIOD, c1, c2)
    assert swapped != pytest.approx(1e-16, rel=0.1, abs=0)


def test_clock_sources_offset():
    ref = spur_bench.clock_source("ref", "ref", [1e-9, 5e-9])
    fb = spur_bench.clock_source("fb", "fb", np.array([1e-9, 5e-9]) - 3e-12)
    assert "1e-09 {vdd} 1.02e-09 0" in ref
    assert "9.97e-10 {vdd} 1.017e-09 0" in fb
    assert "bench_inverter" in ref


def test_secant_between_held_offsets():
    # 0.03 fC at 0 ps and -0.04 fC at -2.5 ps: 28 uA, not the 23 uA fallback
    gain = spur_bench.secant([0.0, -2.5e-12], [0.03e-15, -0.04e-15], 23e-6)
    assert gain == pytest.approx(28e-6, rel=1e-9, abs=0)
    assert spur_bench.secant([-2.5e-12, 0.0], [-0.04e-15, 0.03e-15], 23e-6) == pytest.approx(28e-6, rel=1e-9, abs=0)
    assert spur_bench.secant([1e-12, 1e-12], [0.03e-15, 0.03e-15], 23e-6) == 23e-6
    assert spur_bench.cancelling_offset(-2.5e-12, -0.04e-15, gain) == pytest.approx(-0.03e-15 / 28e-6, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        spur_bench.secant([0.0], [0.03e-15], 23e-6)
