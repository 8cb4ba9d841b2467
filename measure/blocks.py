# ============================================================================
# blocks.py   model parameters from block simulations at the corner
# ============================================================================
"""One ngspice run that gives the model its small-signal parameters.

Every resistor, bank and switch that the model's equations use is read from
the netlist under test and simulated alone at the corner, at 10 MHz, as a
two-port. A bank is simulated at code 0 and with each bit on by itself,
because its bits are parallel branches whose admittances add. The OTA's gain
is taken from the resonator block itself, fed from a stand-in of X and
loaded by the next stage, so that its output sees the load it has in the
stage. The same run gives the resonator's node voltages, from which the
model takes what loads A and G beyond its own elements, and, where the
model's noise is wanted, the OTA's input noise density over the band.
"""

import math
import re

import numpy

from model import parameters as model_parameters

from . import extracted, netlist, ngspice, spectrum, testbench

FREQUENCY = 10e6
# decade sweep, 100 points a decade; the two-ports are read at its point nearest 10 MHz
SWEEP = (1e4, 400e6, 100)
GAIN_CODES = (0, 16, 31)
BIT_CODES = (0, 1, 2, 4, 8, 16)
NOISE_BAND = (7.5e6, 12.5e6, 51)
NOISE_CODE = 16
CELSIUS = 27.0


# ---------------------------------------------------------------------------
# Reading the netlist
# ---------------------------------------------------------------------------

def _resistor(device):
    return f"{{a}} {{b}} 0 rppd w={device.parameters['w']} l={device.parameters['l']}"


def _switch(device, on):
    """A MOS switch between a and b, gate at its on or off level, body at its rail."""
    sizes = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    if device.model == "sg13_lv_nmos":
        return f"{{a}} {'high' if on else '0'} {{b}} 0 sg13_lv_nmos {sizes}"
    return f"{{a}} {'0' if on else 'high'} {{b}} high sg13_lv_pmos {sizes}"


def _bank(model, sizes, code):
    gates = " ".join("high" if code >> bit & 1 else "0" for bit in range(5))
    inverse = " ".join("0" if code >> bit & 1 else "high" for bit in range(5))
    return f"{{a}} {{b}} {gates} {inverse} high 0 {model} {sizes}"


def _banks(found, plus, minus, where):
    """(model, parameter text) of the cap_bank between two nets, oriented plus to minus."""
    device = netlist.one(found, "cap_bank", plus, minus, where)
    if device.nodes[0] != plus:
        raise netlist.SimulationError(f"{where}: the bank {device.name} runs from {device.nodes[0]}, expected {plus}")
    return "cap_bank", " ".join(f"{key}={value}" for key, value in device.parameters.items())


