import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import characterise  # noqa: E402
import common  # noqa: E402
import measure  # noqa: E402

FILTER = """* filter
.subckt lf vctrl vzero vss
R1 vctrl vzero {5k*rscale} m=1
C1 vzero vss {90p*cscale} m=1
C2 vctrl vss {1.5p*cscale} m=1
CW1 vzero vss {0.15f*wire} m=1
.ends
"""


@pytest.mark.parametrize("text, value", [("5k", 5e3), ("1.5p", 1.5e-12), ("90e-12", 90e-12), ("2meg", 2e6),
                                         ("3m", 3e-3), ("0.15f", 0.15e-15), ("10", 10.0)])
def test_spice_number(text, value):
    assert characterise.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "k5", "1.5.5p", "abc"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(measure.MeasureError):
        characterise.spice_number(text)


def test_filter_values_scale_with_corner(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FILTER)
    r1, c1, c2 = characterise.filter_values(path, 1.15, 0.85)
    assert r1 == pytest.approx(5.75e3)
    assert c1 == pytest.approx(76.5e-12)
    assert c2 == pytest.approx(1.275e-12)


def test_filter_values_tell_c1_from_c2(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FILTER.replace("{90p*cscale}", "{1.5p*cscale}").replace("C2 vctrl vss {1.5p*cscale}",
                                                                             "C2 vctrl vss {90p*cscale}"))
    _, c1, c2 = characterise.filter_values(path, 1.0, 1.0)
    assert (c1, c2) == (pytest.approx(1.5e-12), pytest.approx(90e-12))


