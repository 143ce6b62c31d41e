import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def timing_case(name):
    return (CASES / f"timing_{name}.log").read_text()


# route markers
def test_clean_route_has_no_marker():
    assert flow.route_markers(CASES / "route_clean.rpt", CASES / "route_clean.json") == 0


def test_markers_are_counted():
    assert flow.route_markers(CASES / "route_three.rpt", CASES / "route_three.json") == 3


def test_markers_must_match_the_router_count():
    with pytest.raises(FlowError, match="counted 0"):
        flow.route_markers(CASES / "route_three.rpt", CASES / "route_clean.json")
    with pytest.raises(FlowError, match="0 markers"):
        flow.route_markers(CASES / "route_clean.rpt", CASES / "route_three.json")


def test_missing_or_garbled_route_report_fails(tmp_path):
    with pytest.raises(FlowError, match="no route DRC report"):
        flow.route_markers(tmp_path / "5_route_drc.rpt", CASES / "route_clean.json")
    with pytest.raises(FlowError, match="no 'violation type'"):
        flow.route_markers(CASES / "route_garbled.rpt", CASES / "route_clean.json")
    with pytest.raises(FlowError, match="no route DRC count"):
        flow.route_markers(CASES / "route_clean.rpt", tmp_path / "5_2_route.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(FlowError, match="no route DRC count"):
        flow.route_markers(CASES / "route_clean.rpt", broken)
    other = tmp_path / "other.json"
    other.write_text('{"detailedroute__route__wirelength": 8123}')
    with pytest.raises(FlowError, match="no route DRC count"):
        flow.route_markers(CASES / "route_clean.rpt", other)


# slacks
def test_slacks_read_in_ns():
    assert flow.slacks(timing_case("slow")) == pytest.approx((0.087552, 0.041208), abs=1e-9)
    assert flow.slacks(timing_case("fast")) == pytest.approx((0.40231, 0.01275), abs=1e-9)


def test_worst_of_two_corners_in_both_orders():
    slow, fast = flow.slacks(timing_case("slow")), flow.slacks(timing_case("fast"))
    for by_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst(by_corner) == pytest.approx((0.087552, 0.01275), abs=1e-9)
    for by_corner in ({"slow": fast, "fast": slow}, {"fast": slow, "slow": fast}):
        assert flow.worst(by_corner) == pytest.approx((0.087552, 0.01275), abs=1e-9)


def test_negative_slack_is_kept():
    text = timing_case("slow").replace("setup_ps = 87.552", "setup_ps = -87.552")
    assert flow.worst({"slow": flow.slacks(text), "fast": flow.slacks(timing_case("fast"))})[0] == pytest.approx(-0.087552)


def test_both_corners_are_needed():
    with pytest.raises(FlowError, match="not for"):
        flow.worst({"slow": flow.slacks(timing_case("slow"))})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("hold_ps = 41.208\n", ""), "one line 'hold_ps"),
    (lambda text: text + "setup_ps = 90.0\n", "one line 'setup_ps"),
    (lambda text: text.replace("setup_ps = 87.552", "setup_ps = 87.5.52"), "no number"),
    (lambda text: text.replace("clocks = 2", "clocks = 1"), "clocks = 2"),
    (lambda text: text.replace("clocks = 2\n", ""), "clocks = 2"),
    (lambda text: "", "clocks = 2"),
])
def test_garbled_timing_fails(change, message):
    with pytest.raises(FlowError, match=message):
        flow.slacks(change(timing_case("slow")))


def test_untimed_design_fails():
    with pytest.raises(FlowError, match="no path was timed"):
        flow.slacks(timing_case("inf"))


# liberty lists
def test_liberty_lists(tmp_path):
    files = [tmp_path / name for name in ("a_SS.lib.gz", "seq_SS.lib", "a_FF.lib.gz")]
    for path in files:
        path.write_text("library (x) { }\n")
    text = f"SLOW_LIB_FILES: {files[0]} {files[1]}\nFAST_LIB_FILES: {files[2]}\n"
    assert flow.liberty(text, "slow") == [str(files[0]), str(files[1])]
    assert flow.liberty(text, "fast") == [str(files[2])]
    with pytest.raises(FlowError, match="missing files"):
        flow.liberty(text.replace("a_FF", "b_FF"), "fast")
    with pytest.raises(FlowError, match="no single list"):
        flow.liberty(f"SLOW_LIB_FILES: {files[0]}\n", "fast")
    with pytest.raises(FlowError, match="no single list"):
        flow.liberty("FAST_LIB_FILES: \n", "fast")
