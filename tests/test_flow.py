"""Flow bench report tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_violations_last_count():
    # Iterations count 204, 13, 6 and 0; the final one is 0
    assert flow.parse_violations(case("flow_route.log"), case("flow_route.json")) == 0


def test_violations_nonzero():
    assert flow.parse_violations(case("flow_route_three.log"), case("flow_route_three.json")) == 3


def test_violations_disagree():
    with pytest.raises(flow.FlowError, match="metrics"):
        flow.parse_violations(case("flow_route_three.log"), case("flow_route.json"))


def test_violations_truncated_log():
    # A count of 6 but no end of routing
    with pytest.raises(flow.FlowError, match="end of routing"):
        flow.parse_violations(case("flow_route_truncated.log"), case("flow_route.json"))


def test_violations_garbled_metrics():
    with pytest.raises(flow.FlowError, match="final violation count"):
        flow.parse_violations(case("flow_route.log"), case("flow_route_garbled.json"))


def test_violations_empty():
    with pytest.raises(flow.FlowError):
        flow.parse_violations("", "")


def test_slacks_known():
    slacks = flow.parse_slacks(case("flow_sta_slow.log"))
    assert slacks == {"setup": pytest.approx(189.2602, abs=1e-3), "hold": pytest.approx(53.5294, abs=1e-3)}
    assert flow.worst_slack(slacks) == pytest.approx(53.5294, abs=1e-3)


def test_slacks_other_order():
    # Setup is the worse one here, and negative
    slacks = flow.parse_slacks(case("flow_sta_fast.log"))
    assert slacks == {"setup": -12.5, "hold": 40.125}
    assert flow.worst_slack(slacks) == -12.5


@pytest.mark.parametrize("name", ["flow_sta_no_path.log", "flow_sta_garbled.log", "flow_sta_no_unit.log",
                                  "flow_sta_cut.log"])
def test_slacks_bad_report(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(case(name))


def test_worst_slack_needs_both():
    with pytest.raises(flow.FlowError):
        flow.worst_slack({"setup": 10.0})


def test_annotation():
    assert flow.parse_annotation(case("flow_sta_slow.log")) == 40
    with pytest.raises(flow.FlowError):
        flow.parse_annotation("sta: setup_slack = 1.0\n")


def test_libraries():
    found = flow.parse_libraries(case("flow_libraries.txt"))
    assert [Path(name).name for name in found["slow"]] == ["asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz",
                                                           "asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib"]
    assert all("_FF_" in name for name in found["fast"])


def test_libraries_missing_corner():
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.parse_libraries(case("flow_libraries_no_fast.txt"))
