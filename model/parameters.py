# ============================================================================
# parameters.py   block parameters of one corner
# ============================================================================
"""Parameters that the model's equations take, as block simulations give them.

Each two-port is (series, shunt at its first end, shunt at its second end),
each part a conductance in S and a capacitance in F, read at 10 MHz. The
OTA's gain is a complex table over frequency at codes 0, 16 and 31, taken
with its real load. The OTA's differential input noise is a table in V/rtHz
over the band, taken with the source that its input sees in the stage, and
the corner's temperature comes with it.
"""

import dataclasses
import math
import pathlib
import tomllib

import numpy

TYPICAL = pathlib.Path(__file__).resolve().parent / "typical.toml"


class ParameterError(Exception):
    """A parameter set is missing, garbled or incomplete."""


PORTS = ("lattice_arm", "input_resistor", "r1", "r2", "r3", "dac_resistor",
         "dac_switch_p_on", "dac_switch_p_off", "dac_switch_n_on", "dac_switch_n_off")
BANKS = ("lattice_bank", "prefilter_bank", "c2_bank", "c1_bank")
BITS = (1, 2, 4, 8, 16)
WIRES = ("pin", "lattice_out", "x", "dac_switch", "a", "g")


@dataclasses.dataclass(eq=False)
class Parameters:
    corner: str
    ports: dict
    wires: dict
    ota: dict
    extras: dict = dataclasses.field(default_factory=dict)
    ota_noise: dict = dataclasses.field(default_factory=dict)
    kelvin: float = 300.15

    @classmethod
    def from_blocks(cls, ports, wires, ota, corner="typical", extras=None, ota_noise=None, kelvin=300.15):
        def tables(given):
            return {int(code): {key: list(map(float, values)) for key, values in table.items()}
                    for code, table in (given or {}).items()}

        try:
            noise = {key: list(map(float, values)) for key, values in (ota_noise or {}).items()}
        except (TypeError, ValueError):
            raise ParameterError(f"corner {corner}: the OTA noise table holds a value that is not a number") from None
        found = cls(corner, {name: [list(map(float, part)) for part in port] for name, port in ports.items()},
                    {name: float(value) for name, value in wires.items()}, tables(ota), tables(extras),
                    noise, float(kelvin))
        found.check()
        return found

    def with_extras(self, voltages):
        """The parameters with the admittances at A and G that the biquad's own elements leave unexplained.

        voltages maps each code to the half-circuit voltages of the resonator
        block at X, A, G and the output over a sweep. At A and G the current
        that the modelled elements draw must flow into something the model
        does not hold (the OTA's input, the calibration transconductor's
        devices, wiring), taken as an admittance from that node to ground.
        """
        from . import biquad

        extras = {}
        for code, found in voltages.items():
            frequency = numpy.asarray(found["frequency"], float)
            currents = biquad.element_currents(self, code, frequency, found)
            table = {"frequency": frequency.tolist()}
            for node in ("a", "g"):
                admittance = -currents[node] / found[node]
                table[f"{node}_real"] = admittance.real.tolist()
                table[f"{node}_imag"] = admittance.imag.tolist()
            extras[code] = table
        found = dataclasses.replace(self, extras=extras)
        found.check()
        return found

    def check(self):
        missing = [name for name in PORTS if name not in self.ports]
        missing += [f"{bank}_{code}" for bank in BANKS for code in (0, *BITS) if f"{bank}_{code}" not in self.ports]
        missing += [name for name in WIRES if name not in self.wires]
        if missing:
            raise ParameterError(f"corner {self.corner}: no parameter {', '.join(missing)}")
        for name, port in self.ports.items():
            if len(port) != 3 or any(len(part) != 2 or not all(map(math.isfinite, part)) for part in port):
                raise ParameterError(f"corner {self.corner}: two-port {name} is not three finite (G, C) pairs")
        if sorted(self.ota) != [0, 16, 31]:
            raise ParameterError(f"corner {self.corner}: OTA gain at codes {sorted(self.ota)}, expected 0, 16 and 31")
        if self.extras and sorted(self.extras) != [0, 16, 31]:
            raise ParameterError(f"corner {self.corner}: extra admittances at codes {sorted(self.extras)}")
        for code, table in self.ota.items():
            lengths = {len(table.get(key, ())) for key in ("frequency", "real", "imag")}
            if len(lengths) != 1 or lengths == {0} or numpy.any(numpy.diff(table["frequency"]) <= 0):
                raise ParameterError(f"corner {self.corner}: OTA gain table of code {code} is garbled")
        if self.ota_noise:
            frequency = self.ota_noise.get("frequency", [])
            density = self.ota_noise.get("density", [])
            if (sorted(self.ota_noise) != ["density", "frequency"] or len(frequency) < 2 or len(density) != len(frequency)
                    or numpy.any(numpy.diff(frequency) <= 0) or not all(math.isfinite(value) and value > 0 for value in density)):
                raise ParameterError(f"corner {self.corner}: OTA noise table is garbled")
        if not 150 < self.kelvin < 450:
            raise ParameterError(f"corner {self.corner}: temperature {self.kelvin} K is not a corner's")

    # -----------------------------------------------------------------------
    # Element admittances
    # -----------------------------------------------------------------------

    def port(self, name, frequency, capacitance_scale=1.0):
        """(series, shunt a, shunt b) admittances of a two-port at the frequencies given."""
        omega = 2j * math.pi * numpy.asarray(frequency, float)
        try:
            parts = self.ports[name]
        except KeyError:
            raise ParameterError(f"corner {self.corner}: no two-port {name}") from None
        return tuple(conductance + omega * capacitance * capacitance_scale for conductance, capacitance in parts)

    def bank(self, name, code, frequency, capacitance_scale=1.0):
        """A bank's two-port at a code: code 0 plus the step of each bit that is on."""
        if not 0 <= code <= 31 or int(code) != code:
            raise ParameterError(f"bank code {code} is outside 0 to 31")
        total = list(self.port(f"{name}_0", frequency, capacitance_scale))
        for bit in BITS:
            if code & bit:
                on = self.port(f"{name}_{bit}", frequency, capacitance_scale)
                off = self.port(f"{name}_0", frequency, capacitance_scale)
                total = [value + now - before for value, now, before in zip(total, on, off)]
        return tuple(total)

    def wire(self, name, frequency, capacitance_scale=1.0):
        return 2j * math.pi * numpy.asarray(frequency, float) * self.wires[name] * capacitance_scale

    def ota_gain(self, code, frequency):
        """OTA differential gain at a code, quadratic in code through the three codes simulated."""
        return _across_codes(self.ota, code, frequency, "real", "imag")

    def ota_density(self, frequency):
        """OTA differential input noise, V/rtHz, at the frequencies given."""
        if not self.ota_noise:
            raise ParameterError(f"corner {self.corner}: no OTA noise table")
        frequency = numpy.asarray(frequency, float)
        table = self.ota_noise["frequency"]
        if frequency.min() < table[0] * (1 - 1e-9) or frequency.max() > table[-1] * (1 + 1e-9):
            raise ParameterError(f"{frequency.min():.4g} to {frequency.max():.4g} Hz lies outside the OTA noise table "
                                 f"from {table[0]:.4g} to {table[-1]:.4g} Hz")
        return numpy.interp(frequency, table, self.ota_noise["density"])

    def extra(self, node, code, frequency):
        """Admittance at A or G that the biquad's elements leave unexplained (zero when not measured)."""
        if not self.extras:
            return numpy.zeros(numpy.shape(frequency), complex)
        return _across_codes(self.extras, code, frequency, f"{node}_real", f"{node}_imag")

    def rc_product(self, reference):
        """This corner's RC product over the reference's, from R2 and the C2 bank at code 0."""
        own = self.ports["c2_bank_0"][0][1] / self.ports["r2"][0][0]
        other = reference.ports["c2_bank_0"][0][1] / reference.ports["r2"][0][0]
        return own / other

    # -----------------------------------------------------------------------
    # Files
    # -----------------------------------------------------------------------

    def write(self, path, title):
        """A TOML file whose first lines are the given title lines."""
        lines = [f"# {line}" for line in title]
        lines += ["", f'corner = "{self.corner}"', f"kelvin = {self.kelvin:.2f}", "", "[wires]"]
        lines += [f"{name:<16} = {value:.6e}" for name, value in self.wires.items()]
        lines += ["", "[ports]"]
        for name, port in self.ports.items():
            lines.append(f"{name:<22} = [" + ", ".join(f"[{conductance:.8e}, {capacitance:.8e}]"
                                                        for conductance, capacitance in port) + "]")
        for section in ("ota", "extras"):
            for code, table in getattr(self, section).items():
                lines += ["", f'[{section}."{code}"]']
                for key, values in table.items():
                    lines.append(f"{key:<9} = [" + ", ".join(f"{value:.8e}" for value in values) + "]")
        if self.ota_noise:
            lines += ["", "[ota_noise]"]
            for key, values in self.ota_noise.items():
                lines.append(f"{key:<9} = [" + ", ".join(f"{value:.8e}" for value in values) + "]")
        pathlib.Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        try:
            data = tomllib.loads(pathlib.Path(path).read_text())
        except OSError as error:
            raise ParameterError(f"no parameter file {path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise ParameterError(f"{path}: {error}") from None
        try:
            return cls.from_blocks(data["ports"], data["wires"], data["ota"], data["corner"], data.get("extras"),
                                   data["ota_noise"], data["kelvin"])
        except KeyError as error:
            raise ParameterError(f"{path}: no section {error}") from None


def _across_codes(tables, code, frequency, real, imaginary):
    """A complex table over frequency, quadratic in code through the codes given."""
    frequency = numpy.asarray(frequency, float)
    codes = sorted(tables)
    values = []
    for known in codes:
        table = tables[known]
        if frequency.min() < table["frequency"][0] or frequency.max() > table["frequency"][-1]:
            raise ParameterError(f"{frequency.min():.4g} to {frequency.max():.4g} Hz lies outside the table "
                                 f"from {table['frequency'][0]:.4g} to {table['frequency'][-1]:.4g} Hz")
        values.append(numpy.interp(frequency, table["frequency"], table[real])
                      + 1j * numpy.interp(frequency, table["frequency"], table[imaginary]))
    weights = [numpy.prod([(code - other) / (known - other) for other in codes if other != known]) for known in codes]
    return sum(weight * value for weight, value in zip(weights, values))


_typical = None


def typical():
    """The committed typical parameters (model/typical.toml)."""
    global _typical
    if _typical is None:
        _typical = Parameters.read(TYPICAL)
    return _typical