def test_filter_values_fail_without_lf(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(measure.MeasureError):
        characterise.filter_values(path, 1.0, 1.0)


def test_instance_connects_by_port_name():
    line = characterise.instance("cp", "cp", ["up", "vctrl", "vss"], {"vss": "ground", "up": "u", "vctrl": "v"})
    assert line == "Xcp u v ground cp"
    with pytest.raises(common.BenchError):
        characterise.instance("cp", "cp", ["up", "vzero"], {"up": "u"})


def test_held_currents_take_each_level():
    time = np.linspace(0, 30e-9, 3001)
    current = np.where(time < 10e-9, 1e-6, np.where(time < 20e-9, 5e-6, -2e-6))
    means = characterise.held_currents(time, current, [0.0, 10e-9, 20e-9], 9.9e-9)
    assert means == pytest.approx([1e-6, 5e-6, -2e-6], rel=1e-3)


def test_held_currents_reject_garbled_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        characterise.held_currents(time, np.full(10, 1e-6), [0.0], 1e-9)
    with pytest.raises(measure.MeasureError):
        characterise.held_currents(time, np.full(11, np.nan), [0.0], 1e-9)
    with pytest.raises(measure.MeasureError):
        characterise.held_currents(time, np.full(11, 1e-6), [5e-9], 1e-9)


def test_pulse_widths_known_pulses():
    time = np.linspace(0, 10e-9, 10001)
    value = np.zeros_like(time)
    value[(time > 1e-9) & (time < 1.08e-9)] = 0.7
    value[(time > 5e-9) & (time < 5.2e-9)] = 0.7
    widths = characterise.pulse_widths(time, value, 0.35)
    assert widths == pytest.approx([80e-12, 200e-12], abs=2e-12)


def test_pulse_widths_need_a_whole_pulse():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        characterise.pulse_widths(time, np.zeros_like(time), 0.35)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    value = 0.35 - 0.17 * np.exp(-time / 20e-9)
    settle = characterise.settle_time(time, value, 0.35, 2e-3)
    assert settle == pytest.approx(20e-9 * np.log(0.17 / 2e-3), rel=1e-3)
    rising = 0.35 + 0.17 * np.exp(-time / 20e-9)
    assert characterise.settle_time(time, rising, 0.35, 2e-3) == pytest.approx(settle, rel=1e-3)


def test_settle_time_none_when_never_settled():
    time = np.linspace(0, 10e-9, 101)
    assert characterise.settle_time(time, np.full_like(time, 0.2), 0.35, 2e-3) is None


def test_survey_grid_follows_run_order():
    settings, voltages = characterise.survey_settings((0.24, 0.35, 0.46), 0.7, bands=(0, 15))
    assert settings[:3] == [(0, 0.18), (15, 0.18), (15, 0.24)]
    assert settings[-1] == (0, pytest.approx(0.51))
    assert list(voltages) == pytest.approx([0.18, 0.24, 0.46, 0.51])
    frequencies = [1e9 * (2 + band / 15) * (1 + v) for band, v in settings]
    grid = characterise.tuning_grid(settings, frequencies, (0, 15), voltages)
    assert grid.shape == (2, 4)
    assert grid[1, 0] == pytest.approx(3e9 * 1.18)
    assert grid[0, 3] == pytest.approx(2e9 * 1.51)


def test_survey_grid_rejects_missing_points():
    settings, voltages = characterise.survey_settings((0.24, 0.35, 0.46), 0.7, bands=(0, 15))
    with pytest.raises(measure.MeasureError):
        characterise.tuning_grid(settings[:-1], [1e9] * (len(settings) - 1), (0, 15), voltages)
    with pytest.raises(measure.MeasureError):
        characterise.tuning_grid(settings, [1e9] * len(settings), (0, 7), voltages)


def test_starts_add_a_fine_ramp_last():
    deck = "@SUPPLY@\n.options @SOLVER@\n.tran 50p 1u 0 @STEP@ @START@"
    plain = characterise.starts(deck)
    assert len(plain) == 3
    fine = characterise.starts(deck, 20e-12)
    assert fine[:3] == plain
    assert fine[3].endswith(".tran 50p 1u 0 2e-11 uic")
    assert "pwl(0 0 1n {vdd})" in fine[3] and "klu" not in fine[3]


OP_PRINT = """ No. of Data Rows : 1
n.xbias.nen_gate#di = 1.0170571871e-12
xbias.gate = 3.6965258736e-01
xbias.fixed_gate = 1.9826943255e-01
vbn = 2.5100000000e-01
vdd#branch = -3.2000000000e-03
"""


def test_node_voltages_leave_branches_out():
    values = characterise.node_voltages(OP_PRINT)
    assert values == {"xbias.gate": pytest.approx(0.36965258736), "xbias.fixed_gate": pytest.approx(0.19826943255),
                      "vbn": pytest.approx(0.251)}


def test_node_voltages_fail_on_no_print():
    with pytest.raises(common.BenchError):
        characterise.node_voltages("Circuit: bias operating point\nno values here\n")


class _Where:
    vdd = 0.7


def test_filter_start_names_the_instance(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setattr(characterise, "bias_op",
                        lambda where, folder, vctrl: asked.append(vctrl) or characterise.node_voltages(OP_PRINT))
    assert characterise.filter_start(_Where(), tmp_path, "xpll.xbias") == ".ic v(xpll.xbias.fixed_gate)=0.198269"
    assert asked == [pytest.approx(0.35)]


def test_filter_start_fails_without_the_node(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "bias_op", lambda where, folder, vctrl: {"xbias.gate": 0.37})
    with pytest.raises(common.BenchError):
        characterise.filter_start(_Where(), tmp_path)


def test_pump_lines_take_the_pump_nodes_under_the_instance():
    nodes = {"xcp.dummy": 0.2695, "xcp.sink0": 0.2632, "xbias.gate": 0.37, "vctrl": 0.268}
    assert characterise.pump_lines(nodes, "xpll.xcp") == [".ic v(xpll.xcp.dummy)=0.2695", ".ic v(xpll.xcp.sink0)=0.2632"]


def test_pump_lines_fail_without_the_dummy():
    with pytest.raises(common.BenchError):
        characterise.pump_lines({"xcp.sink0": 0.26, "xbias.gate": 0.37}, "xpll.xcp")