def reading(text):
    """(two-port measurements, wire loads, extra subcircuits) that the model needs from the circuit text.

    A measurement is (instance text with {a} and {b}, DC level of a, of b).
    A core given as an extracted, flat netlist has no cap_bank instances, so
    each of its banks is gathered into a subcircuit of its own by net.
    """
    lattice = netlist.devices(text, "lattice")
    prefilter = netlist.devices(text, "prefilter")
    element = netlist.devices(text, "dac_element")
    resonator = netlist.devices(text, "resonator")
    core = netlist.devices(text, "resonator_core")
    stage = netlist.devices(text, "hatvane")

    ports = {
        "lattice_arm": (_resistor(netlist.one(lattice, "rppd", "inp", "outp", "lattice")), 0.6, 0.6),
        "input_resistor": (_resistor(netlist.one(prefilter, "rppd", "lp", "xp", "prefilter")), 0.6, 0.5),
        "r1": (_resistor(netlist.one(resonator, "rppd", "xp", "ap", "resonator")), 0.5, 0.6),
        "r3": (_resistor(netlist.one(resonator, "rppd", "ap", "an", "resonator")), 0.6, 0.6),
        "r2": (_resistor(netlist.one(resonator, "rppd", "vgp", "outn", "resonator")), 0.6, 0.6),
        "dac_resistor": (_resistor(netlist.one(element, "rppd", "swp", "xp", "dac_element")), 0.8, 0.5),
    }

    # DAC switches, each in both states
    for model, rail, level in (("sg13_lv_pmos", "vref", 0.8), ("sg13_lv_nmos", "vss", 0.0)):
        found = [device for device in element if device.model == model and {device.nodes[0], device.nodes[2]} == {"swp", rail}]
        if len(found) != 1:
            raise netlist.SimulationError(f"dac_element: expected one {model} switch from swp to {rail}, found {len(found)}")
        side = "p" if model.endswith("pmos") else "n"
        ports[f"dac_switch_{side}_on"] = (_switch(found[0], True), level, level)
        ports[f"dac_switch_{side}_off"] = (_switch(found[0], False), 0.5, level)

    # banks, code 0 and each bit alone
    banks = {
        "lattice_bank": (_banks(lattice, "outn", "inp", "lattice"), 0.6, 0.6),
        "prefilter_bank": (_banks(prefilter, "xp", "vss", "prefilter"), 0.5, 0.0),
    }
    subcircuits = []
    for name, plus, minus in (("c2_bank", "ap", "vgp"), ("c1_bank", "outn", "ap")):
        if any(device.model == "cap_bank" for device in core):
            banks[name] = (_banks(core, plus, minus, "resonator_core"), 0.6, 0.6)
        else:
            model, subcircuit = netlist.extracted_bank(text, "resonator_core", plus, minus)
            subcircuits.append(subcircuit)
            banks[name] = ((model, ""), 0.6, 0.6)
    for name, ((model, sizes), first, second) in banks.items():
        for code in BIT_CODES:
            ports[f"{name}_{code}"] = (_bank(model, sizes, code), first, second)

    wires = {
        "pin": netlist.wire(lattice, "inp"),
        "lattice_out": netlist.wire(lattice, "outp"),
        "x": netlist.wire(prefilter, "xp") + netlist.wire(stage, "xp") + 8 * netlist.wire(element, "xp"),
        "dac_switch": netlist.wire(element, "swp"),
        "a": 0.0,
        "g": netlist.wire(resonator, "vgp"),
    }
    return ports, wires, subcircuits


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def _two_port_lines(ports):
    """Each measurement twice, driven from a and from b, with its ammeter sources."""
    lines = ["vhigh   high  0  {vdd}"]
    for name, (device, first, second) in ports.items():
        for side in ("f", "r"):
            a, b = f"{name}_{side}_a", f"{name}_{side}_b"
            lines += [
                f"va_{name}_{side} {a} 0 dc {first} ac {1 if side == 'f' else 0}",
                f"vb_{name}_{side} {b} 0 dc {second} ac {0 if side == 'f' else 1}",
                f"x_{name}_{side} " + device.format(a=a, b=b),
            ]
    return lines


def _resonator_lines():
    """The resonator block at each of GAIN_CODES, X from 321 ohm and the next stage as its load.

    Each code has its own copy, so that one operating point serves all of
    them: the code moves no DC level. The seeds are typical's levels;
    without them the operating point took source stepping, five times the
    CPU of the rest of the run.
    """
    lines = [
        "vdd    vdd    0   {vdd}",
        "vrefb  vrefb  0   {vref}",
        "vcms   vcms   0   0.6",
        "xrcm   vcms   vcm    0  rppd  w=1u  l=4u",
        "vpd    pd     0   0",
        "vcal   cal    0   0",
        "vclk   clk    0   0",
        "vsp    sxp    0   dc 0.49 ac 0.5",
        "vsn    sxn    0   dc 0.49 ac 0.5 180",
    ]
    for code in GAIN_CODES:
        levels = " ".join("high" if on else "0" for on in testbench.bits(code))
        lines += [
            f"ibias{code}  vdd  bdio{code}  20u",
            f"xmbd{code}   bdio{code} bdio{code} 0 0  sg13_lv_nmos  w=4u  l=1u  ng=2",
            f"xmbo{code}   ibn{code}  bdio{code} 0 0  sg13_lv_nmos  w=4u  l=1u  ng=2",
            f"xrxp{code}   sxp  rxp{code}  0  rppd  w=4u  l=4.7u",
            f"xrxn{code}   sxn  rxn{code}  0  rppd  w=4u  l=4.7u",
            f"xload{code}  outp{code} outn{code} clk {levels} vrefb vdd 0  next_stage",
            f"xres{code}   rxp{code} rxn{code} outp{code} outn{code} {levels} cal cal vcm ibn{code} pd vdd 0  resonator",
            f".nodeset v(outp{code})=0.65 v(outn{code})=0.65 v(xres{code}.vgp)=0.65 v(xres{code}.vgn)=0.65",
            f".nodeset v(xres{code}.ap)=0.49 v(xres{code}.an)=0.49 v(xres{code}.xcore.cmc)=0.36",
        ]
    return lines + [".options gminsteps=0"]


