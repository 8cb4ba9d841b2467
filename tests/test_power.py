# ============================================================================
# test_power.py   stage power expression on known sources
# ============================================================================
import re
import shutil
import subprocess

import pytest

from measure import testbench

DECK = """power of the stage testbench's three sources
vdd     vdd           0      1.2
rdd     vdd           0      1.2k
vref    vref          0      0.8
rref    vref          0      1k
iin     0             ibias_source  20u
vibias  ibias_source  ibias  0
rbias   ibias         0      30k
.control
op
let power = {power}
print power
.endc
.end
"""


def power_of(expression, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on the PATH")
    deck = tmp_path / "power.sp"
    deck.write_text(DECK.format(power=expression))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.search(r"^power\s*=\s*(\S+)", done.stdout, re.M)
    assert found, done.stdout + done.stderr
    return float(found[1])


def test_power_counts_each_source_once(tmp_path):
    # 1.2 mW from vdd, 0.64 mW from vref and 12 uW into the bias pin
    assert power_of(testbench.POWER, tmp_path) == pytest.approx(1.852e-3, rel=1e-3)


def test_stage_control_uses_the_power_expression():
    assert f"let power = {testbench.POWER}" in testbench.stage_control("part")
