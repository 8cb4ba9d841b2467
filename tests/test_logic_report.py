# ============================================================================
# test_logic_report.py   figures of the calibration logic's testbenches
# ============================================================================
import json

import pytest

from measure import logic_report

RESET_OUTPUT = """unknown output: code[2]
unknown output: cal
reset_checks = 32
reset_unknowns = 2
calibration_reset_tb.sv:62: $finish called at 750000 (1ps)
"""


def test_reset_unknowns_read():
    assert logic_report.reset_unknowns(RESET_OUTPUT) == 2
    assert logic_report.reset_unknowns(RESET_OUTPUT.replace("= 2", "= 0")) == 0


@pytest.mark.parametrize("text", [
    "",
    "reset_checks = 32\n",
    "reset_checks = 32\nreset_unknowns = x\n",
    "reset_checks = 32\nreset_unknowns = -1\n",
    "reset_checks = 32\nreset_unknowns = 0\nreset_unknowns = 0\n",
    "reset_checks = 0\nreset_unknowns = 0\n",
    "reset_unknowns = 0\n",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(logic_report.ReportError):
        logic_report.reset_unknowns(text)


def test_case_results_in_the_order_of_the_names():
    record = json.dumps({"b": ["code 3 instead of 4"], "a": []})
    assert logic_report.case_results(record, ["a", "b"]) == [("a", []), ("b", ["code 3 instead of 4"])]


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({"a": []}),
    json.dumps({"a": [], "b": [], "c": []}),
    json.dumps({"a": [], "b": "failed"}),
    json.dumps({"a": [], "b": [3]}),
])
def test_missing_or_garbled_cases_fail(text):
    with pytest.raises(logic_report.ReportError):
        logic_report.case_results(text, ["a", "b"])