def _ota_noise_lines():
    """The resonator core alone at NOISE_CODE, for the OTA's input noise.

    Each G node sees the source that it has in the stage: the C2 bank to A,
    which is held at its DC level, and R2, here a noiseless conductance that
    the control section sets to the R2 two-port's reading. The loop is
    closed at DC only, from each output to the opposite G through 1 kH, and
    the bias current is ideal, so that every noise source left is the core's
    own.
    """
    levels = " ".join("high" if on else "0" for on in testbench.bits(NOISE_CODE))
    return [
        "vnoise      noise_sp   0          dc 0 ac 0.5",
        "enoise      noise_sn   0          noise_sp 0 -1",
        "cnoise_p    noise_sp   noise_rp   1",
        "cnoise_n    noise_sn   noise_rn   1",
        "gnoise_r2p  noise_gp   noise_rp   noise_gp noise_rp 2e-4",
        "gnoise_r2n  noise_gn   noise_rn   noise_gn noise_rn 2e-4",
        "lnoise_p    noise_outn noise_gp   1e3",
        "lnoise_n    noise_outp noise_gn   1e3",
        "vnoise_ap   noise_ap   0          0.49",
        "vnoise_an   noise_an   0          0.49",
        "vnoise_cm   noise_vcm  0          0.6",
        "inoise_ibn  noise_ibn  0          20u",
        f"xnoise  noise_gp noise_gn noise_ap noise_an noise_outp noise_outn {levels} noise_vcm noise_ibn pd vdd 0  resonator_core",
        ".nodeset v(noise_outp)=0.65 v(noise_outn)=0.65 v(noise_gp)=0.65 v(noise_gn)=0.65 v(xnoise.cmc)=0.36",
    ]


def _ota_noise_control(r2):
    """Control lines of the OTA noise run, after the two-ports are read; r2 names R2's measurement."""
    start, stop, points = NOISE_BAND
    return [
        "let ota_noise_gain = (v(noise_outp)-v(noise_outn))/(v(noise_gp)-v(noise_gn))",
        "wrdata blocks_ota_noise_gain.txt ota_noise_gain",
        f"let noise_r2 = -(y_{r2}_r_a_re + y_{r2}_f_b_re)/2",
        "print noise_r2",
        "alter gnoise_r2p gain = noise_r2",
        "alter gnoise_r2n gain = noise_r2",
        f"noise v(noise_outp,noise_outn) vnoise lin {points} {start:.6g} {stop:.6g}",
        "setplot noise1",
        "wrdata blocks_ota_noise.txt onoise_spectrum",
    ]


def control(ports, r2=None):
    start, stop, points = SWEEP
    index = int(round(math.log10(FREQUENCY / start) * points))
    lines = ["set numdgt=12", "op", f"ac dec {points} {start:.6g} {stop:.6g}"]
    for code in GAIN_CODES:
        lines += [
            f"let ota = (v(outp{code})-v(outn{code}))/(v(xres{code}.vgp)-v(xres{code}.vgn))",
            f"wrdata blocks_ota{code}.txt ota",
            f"let vx = (v(rxp{code})-v(rxn{code}))/2",
            f"let va = (v(xres{code}.ap)-v(xres{code}.an))/2",
            f"let vg = (v(xres{code}.vgp)-v(xres{code}.vgn))/2",
            f"let vo = (v(outn{code})-v(outp{code}))/2",
            f"wrdata blocks_nodes{code}.txt vx va vg vo",
        ]
    lines += [f"let port_frequency = real(frequency[{index}])", "print port_frequency"]
    for name in ports:
        for side in ("f", "r"):
            for end in ("a", "b"):
                vector = f"y_{name}_{side}_{end}"
                lines += [f"let {vector} = -i(v{end}_{name}_{side})[{index}]",
                          f"let {vector}_re = real({vector})", f"let {vector}_im = imag({vector})",
                          f"print {vector}_re {vector}_im"]
    if r2 is not None:
        lines += _ota_noise_control(r2)
    lines += ["let settled = 1", "print settled"]
    return "\n".join(lines)


def distinct(ports):
    """The measurements with repeats dropped, and the name whose reading each measurement takes."""
    first, aliases = {}, {}
    for name, measurement in ports.items():
        aliases[name] = first.setdefault(measurement, name)
    return {name: ports[name] for name in first.values()}, aliases


