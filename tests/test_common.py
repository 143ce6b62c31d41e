import sys
from pathlib import Path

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
