import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import characterise  # noqa: E402

CTRL = ROOT / "spice" / "ctrl.sp"
PLL = ROOT / "spice" / "pll.sp"
WRAPPER = ROOT / "rtl" / "ctrl_cosim.sv"
SEGMENTS = [f"seg{k}" for k in range(14, -1, -1)]
TAPS = [f"ph{i}" for i in range(10)]
RING = ["vbn", *SEGMENTS, *TAPS, "vdd", "vss"]
BIAS = ["vdd", "vss", "en", "fast", "vctrl", "iref", "vbn", "vref_lo", "vref_mid", "vref_hi"]


def joined(path):
    return re.sub(r"\n\+", " ", Path(path).read_text())


def instance(text, name):
    """Nets and cell of one instance line, parameters left out."""
    rows = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(rows) != 1:
        raise ValueError(f"{name} appears {len(rows)} times")
    return [word for word in rows[0][1:] if "=" not in word]


def bus(declaration):
    """Bit names of a port list such as 'logic [4:0] ptr', most significant first."""
    found = re.match(r"logic\s*(?:\[(\d+):0\])?\s*(\w+)$", declaration.strip())
    if not found:
        raise ValueError(f"unreadable port {declaration!r}")
    width, name = found.groups()
    return [name] if width is None else [f"{name}{k}" for k in range(int(width), -1, -1)]


def wrapper_ports(direction):
    header = WRAPPER.read_text().split(");", 1)[0]
    return [bit for line in header.splitlines() if line.strip().startswith(direction + " ")
            for bit in bus(line.strip().rstrip(",")[len(direction):])]


# loop level
def test_ring_and_bias_take_their_new_ports():
    text = joined(PLL)
    assert instance(text, "xring") == [*RING, "ring"]
    assert instance(text, "xbias") == [*BIAS, "bias"]
    assert "vbp" not in text.split() and not re.search(r"\bband\d\b", text)


def test_controller_segments_reach_the_ring_in_order():
    nets = instance(joined(PLL), "xctrl")
    ports, _ = characterise.subckt(CTRL, "ctrl")
    assert nets[-1] == "ctrl" and len(nets) - 1 == len(ports)
    by_port = dict(zip(ports, nets))
    assert [by_port[segment] for segment in SEGMENTS] == instance(joined(PLL), "xring")[1:16]


def test_every_segment_line_carries_its_wire_load():
    text = joined(PLL)
    for segment in SEGMENTS:
        assert f"cw_{segment} {segment} vss {{0.15f*wire}}" in text.splitlines()


# controller level
def test_every_segment_is_switched_rounded_buffered_and_loaded():
    _, body = characterise.subckt(CTRL, "ctrl")
    lines = {line.strip() for line in body}
    for segment in SEGMENTS:
        assert {f"s{segment} {segment}_bridge {segment}_passed connect vss bridge_switch",
                f"r{segment} {segment}_passed {segment}_driven {{4k*rscale}}",
                f"x{segment} vss vdd {segment}_driven {segment} BUFx2_ASAP7_75t_L",
                f"c{segment} {segment}_driven vss {{1f*cscale+0.15f*wire}}"} <= lines
    assert not [line for line in lines if re.search(r"\bband\d", line)]


def test_cosimulation_vectors_follow_the_wrapper_ports():
    text = joined(CTRL)
    inputs, outputs = re.search(r"^alogic \[([^\]]*)\]\s*\[([^\]]*)\]\s*logic", text, re.M).groups()
    assert [name.removesuffix("_digital") for name in outputs.split()] == wrapper_ports("output")
    assert len(inputs.split()) == len(wrapper_ports("input"))
    assert wrapper_ports("output")[10:25] == SEGMENTS


@pytest.mark.parametrize("port", ["logic [4:0]", "logic ptr[4:0]", "wire [4:0] ptr"])
def test_garbled_port_fails(port):
    with pytest.raises(ValueError):
        bus(port)


def test_missing_or_repeated_instance_fails():
    with pytest.raises(ValueError):
        instance("xa n1 n2 cell\nxa n1 n2 cell\n", "xa")
    with pytest.raises(ValueError):
        instance("xa n1 n2 cell\n", "xb")
