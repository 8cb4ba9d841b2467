# ============================================================================
# test_flow_report.py   slack and routing figures from the OpenROAD flow
# ============================================================================
import json

import pytest

from measure import flow_report

FINISH = json.dumps({"finish__timing__setup__ws": 18.3621, "finish__timing__hold__ws": -0.0421,
                     "finish__timing__drv__setup_violation_count": 0, "finish__timing__drv__max_slew": 0,
                     "finish__timing__drv__max_cap": 2, "finish__timing__drv__max_fanout": 1,
                     "finish__timing__drv__max_fanout_limit": 8})
DRC = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 40.32, 51.03 ) - ( 40.52, 51.23 ) on Layer Metal2
violation type: Metal2.a
\tsrcs: net7
\tbbox = ( 61.2, 20.1 ) - ( 61.4, 20.3 ) on Layer Metal2
"""


def test_slacks_keep_their_sign_and_order():
    assert flow_report.slacks(FINISH) == (18.3621, -0.0421)


def test_electrical_counts_by_limit():
    assert flow_report.electrical(FINISH) == {"max_slew_violations": 0, "max_cap_violations": 2,
                                              "max_fanout_violations": 1}


@pytest.mark.parametrize("change", [{"finish__timing__drv__max_cap": 0.5}, {"finish__timing__drv__max_slew": -1},
                                    {"finish__timing__drv__max_fanout": "1"}])
def test_garbled_electrical_counts_fail(change):
    table = dict(json.loads(FINISH), **change)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.electrical(json.dumps(table))
    with pytest.raises(flow_report.FlowReportError):
        flow_report.electrical(json.dumps({"finish__timing__setup__ws": 1.0}))


def test_route_violations_counted():
    route = json.dumps({"detailedroute__route__drc_errors__iter:0": 123, "detailedroute__route__drc_errors": 2})
    assert flow_report.route_violations(route, DRC) == 2
    clean = json.dumps({"detailedroute__route__drc_errors__iter:0": 123, "detailedroute__route__drc_errors": 0})
    assert flow_report.route_violations(clean, "") == 0


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[1, 2]",
    json.dumps({"finish__timing__setup__ws": 1.0}),
    json.dumps({"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": "N/A"}),
    json.dumps({"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": None}),
    json.dumps({"finish__timing__setup__ws": True, "finish__timing__hold__ws": 0.1}),
    '{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": NaN}',
])
def test_garbled_finish_metrics_fail(text):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.slacks(text)


@pytest.mark.parametrize("route, drc", [
    ("", ""),
    (json.dumps({"detailedroute__route__drc_errors__iter:3": 0}), ""),
    (json.dumps({"detailedroute__route__drc_errors": 1.5}), ""),
    (json.dumps({"detailedroute__route__drc_errors": 0}), DRC),
    (json.dumps({"detailedroute__route__drc_errors": 3}), DRC),
])
def test_garbled_or_disagreeing_route_reports_fail(route, drc):
    with pytest.raises(flow_report.FlowReportError):
        flow_report.route_violations(route, drc)
