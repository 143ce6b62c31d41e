import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import rotation  # noqa: E402

SLICE = """.subckt toy_slice p sel out vdd vss
Na out p mid vss nmos_lvt l=20n nfin=2
Nb mid sel vss vss nmos_lvt l=20n nfin=2
Nc out p vdd vdd pmos_lvt l=20n nfin=2
Nd out sel vdd vdd pmos_lvt l=20n nfin=2
C1 mid vss {0.15f*wire} m=1
.ends
"""

TREE = """.subckt toy_tree g0 g1 g2 g3 y vdd vss
{stacks}
Np0 y g0 vdd vdd pmos_lvt l=20n nfin=2
Np1 y g1 vdd vdd pmos_lvt l=20n nfin=2
Np2 y g2 vdd vdd pmos_lvt l=20n nfin=2
Np3 y g3 vdd vdd pmos_lvt l=20n nfin=2
.ends
"""

TOP = """.subckt toy p0 p1 p2 p3 y vdd vss
x0 p0 vdd g0 vdd vss {cell0}
x1 p1 vss g1 vdd vss toy_slice
x2 p2 vss g2 vdd vss toy_slice
x3 p3 vss g3 vdd vss toy_slice
xt g0 g1 g2 g3 y vdd vss toy_tree
cw0 g0 vss {{0.15f*wire}}
cw1 g1 vss {{0.15f*wire}}
cw2 g2 vss {{0.15f*wire}}
cw3 g3 vss {{0.15f*wire}}
.ends
"""

CUT = {"toy_slice": ["sel"], "toy_slice_wide": ["sel"]}


def stacks(rotated=True):
    inputs = ["g0", "g1", "g2", "g3"]
    lines = []
    for r in range(4):
        order = inputs[r:] + inputs[:r] if rotated else inputs
        nodes = ["y"] + [f"s{r}_{k}" for k in range(3)] + ["vss"]
        for k, net in enumerate(order):
            lines.append(f"Nr{r}s{k} {nodes[k]} {net} {nodes[k + 1]} vss nmos_lvt l=20n nfin=1")
    return "\n".join(lines)


def toy(rotated=True, cell0="toy_slice", extra=""):
    return SLICE + extra + TREE.format(stacks=stacks(rotated)) + TOP.format(cell0=cell0)


def test_symmetric_circuit_passes():
    assert rotation.rotation_check(toy(), "toy", CUT)


def test_static_select_ties_must_be_cut():
    assert not rotation.rotation_check(toy(), "toy", {})


def test_unrotated_stacks_fail():
    assert not rotation.rotation_check(toy(rotated=False), "toy", CUT)


def test_one_device_resized_in_one_slice_fails():
    wide = SLICE.replace("toy_slice", "toy_slice_wide").replace("Nb mid sel vss vss nmos_lvt l=20n nfin=2",
                                                                 "Nb mid sel vss vss nmos_lvt l=20n nfin=3")
    assert not rotation.rotation_check(toy(cell0="toy_slice_wide", extra=wide), "toy", CUT)


def test_same_slice_under_another_name_passes():
    copy = SLICE.replace("toy_slice", "toy_slice_wide")
    assert rotation.rotation_check(toy(cell0="toy_slice_wide", extra=copy), "toy", CUT)


def test_swapped_terminal_fails():
    swapped = SLICE.replace("toy_slice", "toy_slice_wide").replace("Na out p mid vss", "Na p out mid vss")
    assert not rotation.rotation_check(toy(cell0="toy_slice_wide", extra=swapped), "toy", CUT)


def test_drain_and_source_are_interchangeable():
    flipped = SLICE.replace("toy_slice", "toy_slice_wide").replace("Na out p mid vss", "Na mid p out vss")
    assert rotation.rotation_check(toy(cell0="toy_slice_wide", extra=flipped), "toy", CUT)


def test_missing_netlist_fails():
    with pytest.raises(rotation.NetlistError):
        rotation.rotation_check("", "toy", CUT)
    with pytest.raises(rotation.NetlistError):
        rotation.rotation_check(toy(), "mux", CUT)
    with pytest.raises(rotation.NetlistError):
        rotation.rotation_check(SLICE + TOP.format(cell0="toy_slice"), "toy", CUT)


def test_garbled_netlist_fails():
    line = "Na out p mid vss nmos_lvt l=20n nfin=2"
    for bad in ("Na out p", "Na out p mid vss nmos_lvt l=20n nfin=two", "Na out p mid vss nmos_lvt l=20n w=40n nfin=2",
                "La out p mid"):
        with pytest.raises(rotation.NetlistError):
            rotation.rotation_check(toy().replace(line, bad), "toy", CUT)
    with pytest.raises(rotation.NetlistError):
        rotation.rotation_check(toy().replace(".subckt toy p0 p1 p2 p3", ".subckt toy q0 q1 q2 q3"), "toy", CUT)
    with pytest.raises(rotation.NetlistError):
        rotation.rotation_check(toy().replace("x3 p3 vss g3 vdd vss", "x3 p3 vss g3 vdd"), "toy", CUT)
