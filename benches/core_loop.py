#!/usr/bin/env python3
# ============================================================================
# core_loop.py   loop margins of the resonator around the drawn core
# ============================================================================
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, extracted, loop_break, ngspice, probe  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = (0, 31)

# Each loop is broken at the OTA's own gates, with a voltage and a current
# injection. With Tv = -v(return)/v(forward) and Ti = i(return)/i(forward),
# both currents leaving the injection node, T = (Tv Ti - 1)/(Tv + Ti + 2)
# holds whatever current the OTA's input draws at the crossover.
CONTROL = """
.control
set codes = ( {codes} )
foreach code $codes
  let bit = $code
  let v0 = bit % 2
  let v1 = floor(bit/2) % 2
  let v2 = floor(bit/4) % 2
  let v3 = floor(bit/8) % 2
  let v4 = floor(bit/16) % 2
  alterparam b0 = $&v0
  alterparam b1 = $&v1
  alterparam b2 = $&v2
  alterparam b3 = $&v3
  alterparam b4 = $&v4
  reset
  op

  * differential loop
  alter @vdp[acmag] = 0.5
  alter @vdn[acmag] = 0.5
  alter @vdn[acphase] = 180
  ac dec 40 1e5 1e10
  let tv = -(v(vgp)-v(vgn))/(v(gp)-v(gn))
  set first = $curplot
  alter @vdp[acmag] = 0
  alter @vdn[acmag] = 0
  alter @idp[acmag] = 0.5
  alter @idn[acmag] = 0.5
  alter @idn[acphase] = 180
  ac dec 40 1e5 1e10
  let forward = -(i(vdp)-i(vdn))/2
  let ti = (0.5 - forward)/forward
  let loop = ({{$first}}.tv*ti - 1)/({{$first}}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac dm_fu when loop_db=0 fall=last
  meas ac dm_phase find loop_deg at=dm_fu
  let dm_pm = 180 + dm_phase
  let dm_mhz = dm_fu/1e6
  echo "dm_phase_margin_deg_code$code = $&dm_pm"
  echo "dm_crossover_mhz_code$code = $&dm_mhz"
  alter @idp[acmag] = 0
  alter @idn[acmag] = 0

  * common-mode loop
  alter @vcp[acmag] = 1
  ac dec 40 1e5 1e10
  let tv = -v(cmc)/v(cmco)
  set first = $curplot
  alter @vcp[acmag] = 0
  alter @icp[acmag] = 1
  ac dec 40 1e5 1e10
  let forward = -i(vcp)
  let ti = (1 - forward)/forward
  let loop = ({{$first}}.tv*ti - 1)/({{$first}}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cm_fu when loop_db=0 fall=last
  meas ac cm_phase find loop_deg at=cm_fu
  let cm_pm = 180 + cm_phase
  let cm_mhz = cm_fu/1e6
  echo "cm_phase_margin_deg_code$code = $&cm_pm"
  echo "cm_crossover_mhz_code$code = $&cm_mhz"
  alter @icp[acmag] = 0
end
.endc
"""


def core_loop():
    circuits = extracted.merge_parallel(ngspice.circuit())
    stimulus = (ROOT / "benches" / "stability_loop.inc").read_text()
    if "\n.control" not in stimulus:
        raise ngspice.SimulationError("stability_loop.inc has no .control section to replace")
    models = ngspice._flatten(ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        "resonator core loop stability",
        ngspice.header(),
        circuits,
        loop_break.core(circuits),
        probe.resonator(circuits),
        ngspice.without(models, {"stage_bench"}),
        stimulus[:stimulus.index("\n.control")],
        CONTROL.format(codes=" ".join(str(code) for code in CODES)),
        ".end",
    ])
    values, _ = ngspice.run("core_loop", deck)
    lines = []
    for loop in ("dm", "cm"):
        margins = []
        for code in CODES:
            for figure in (f"{loop}_phase_margin_deg_code{code}", f"{loop}_crossover_mhz_code{code}"):
                if figure not in values:
                    raise ngspice.SimulationError(f"core_loop: no {figure} printed")
                lines.append(f"{figure} = {values[figure][-1]:.4f}")
            margins.append(values[f"{loop}_phase_margin_deg_code{code}"][-1])
        name = "phase_margin_deg" if loop == "dm" else "cm_phase_margin_deg"
        lines.append(f"{name} = {min(margins):.4f}")
    return lines


if __name__ == "__main__":
    bench.main("core_loop", core_loop)
