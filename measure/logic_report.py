# ============================================================================
# logic_report.py   figures of the calibration logic's testbenches
# ============================================================================
import json
import re


class ReportError(Exception):
    """A testbench's output that gives no figure."""


def printed(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines '{name} = N' in the output, one expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise ReportError(f"{name} = {found[0]} is not a count")
    return int(found[0])


def reset_unknowns(text):
    """Unknown outputs after reset, from the reset test's output."""
    if printed(text, "reset_checks") == 0:
        raise ReportError("the reset test checked nothing")
    return printed(text, "reset_unknowns")


def case_results(text, names):
    """Problems of each case, in the order of names, from the cases' JSON record.

    Every case must be there with a list of problems (empty when it passed),
    and no other case.
    """
    try:
        results = json.loads(text)
    except json.JSONDecodeError as failure:
        raise ReportError(f"case record is not JSON: {failure}") from None
    if not isinstance(results, dict):
        raise ReportError("case record is not a table of cases")
    missing = [name for name in names if name not in results]
    extra = [name for name in results if name not in names]
    if missing or extra:
        raise ReportError(f"case record lacks {missing[:5]} ({len(missing)}) and has unknown {extra[:5]} ({len(extra)})")
    for name in names:
        problems = results[name]
        if not isinstance(problems, list) or not all(isinstance(problem, str) for problem in problems):
            raise ReportError(f"case {name}: problems {problems!r} are not a list of text")
    return [(name, results[name]) for name in names]
