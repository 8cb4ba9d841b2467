# ============================================================================
# test_lattice.py   lattice deck at a searched code and its figures
# ============================================================================
import pytest

from measure import lattice, ngspice

TEMPLATE = """lattice bench
* banner
.include kit_typical.inc
.include ../circuits/lattice.sp
.param code     = 13
.param td       = 0.2n
xlat inp inn lp ln c0 c1 c2 c3 c4 vdd vss  lattice
.control
ac lin 1 10meg 10meg
.endc
.end
"""


def test_deck_sets_the_code_and_drops_the_includes():
    text = lattice.deck(TEMPLATE, 22, "HEADER", "CIRCUIT")
    lines = text.splitlines()
    assert lines[:3] == ["lattice bench", "HEADER", "CIRCUIT"]
    assert ".param code     = 22" in lines
    assert not any("code     = 13" in line for line in lines)
    assert not any(".include" in line for line in lines)
    assert ".param td       = 0.2n" in lines and "xlat inp inn lp ln c0 c1 c2 c3 c4 vdd vss  lattice" in lines


@pytest.mark.parametrize("code", [-1, 32])
def test_deck_refuses_a_code_off_the_bank(code):
    with pytest.raises(ValueError):
        lattice.deck(TEMPLATE, code, "HEADER", "CIRCUIT")


@pytest.mark.parametrize("template", [
    TEMPLATE.replace(".param code     = 13\n", ""),
    TEMPLATE.replace(".param td", ".param code = 4\n.param td"),
    TEMPLATE.partition("\n")[2],
])
def test_deck_refuses_a_template_without_one_code_or_a_title(template):
    with pytest.raises(ValueError):
        lattice.deck(template, 14, "HEADER", "CIRCUIT")


VALUES = {"lattice_target_delay_ns": [25.188], "lattice_phase_error_deg": [-0.4123], "lattice_gain_error_pct": [0.75]}


def test_figures_keep_value_and_sign():
    assert lattice.figures(VALUES) == [
        "lattice_target_delay_ns = 25.1880",
        "lattice_phase_error_deg = -0.4123",
        "lattice_gain_error_pct = 0.7500",
    ]
    flipped = VALUES | {"lattice_phase_error_deg": [0.4123]}
    assert "lattice_phase_error_deg = 0.4123" in lattice.figures(flipped)


@pytest.mark.parametrize("values", [
    {key: value for key, value in VALUES.items() if key != "lattice_phase_error_deg"},
    VALUES | {"lattice_gain_error_pct": [0.75, 0.8]},
    VALUES | {"lattice_phase_error_deg": [float("nan")]},
    VALUES | {"lattice_target_delay_ns": [25.0]},
    VALUES | {"lattice_target_delay_ns": [0.188]},
])
def test_missing_repeated_or_garbled_figures_fail(values):
    with pytest.raises(ngspice.SimulationError):
        lattice.figures(values)
