import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))
import common  # noqa: E402
import model_bench  # noqa: E402
from loopmodel.params import Corner, Tuning  # noqa: E402

VCTRLS = [0.18, 0.2345, 0.455, 0.51]


def corner(tau_force=20e-9):
    # period 150 ps + 20 ps a band code at 0.35 V, and 0.7 of f per volt around it
    surface = [[(1 + 0.7 * (v - 0.35)) / (150e-12 + 20e-12 * band) for v in VCTRLS] for band in (0, 4, 8, 12, 15)]
    tuning = Tuning([0, 4, 8, 12, 15], VCTRLS, surface)
    return Corner(0.7, tuning, 0.75e-6, 5e3, 90e-12, 1.5e-12, 60e-12, 0.0, 0.2345, 0.35, 0.455, 0.18, 0.51,
                  tau_force)


def test_oscillator_fit_locks_where_the_band_gives_five_gigahertz():
    # band 2 runs 1 / 190 ps = 5.263 GHz at 0.35 V, so 5.0 GHz needs 1 + 0.7 dv = 0.95, dv = -71.4 mV
    fit = model_bench.oscillator_fit(corner(), 2)
    assert fit["band"] == 2 and fit["center"] == pytest.approx(0.35)
    assert fit["vlock"] == pytest.approx(0.35 - 0.05 / 0.7, abs=1e-4)


def test_oscillator_fit_fails_where_the_band_cannot_reach_the_target():
    with pytest.raises(common.BenchError):
        model_bench.oscillator_fit(corner(), 15)


def test_section_leaves_out_a_part_that_cannot_be_formed(capsys):
    result = {"kept": 1}
    model_bench.section("failing part", result, lambda: (_ for _ in ()).throw(ValueError("no lock")))
    model_bench.section("good part", result, lambda: {"figure": 2.0})
    assert result == {"kept": 1, "figure": 2.0}
    assert "failing part not computed: no lock" in capsys.readouterr().err


def test_section_lets_a_failed_simulation_stop_the_bench():
    def simulation():
        raise common.BenchError("ngspice exited 1")
    with pytest.raises(common.BenchError):
        model_bench.section("settling", {}, simulation)


def test_cold_start_needs_a_measured_forced_settling(tmp_path):
    with pytest.raises(ValueError, match="forced settling"):
        model_bench.cold_start(corner(tau_force=None), tmp_path)


def dump(monkeypatch, text, returncode=0):
    def run(command, **options):
        return subprocess.CompletedProcess(command, returncode if command[0] == "vvp" else 0, text, "")
    monkeypatch.setattr(model_bench.subprocess, "run", run)


def test_spread_sequence_reads_the_steps(monkeypatch, tmp_path):
    lines = [f"{y} {(20 - k) % 20} {k % 64}" for k, y in enumerate([1, 2, 3, 0, -1] * 30)]
    dump(monkeypatch, "\n".join(["VCD info: dumpfile", *lines, "PASS spread_dump_tb"]))
    steps = model_bench.spread_sequence(tmp_path, 20)
    assert list(steps[:5]) == [1, 2, 3, 0, -1] and steps.size == 150


@pytest.mark.parametrize("text, returncode", [("1 0 0\n2 19 1\n", 0), ("", 0), ("1 0 0\n" * 200, 1)])
def test_spread_sequence_fails_on_a_short_or_failed_dump(monkeypatch, tmp_path, text, returncode):
    dump(monkeypatch, text, returncode)
    with pytest.raises(common.BenchError):
        model_bench.spread_sequence(tmp_path, 10)
