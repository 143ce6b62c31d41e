import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import common  # noqa: E402

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.dc v1 0 2 0.5
.meas dc vb find v(b) at=1
.end
"""


def test_ngspice_returns_measures(tmp_path):
    _, values = common.ngspice(DIVIDER, tmp_path, "divider", ["vb"])
    assert values["vb"] == pytest.approx(0.75, rel=1e-6)


def test_ngspice_error_raises(tmp_path):
    with pytest.raises(common.BenchError):
        common.ngspice(DIVIDER.replace("r2 b 0 3k", "r2 b 0 {undefined_value}"), tmp_path, "broken", ["vb"])


def test_failed_measure_raises(tmp_path):
    deck = DIVIDER.replace(".dc v1 0 2 0.5", ".tran 1n 10n").replace(".meas dc vb find v(b) at=1", ".meas tran tx when v(b)=5")
    with pytest.raises(common.BenchError):
        common.ngspice(deck, tmp_path, "nomeasure", ["tx"])


def test_missing_measure_raises(tmp_path):
    with pytest.raises(common.BenchError):
        common.ngspice(DIVIDER, tmp_path, "divider", ["vb", "absent"])


def test_point_reads_corner_and_wire():
    where = common.point(["--corner", "ss", "--wire", "2", "--temp", "-40"])
    assert (where.corner, where.vdd, where.temp, where.wire) == ("ss", 0.665, -40, 2)
    assert where.params["cscale"] == 1.15


def test_point_takes_a_corner_parameter():
    where = common.point(["--corner", "ff", "--cscale", "1.15"])
    assert (where.params["cscale"], where.params["rscale"], where.wire) == (1.15, 0.85, 1)
    assert where.tag == "ff_t-40_w1_cscale1.15"
    assert common.point(["--corner", "ss", "--cscale", "0.85"]).params["cscale"] == 0.85


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        common.point(["--corner", "nokit"])


def test_kit_cell_conversion():
    text = "M0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027\n+ $Y=0.1\nr1 a b 1.9 $w=1.3e-08\n"
    out = common._for_ngspice(text)
    assert out.startswith("NM0 N_M0_d N_M0_g VSS VSS nmos_lvt L=2e-08 nfin=3")
    assert "W=" not in out and "$" not in out


def subcircuits(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def test_kit_cell_comes_with_its_parasitics_converted(tmp_path):
    line = common.kit_cells(["INVx2_ASAP7_75t_L"], tmp_path)
    path = tmp_path / "kit_invx2.spice"
    assert line == f".include {path}"
    text = path.read_text()
    assert subcircuits(text) == ["INVx2_ASAP7_75t_L", "PM_INVx2_ASAP7_75t_L%A", "PM_INVx2_ASAP7_75t_L%Y"]
    assert len(re.findall(r"(?m)^NM\d+ ", text)) == 4
    assert not re.search(r"(?m)^M\d+ ", text)
    assert " W=" not in text and "$" not in text


def test_kit_cell_in_the_netlist_is_not_repeated(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt INVx2_ASAP7_75t_L VSS VDD A Y\nR1 A Y 1k\n.ends\n")
    assert common.kit_cells(["INVx2_ASAP7_75t_L"], tmp_path, netlist) == ""
    assert not list(tmp_path.glob("kit_*"))
    line = common.kit_cells(["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"], tmp_path, netlist)
    assert line == f".include {tmp_path / 'kit_bufx2.spice'}"
    names = subcircuits((tmp_path / "kit_bufx2.spice").read_text())
    assert names[0] == "BUFx2_ASAP7_75t_L" and len(names) > 1
    assert not [name for name in names if "INVx2" in name]


def test_each_set_of_kit_cells_has_its_own_file(tmp_path):
    both = common.kit_cells(["INVx2_ASAP7_75t_L", "BUFx2_ASAP7_75t_L"], tmp_path)
    common.kit_cells(["INVx2_ASAP7_75t_L"], tmp_path)
    names = subcircuits((tmp_path / "kit_bufx2_invx2.spice").read_text())
    assert both == f".include {tmp_path / 'kit_bufx2_invx2.spice'}"
    assert {"BUFx2_ASAP7_75t_L", "INVx2_ASAP7_75t_L"} <= set(names)


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(common.BenchError, match="nokit_cell"):
        common.kit_cells(["nokit_cell"], tmp_path)
    with pytest.raises(common.BenchError, match="nokit_cell"):
        common.kit_cells(["INVx2_ASAP7_75t_L", "nokit_cell"], tmp_path)


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "KIT_CELLS", tmp_path / "nokit.sp")
    with pytest.raises(common.BenchError, match="nokit.sp"):
        common.kit_cells(["INVx2_ASAP7_75t_L"], tmp_path)


def test_leaf_netlist_brings_each_kit_cell_once(tmp_path):
    text = common.netlist(tmp_path, ["pfd", "lf"]).read_text()
    names = [name.lower() for name in subcircuits(text)]
    for cell in ("DFFASRHQNx1_ASAP7_75t_L", "INVx1_ASAP7_75t_L", "NOR2x1_ASAP7_75t_L"):
        assert names.count(cell.lower()) == 1


def smooth_wave(line, time, vdd=0.7):
    expression = line.split("v = ", 1)[1].replace("{vdd}", repr(vdd))
    return eval(expression, {"tanh": np.tanh, "time": time})


def test_smooth_logic_crosses_mid_rail_half_an_edge_after_each_change():
    line = common.smooth_logic("ptr0", "ptr_source0", [(0.0, 1), (2e-9, 0), (5e-9, 1)], 10e-12)
    assert line.startswith("bptr0 ptr_source0 vss ") and "pwl" not in line
    time = np.arange(0, 6e-9, 0.05e-12)
    wave = smooth_wave(line, time)
    assert wave[0] == pytest.approx(0.7) and wave[-1] == pytest.approx(0.7)
    falls = time[1:][(wave[1:] < 0.35) & (wave[:-1] >= 0.35)]
    rises = time[1:][(wave[1:] >= 0.35) & (wave[:-1] < 0.35)]
    assert falls == pytest.approx([2.005e-9], abs=0.1e-12)
    assert rises == pytest.approx([5.005e-9], abs=0.1e-12)
    edge = time[(time > 4.9e-9) & (wave > 0.07) & (wave < 0.63)]
    assert edge[-1] - edge[0] == pytest.approx(10e-12, abs=0.2e-12)


def test_smooth_logic_rejects_a_level_that_is_not_logic():
    with pytest.raises(common.BenchError):
        common.smooth_logic("rst", "rst_source", [(0.0, 0), (1e-9, 2)])
    with pytest.raises(common.BenchError):
        common.smooth_logic("rst", "rst_source", [(0.0, 0.5)])
