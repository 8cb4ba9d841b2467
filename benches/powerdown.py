#!/usr/bin/env python3
# ============================================================================
# powerdown.py   power-down current of the stage and of each block
# ============================================================================
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import bench, calibrate, ngspice, supplies, testbench  # noqa: E402

# averages over eight clock cycles after settling
STOP = 400e-9
FROM = 200e-9

# blocks inside the blocks, each through its own ammeter
INNER = (
    ("resonator", "xcore"),
    ("resonator_core", "xdrv"),
    ("prefilter", "xdrv"),
    ("lattice", "xdrv"),
)
REFERENCE = ("xflash", "xdac")


def inner(text):
    """The inner blocks that the circuit holds as instances: the extracted core is flat, so its drivers are not."""
    return [(name, instance) for name, instance in INNER if instance in supplies.instances(text, name)]


def circuit():
    """The stage with every top-level block, and the inner ones, on ammeters of their own."""
    text = ngspice.circuit()
    blocks = supplies.instances(text, "hatvane")
    inside = inner(text)
    text = supplies.split(text, "hatvane", blocks)
    text = supplies.split(text, "hatvane", REFERENCE, "vref")
    for name, instance in inside:
        text = supplies.split(text, name, [instance])
    return text, blocks, inside


def probes(blocks, inside):
    """(figure name, current vector) of every ammeter, outermost first."""
    top = "xbench.xdut"
    found = [(f"vdd_{block[1:]}", f"v.{top}.{supplies.ammeter(block, 'vdd')}") for block in blocks]
    found += [(f"vref_{block[1:]}", f"v.{top}.{supplies.ammeter(block, 'vref')}") for block in REFERENCE]
    paths = {"resonator": f"{top}.xres", "resonator_core": f"{top}.xres.xcore",
             "prefilter": f"{top}.xpre", "lattice": f"{top}.xlat"}
    found += [(f"vdd_{name}_{instance[1:]}", f"v.{paths[name]}.{supplies.ammeter(instance, 'vdd')}")
              for name, instance in inside]
    return found


def powerdown(code=None):
    if code is None:
        code = calibrate.model_search()[0]
    text, blocks, inside = circuit()
    # The header's options alone, as the deck had them. Source stepping fails
    # here on the bias source's mirror, whose output the open pin leaves
    # floating.
    body = testbench.stage(code, clock=True, pd="dc {vdd}")
    measured = probes(blocks, inside)
    control = [
        "save vdd#branch vref#branch vibias#branch " + " ".join(f"{vector}#branch" for _, vector in measured),
        testbench.transient(STOP),
        f"meas tran ivdd avg i(vdd) from={FROM:g} to={STOP:g}",
        f"meas tran ivref avg i(vref) from={FROM:g} to={STOP:g}",
        f"meas tran iibias avg i(vibias) from={FROM:g} to={STOP:g}",
    ]
    for name, vector in measured:
        control.append(f"meas tran {name} avg i({vector}) from={FROM:g} to={STOP:g}")
    control += [
        "let current_ua = (abs(ivdd) + abs(ivref) + abs(iibias)) * 1e6",
        "print current_ua",
        *[f"let {name}_ua = {name} * 1e6" for name, _ in measured],
        *[f"print {name}_ua" for name, _ in measured],
        "let bias_pin_ua = abs(iibias) * 1e6",
        "print bias_pin_ua",
    ]
    models = ngspice._flatten(ngspice.ROOT / "benches" / "bench_models.sp", set())
    deck = "\n".join([
        f"stage in power-down at code {code}",
        ngspice.header(),
        text,
        models,
        body,
        ".control",
        "\n".join(control),
        ".endc",
        ".end",
    ])
    values, _ = ngspice.run("powerdown", deck)
    names = ["current_ua", "bias_pin_ua", *[f"{name}_ua" for name, _ in measured]]
    missing = [name for name in names if name not in values]
    if missing:
        raise ngspice.SimulationError(f"powerdown: no {', '.join(missing)} printed")
    lines = [f"searched_code = {code}", f"* stage in power-down at code {code}, clock running"]
    lines += [f"{name} = {values[name][-1]:.4f}" for name in names]
    core = values["vdd_resonator_core_ua"][-1]
    lines.append(f"vdd_transconductor_ua = {values['vdd_res_ua'][-1] - core:.4f}")
    held = [name for name, instance in inside if instance == "xdrv"]
    drivers = sum(values[f"vdd_{name}_drv_ua"][-1] for name in held)
    if "resonator_core" not in held:
        lines.append("* the extracted core is flat: its bank drivers count in vdd_resonator_core_ua, not here")
    lines.append(f"vdd_bank_drivers_ua = {drivers:.4f}")
    return lines


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="power-down current of the stage and of each block")
    parser.add_argument("--code", type=int, help="bank code held through power-down (default: the model's search)")
    arguments = parser.parse_args()
    bench.main("powerdown", lambda: powerdown(arguments.code))
