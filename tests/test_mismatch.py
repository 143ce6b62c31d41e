import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import common  # noqa: E402
import mismatch  # noqa: E402

SAMPLE = ROOT / "tests" / "cases" / "mismatch_sample.spice"
TOP = ["Xleft in mid vdd vss pair", "Xright mid out vdd vss pair", "Nload out out vss vss nmos_lvt l=20n nfin=4"]


def flat_sample(offsets):
    return mismatch.Flattener(SAMPLE.read_text()).expand(TOP, offsets)


def device_lines(text):
    return [line for line in text.splitlines() if line[:1] in "Nn"]


# draws

def test_four_fingers_spread_half_of_one():
    offsets = mismatch.seeded(7)
    single = np.array([offsets("a", 1) for _ in range(20000)])
    four = np.array([offsets("b", 4) for _ in range(20000)])
    assert np.std(single) == pytest.approx(mismatch.SIGMA, rel=0.02)
    assert np.std(four) / np.std(single) == pytest.approx(0.5, abs=0.02)


def test_fingers_spread_half_through_the_netlist():
    cells = "\n".join([".subckt cell a vss", "Nwide a a vss vss nmos_lvt l=20n nfin=1 m=4",
                       "Nnarrow a a vss vss nmos_lvt l=20n nfin=8", ".ends cell"])
    top = [f"Xc{k} a{k} vss cell" for k in range(4000)]
    _, devices = mismatch.Flattener(cells).expand(top, mismatch.seeded(3))
    wide = np.array([d.offset for d in devices if d.fingers == 4])
    narrow = np.array([d.offset for d in devices if d.fingers == 1])
    assert wide.size == narrow.size == 4000
    assert np.std(wide) / np.std(narrow) == pytest.approx(0.5, abs=0.03)


def test_every_transistor_gets_one_draw():
    text, devices = flat_sample(mismatch.seeded(1))
    lines = device_lines(text)
    assert all(len(re.findall(r"delvtrand=", line)) == 1 for line in lines)
    # two pairs of two inverters of two transistors, and the load
    assert len(lines) == len(devices) == 9
    assert len({d.path for d in devices}) == 9
    assert "xleft.xsecond.np" in {d.path for d in devices}
    assert not any("unused" in line.lower() for line in lines)


def test_instances_of_one_cell_draw_apart():
    _, devices = flat_sample(mismatch.seeded(1))
    offsets = {d.path: d.offset for d in devices}
    same = [offsets[f"{pair}.{inverter}.nn"] for pair in ("xleft", "xright") for inverter in ("xfirst", "xsecond")]
    assert len(set(same)) == 4
    assert all(offset != 0 for offset in same)


def test_draws_land_on_their_own_lines():
    text, devices = flat_sample(mismatch.seeded(2))
    body = re.search(r"(?s)\.subckt inverter__xright__xfirst .*?\.ends", text).group(0)
    drawn = {d.path: d.offset for d in devices}
    value = float(re.search(r"(?m)^Np .*delvtrand=(\S+)$", body).group(1))
    assert value == pytest.approx(drawn["xright.xfirst.np"], rel=1e-6)
    assert next(d for d in devices if d.path == "xright.xfirst.np").fingers == 4


def test_same_seed_same_draws_and_other_seed_other_draws():
    first = [d.offset for d in flat_sample(mismatch.seeded(5))[1]]
    again = [d.offset for d in flat_sample(mismatch.seeded(5))[1]]
    other = [d.offset for d in flat_sample(mismatch.seeded(6))[1]]
    assert first == again
    assert first != other


def test_parasitic_cell_written_once_and_unchanged():
    text, _ = flat_sample(mismatch.nominal)
    assert len(re.findall(r"(?im)^\.subckt wire_rc\b", text)) == 1
    assert len(re.findall(r"(?im)^Xwire y y_far wire_rc$", text)) == 4


def test_nominal_and_single():
    _, devices = flat_sample(mismatch.nominal)
    assert all(d.offset == 0.0 for d in devices)
    _, devices = flat_sample(mismatch.single("xright.xsecond.np"))
    moved = {d.path: d.offset for d in devices if d.offset != 0}
    assert moved == {"xright.xsecond.np": pytest.approx(mismatch.SIGMA / 2)}


def test_flattened_sample_runs_in_ngspice(tmp_path):
    text, _ = flat_sample(mismatch.seeded(1))
    where = common.point(["--corner", "tt"])
    deck = "\n".join(["flattened sample", f".include {common.header(where, tmp_path)}", text, "Vdd vdd 0 0.7",
                      "Vss vss 0 0", "Vin in 0 0.7", ".control", "op", "let vout = v(out)", "print vout", ".endc",
                      ".end", ""])
    _, values = common.ngspice(deck, tmp_path, "sample", ["vout"])
    # four inversions and a diode load: out follows in, below the diode's threshold
    assert 0.2 < values["vout"] < 0.7


# garbled netlists

@pytest.mark.parametrize("cells, top", [
    (".subckt a x\nM1 x x 0 0 nmos_lvt l=20n nfin=1\n.ends", ["Xa n a"]),
    (".subckt a x\nN1 x x 0 0 nmos_lvt l=20n nfin=1 delvtrand=0.01\n.ends", ["Xa n a"]),
    (".subckt a x\nN1 x x 0 0 nmos_lvt l=20n nfin=1 m=2.5\n.ends", ["Xa n a"]),
    (".subckt a x\nN1 x x 0 0 nmos_lvt l=20n nfin=1\n.ends", ["Xa n a m=2"]),
    (".subckt a x\nN1 x x 0 0 nmos_lvt l=20n nfin=1\n.ends", ["Xa n missing"]),
    (".subckt a x\nN1 x x 0 nmos_lvt\n.ends", ["Xa n a"]),
])
def test_garbled_netlist_raises(cells, top):
    with pytest.raises(common.BenchError):
        mismatch.Flattener(cells).expand(top, mismatch.nominal)


@pytest.mark.parametrize("cells", [".subckt a x\nN1 x x 0 0 nmos_lvt l=20n nfin=1",
                                   ".ends\n", ".subckt a x\n.subckt b y\n.ends\n.ends",
                                   "+ nfin=1\n.subckt a x\n.ends",
                                   ".subckt a x\n.ends\n.subckt A y\n.ends"])
def test_broken_subcircuits_raise(cells):
    with pytest.raises(common.BenchError):
        mismatch.Flattener(cells)


def test_missing_file_raises(tmp_path):
    with pytest.raises(common.BenchError):
        mismatch.read([tmp_path / "absent.spice"])


def test_read_follows_includes(tmp_path):
    (tmp_path / "inner.spice").write_text(".subckt inner a\n.ends\n")
    (tmp_path / "outer.spice").write_text(".include inner.spice\n.subckt outer a\nXi a inner\n.ends\n")
    cells, _ = mismatch.subcircuits(mismatch.read([tmp_path / "outer.spice"]))
    assert set(cells) == {"inner", "outer"}