def deck(text, noise=False):
    """The block run's deck; with noise, the core alone for the OTA's input noise as well."""
    ports, _, subcircuits = reading(text)
    ports, aliases = distinct(ports)
    models = ngspice._flatten(ngspice.ROOT / "benches" / "bench_models.sp", set())
    return "\n".join([
        "model parameters from block simulations",
        ngspice.header(),
        text,
        *subcircuits,
        models,
        *_two_port_lines(ports),
        *_resonator_lines(),
        *(_ota_noise_lines() if noise else []),
        ".control",
        control(ports, aliases["r2"] if noise else None),
        ".endc",
        ".end",
    ])


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def two_port(values, name, frequency=FREQUENCY):
    """(series, shunt at a, shunt at b) of one measurement, each (conductance S, capacitance F)."""
    def admittance(side, end):
        key = f"y_{name}_{side}_{end}"
        try:
            return complex(values[f"{key}_re"][-1], values[f"{key}_im"][-1])
        except KeyError:
            raise ngspice.SimulationError(f"blocks: no reading {key}") from None

    y11, y21 = admittance("f", "a"), admittance("f", "b")
    y12, y22 = admittance("r", "a"), admittance("r", "b")
    omega = 2 * math.pi * frequency
    series = -(y12 + y21) / 2
    parts = (series, y11 - series, y22 - series)
    return [[part.real, part.imag / omega] for part in parts]


def ota_gain(place, code):
    table = spectrum.read_table(place / f"blocks_ota{code}.txt", 3)
    return {"frequency": table[:, 0].tolist(), "real": table[:, 1].tolist(), "imag": table[:, 2].tolist()}


def nodes(place, code):
    """Half-circuit voltages of X, A, G and the output (outn) over the sweep, by name."""
    table = spectrum.read_table(place / f"blocks_nodes{code}.txt", 12)
    found = {"frequency": table[:, 0]}
    for index, name in enumerate(("x", "a", "g", "out")):
        found[name] = table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2]
    return found


def ota_noise(noise_path, gain_path):
    """The OTA's differential input noise, V/rtHz over the band, from the core's output noise and gain.

    The gain is read on the decade sweep and interpolated to the noise
    sweep's frequencies, which lie inside it.
    """
    output = spectrum.read_table(noise_path, 2)
    gain = spectrum.read_table(gain_path, 3)
    frequency = output[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(numpy.diff(gain[:, 0]) <= 0):
        raise spectrum.ReadingError(f"{noise_path} or {gain_path}: frequencies do not rise")
    if frequency[0] < gain[0, 0] or frequency[-1] > gain[-1, 0]:
        raise spectrum.ReadingError(f"{gain_path}: the gain sweep does not cover {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    magnitude = numpy.interp(frequency, gain[:, 0], numpy.hypot(gain[:, 1], gain[:, 2]))
    if numpy.any(magnitude <= 0) or numpy.any(output[:, 1] < 0):
        raise spectrum.ReadingError(f"{noise_path}: a zero gain or a negative noise density")
    return {"frequency": frequency.tolist(), "density": (output[:, 1] / magnitude).tolist()}


def celsius(header):
    """The temperature that a deck header sets, ngspice's 27 C where it sets none."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", header, re.I | re.M)
    if not found:
        return CELSIUS
    try:
        return float(found[-1])
    except ValueError:
        raise ngspice.SimulationError(f"blocks: the header's .temp {found[-1]!r} is not a number") from None


def measure(place=None, text=None, corner="typical", noise=False):
    """Model parameters of the corner under test, from one ngspice run.

    Only the model's noise needs the OTA's noise table, whose .noise run
    takes a fifth of the block run's time, so it is measured only when noise
    is asked for.
    """
    place = place or ngspice.folder()
    text = text or ngspice.circuit()
    if not any(device.model == "cap_bank" for device in netlist.devices(text, "resonator_core")):
        # an extracted core writes each finger as a device of its own
        text = extracted.merge_parallel(text)
    ports, wires, _ = reading(text)
    values, _ = ngspice.run("blocks", deck(text, noise), place, minutes=10)
    if "settled" not in values:
        raise ngspice.SimulationError("blocks: the run did not finish")
    read_at = values.get("port_frequency", [0.0])[-1]
    if abs(read_at / FREQUENCY - 1) > 0.01:
        raise ngspice.SimulationError(f"blocks: the two-ports were read at {read_at:.6g} Hz, not near {FREQUENCY:g}")
    _, aliases = distinct(ports)
    found = {name: two_port(values, aliases[name], read_at) for name in ports}
    for name, port in found.items():
        if not all(numpy.isfinite(value) for part in port for value in part):
            raise ngspice.SimulationError(f"blocks: {name} reads a value that is not finite")
    ota = {code: ota_gain(place, code) for code in GAIN_CODES}
    table = ota_noise(place / "blocks_ota_noise.txt", place / "blocks_ota_noise_gain.txt") if noise else None
    found = model_parameters.Parameters.from_blocks(found, wires, ota, corner=corner, ota_noise=table,
                                                    kelvin=celsius(ngspice.header()) + 273.15)
    return found.with_extras({code: nodes(place, code) for code in GAIN_CODES})
