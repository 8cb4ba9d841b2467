# ============================================================================
# test_model.py   known answers of the model's block equations
# ============================================================================
import dataclasses
import math
import pathlib

import numpy
import pytest

from measure import blocks, netlist, ngspice, spectrum
from model import biquad, calibration, dac, lattice, network, noise, oscillation, parameters, quantiser, record, residue, stage

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# Half circuit
# ---------------------------------------------------------------------------

def test_divider_and_crossed_lattice():
    half = network.HalfCircuit(("in", "out"), [1e6])
    half.series("in", "out", 1 / 1000)
    half.shunt("out", 1 / 3000)
    half.drive("in", 1.0)
    assert half.solve()["out"][0] == pytest.approx(0.75)

    # unloaded lattice: series R to its own output, C across to the other
    r, c = 1000.0, 10e-12
    frequency = numpy.array([1e6, 10e6, 30e6])
    half = network.HalfCircuit(("in", "out"), frequency)
    half.series("in", "out", 1 / r)
    half.series("in", "out", 2j * math.pi * frequency * c, crossed=True)
    half.drive("in", 1.0)
    assert numpy.allclose(half.solve()["out"], lattice.all_pass(frequency, r, c))
    assert numpy.allclose(numpy.abs(lattice.all_pass(frequency, r, c)), 1)
    assert numpy.angle(lattice.all_pass(1 / (2 * math.pi * r * c), r, c)) == pytest.approx(-math.pi / 2)


def test_resistor_across_the_pair_is_half_to_ground():
    half = network.HalfCircuit(("in", "a"), [1e6])
    half.series("in", "a", 1 / 1000)
    half.two_port("a", "a", (1 / 2000, 0, 0), crossed=True)
    half.drive("in", 1.0)
    assert half.solve()["a"][0] == pytest.approx(0.5)


def test_biquad_with_a_large_gain_is_the_textbook_response():
    r1, r2, r3, c1, c2 = 221.0, 4810.0, 370.0, 16e-12, 16e-12
    frequency = numpy.linspace(5e6, 15e6, 11)
    omega = 2j * math.pi * frequency
    half = network.HalfCircuit(("x", "a", "g", "out"), frequency)
    half.series("x", "a", 1 / r1)
    half.series("a", "a", 1 / r3, crossed=True)
    half.series("a", "g", omega * c2)
    half.series("out", "a", omega * c1)
    half.series("g", "out", 1 / r2)
    half.inverting_amplifier("out", "g", 1e9)
    half.drive("x", 1.0)
    assert numpy.allclose(half.solve()["out"], biquad.ideal(frequency, r1, r2, r3, c1, c2), rtol=1e-6)
    centre = biquad.centre_hz(r1, r2, r3, c1, c2)
    assert numpy.abs(biquad.ideal(centre, r1, r2, r3, c1, c2)) > numpy.abs(biquad.ideal(centre * 1.01, r1, r2, r3, c1, c2))
    assert numpy.abs(biquad.ideal(centre, r1, r2, r3, c1, c2)) > numpy.abs(biquad.ideal(centre * 0.99, r1, r2, r3, c1, c2))


def test_finite_gain_lowers_the_peak():
    r1, r2, r3, c1, c2 = 221.0, 4810.0, 370.0, 16e-12, 16e-12

    def peak(gain):
        frequency = numpy.linspace(8e6, 12e6, 4001)
        omega = 2j * math.pi * frequency
        half = network.HalfCircuit(("x", "a", "g", "out"), frequency)
        half.series("x", "a", 1 / r1)
        half.series("a", "a", 1 / r3, crossed=True)
        half.series("a", "g", omega * c2)
        half.series("out", "a", omega * c1)
        half.series("g", "out", 1 / r2)
        half.inverting_amplifier("out", "g", gain * numpy.ones(len(frequency)))
        half.drive("x", 1.0)
        return frequency[numpy.argmax(numpy.abs(half.solve()["out"]))]

    assert peak(30 / (1 + 1j * 3)) < peak(1e6)


# ---------------------------------------------------------------------------
# Quantiser and DAC
# ---------------------------------------------------------------------------

def test_quantiser_levels_and_offsets():
    decided = quantiser.decisions([0.0, 0.12, -0.4, 0.36])
    assert list(quantiser.level(decided)) == pytest.approx([0.0, 0.1, -0.4, 0.4])
    offsets = numpy.zeros(8)
    offsets[4] = 0.08   # +50 mV comparator trips at 130 mV
    assert quantiser.level(quantiser.decisions([0.12], offsets))[0] == pytest.approx(0.0)
    offsets[4] = -0.08
    assert quantiser.level(quantiser.decisions([-0.02], offsets))[0] == pytest.approx(0.1)
    with pytest.raises(ValueError):
        quantiser.decisions([0.0], numpy.zeros(7))
    assert list(quantiser.sampling_instants(3, 25e-9, 0.2e-9)) == pytest.approx([0.2e-9, 25.2e-9, 50.2e-9])


def test_hold_weights_fs_over_four_by_sinc_and_delays_a_period():
    held = dac.hold(10e6, 0.4e-9)
    assert abs(held) == pytest.approx(0.9003, abs=1e-4)
    assert numpy.angle(held) == pytest.approx(-2 * math.pi * 10e6 * 25.4e-9, abs=1e-9)
    assert abs(dac.hold(40e6, 0.0)) == pytest.approx(0, abs=1e-12)
    assert abs(dac.hold(30e6, 0.0)) == pytest.approx(abs(math.sin(0.75 * math.pi) / (0.75 * math.pi)))


def test_element_weights():
    weights = dac.weights([1, 1, 1, 1, 1, 1, 1, 1.08])
    assert weights[-1] / weights[0] == pytest.approx(1.08)
    assert weights.mean() == pytest.approx(1)
    with pytest.raises(ValueError):
        dac.weights([1] * 7)
    with pytest.raises(ValueError):
        dac.weights([1] * 7 + [0])


# ---------------------------------------------------------------------------
# Calibration
# ---------------------------------------------------------------------------

def test_counts_and_centred_target():
    assert calibration.count(10e6) == 256
    assert calibration.count(9.99e6) == 256
    assert calibration.count(10.01e6) == 255
    assert calibration.centred_target(1.0, 0.0208) == 258
    assert calibration.centred_target(0.957, 0.0208) == 269
    with pytest.raises(ValueError):
        calibration.count(0.0)


def test_settled_pull():
    assert calibration.settled_ratio(0.965, 0.15, 0.055) == pytest.approx(0.957, abs=5e-4)
    assert calibration.settled_ratio(0.965, 0.2, 0.055) < calibration.settled_ratio(0.965, 0.1, 0.055)


def test_search_time_and_order_of_trials():
    frequencies = {16: 9.0e6, 8: 9.6e6, 12: 9.3e6, 10: 9.45e6, 9: 9.55e6}
    landing = calibration.search(lambda code: frequencies[code], target=269, start_s=1e-6)
    assert [trial[0] for trial in landing.trials] == [16, 8, 12, 10, 9]
    assert landing.code == 9
    expected = 1e-6 + sum(68 / frequencies[code] + 2 / 40e6 for code in frequencies)
    assert landing.time_s == pytest.approx(expected)


def test_sweep_finds_the_worst_in_both_orders():
    def peak(code, rc):
        return 10e6 * 1.3 / ((1 + 0.02 * code) * rc)

    worst = calibration.sweep(peak, 1.0, 258, spread=(0.9, 1.1, 0.01))
    low, high = worst["window"]
    assert -0.02 < low < 0 < high < 0.02
    assert abs(worst["error"]) == pytest.approx(max(-low, high))
    assert worst["points"] > 21


def test_peak_table_interpolates_a_smooth_peak():
    table = calibration.PeakTable(lambda code, rc: 1e7 / (rc * (1 + 0.02 * code)))
    assert table(3, 1.0234) == pytest.approx(1e7 / (1.0234 * 1.06), rel=1e-6)


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def test_thermal_current_and_integral():
    assert noise.current_density(1000, 300) == pytest.approx(1.657e-23, rel=1e-3)
    assert noise.integrate([0, 1e6], [1e-12, 1e-12]) == pytest.approx(1e-3)


def _with_ota_density(found, scale):
    table = {"frequency": found.ota_noise["frequency"], "density": [scale * value for value in found.ota_noise["density"]]}
    return dataclasses.replace(found, ota_noise=table)


def test_noise_grows_with_temperature():
    quiet = _with_ota_density(parameters.typical(), 1e-6)
    cold, _ = noise.input_referred(14, quiet, kelvin=253.15)
    hot, shares = noise.input_referred(14, quiet, kelvin=358.15)
    assert hot / cold == pytest.approx(math.sqrt(358.15 / 253.15), rel=1e-3)
    assert set(shares) >= {"lattice_arms", "r1", "r2", "r3", "dac", "ota"}
    assert noise.input_referred(14)[0] == pytest.approx(noise.input_referred(14, kelvin=300.15)[0])


def test_ota_share_follows_the_measured_density():
    typical = parameters.typical()
    total, shares = noise.input_referred(14, typical)
    louder_total, louder = noise.input_referred(14, _with_ota_density(typical, 2.0))
    assert louder["ota"] == pytest.approx(2 * shares["ota"], rel=1e-9)
    assert louder["r2"] == pytest.approx(shares["r2"], rel=1e-12)
    assert louder_total**2 - total**2 == pytest.approx(3 * shares["ota"] ** 2, rel=1e-6)
    assert total**2 == pytest.approx(sum(share**2 for share in shares.values()), rel=1e-9)


def test_ota_density_from_blocks_tables(tmp_path):
    frequency = numpy.linspace(7.5e6, 12.5e6, 11)
    sweep = numpy.geomspace(1e6, 100e6, 201)
    numpy.savetxt(tmp_path / "noise.txt", numpy.column_stack([frequency, 4e-8 * frequency / 1e7]))
    numpy.savetxt(tmp_path / "gain.txt", numpy.column_stack([sweep, numpy.full_like(sweep, 12.0), numpy.full_like(sweep, -16.0)]))
    found = blocks.ota_noise(tmp_path / "noise.txt", tmp_path / "gain.txt")
    assert found["frequency"] == pytest.approx(frequency.tolist())
    assert found["density"] == pytest.approx((2e-9 * frequency / 1e7).tolist(), rel=1e-9)

    # gain rising with frequency, read between the sweep's points
    numpy.savetxt(tmp_path / "noise.txt", numpy.column_stack([frequency, numpy.full_like(frequency, 4e-8)]))
    numpy.savetxt(tmp_path / "gain.txt", numpy.column_stack([sweep, 20 * sweep / 1e7, numpy.zeros_like(sweep)]))
    found = blocks.ota_noise(tmp_path / "noise.txt", tmp_path / "gain.txt")
    assert found["density"] == pytest.approx((2e-9 * 1e7 / frequency).tolist(), rel=1e-9)

    measured = dataclasses.replace(parameters.typical(), ota_noise=found)
    assert measured.ota_density([10e6])[0] == pytest.approx(2e-9, rel=1e-9)
    assert measured.ota_density([8.75e6])[0] == pytest.approx(1e-9 * (1e7 / 8.5e6 + 1e7 / 9e6), rel=1e-9)


def test_missing_or_garbled_ota_noise_fails(tmp_path):
    frequency = numpy.linspace(7.5e6, 12.5e6, 11)
    sweep = numpy.geomspace(1e6, 100e6, 201)
    gain = numpy.column_stack([sweep, numpy.full_like(sweep, 20.0), numpy.zeros_like(sweep)])
    numpy.savetxt(tmp_path / "gain.txt", gain)
    with pytest.raises(spectrum.ReadingError):
        blocks.ota_noise(tmp_path / "missing.txt", tmp_path / "gain.txt")
    (tmp_path / "noise.txt").write_text("7.5e6 1e-8\n1e7 nonsense\n")
    with pytest.raises(spectrum.ReadingError):
        blocks.ota_noise(tmp_path / "noise.txt", tmp_path / "gain.txt")
    numpy.savetxt(tmp_path / "noise.txt", numpy.column_stack([frequency, numpy.full_like(frequency, 4e-8)]))
    numpy.savetxt(tmp_path / "gain.txt", gain[gain[:, 0] < 10e6])
    with pytest.raises(spectrum.ReadingError, match="cover"):
        blocks.ota_noise(tmp_path / "noise.txt", tmp_path / "gain.txt")

    typical = parameters.typical()
    for table in ({"frequency": [7.5e6, 12.5e6], "density": [2e-9]},
                  {"frequency": [7.5e6, 12.5e6], "density": [2e-9, -2e-9]},
                  {"frequency": [12.5e6, 7.5e6], "density": [2e-9, 2e-9]},
                  {"frequency": [7.5e6, 12.5e6], "density": [2e-9, "2e-9 V"]}):
        with pytest.raises(parameters.ParameterError, match="OTA noise"):
            parameters.Parameters.from_blocks(typical.ports, typical.wires, typical.ota, ota_noise=table)
    bare = parameters.Parameters.from_blocks(typical.ports, typical.wires, typical.ota)
    with pytest.raises(parameters.ParameterError, match="no OTA noise"):
        noise.input_referred(14, bare)
    narrow = dataclasses.replace(typical, ota_noise={"frequency": [8e6, 12e6], "density": [2e-9, 2e-9]})
    with pytest.raises(parameters.ParameterError, match="outside"):
        noise.input_referred(14, narrow)
    unmeasured = tmp_path / "unmeasured.toml"
    unmeasured.write_text(parameters.TYPICAL.read_text().split("[ota_noise]")[0])
    with pytest.raises(parameters.ParameterError, match="ota_noise"):
        parameters.Parameters.read(unmeasured)


def test_header_temperature():
    assert blocks.celsius("* typical\n.temp 85\n.param vdd=1.2\n") == 85
    assert blocks.celsius(".TEMP -20\n") == -20
    assert blocks.celsius(".param vdd=1.2\n") == blocks.CELSIUS
    with pytest.raises(ngspice.SimulationError):
        blocks.celsius(".temp hot\n")


# ---------------------------------------------------------------------------
# Parameters and the stage
# ---------------------------------------------------------------------------

def test_typical_parameters_and_bank_steps():
    typical = parameters.typical()
    assert typical.corner == "typical"
    zero = typical.bank("c1_bank", 0, [10e6])[0]
    three = typical.bank("c1_bank", 3, [10e6])[0]
    one = typical.bank("c1_bank", 1, [10e6])[0]
    two = typical.bank("c1_bank", 2, [10e6])[0]
    assert three - zero == pytest.approx((one - zero) + (two - zero))
    assert (one - zero).imag > 0
    with pytest.raises(parameters.ParameterError):
        typical.bank("c1_bank", 32, [10e6])


def test_garbled_or_incomplete_parameter_files_fail(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("corner = \n")
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.read(broken)
    with pytest.raises(parameters.ParameterError):
        parameters.Parameters.read(tmp_path / "missing.toml")
    short = tmp_path / "short.toml"
    short.write_text(parameters.TYPICAL.read_text().replace("\nr2 ", "\nr9 "))
    with pytest.raises(parameters.ParameterError, match="r2"):
        parameters.Parameters.read(short)


def test_stage_peak_and_oscillation():
    peak16 = oscillation.peak_hz(16)
    assert 9e6 < peak16 < 10.5e6
    assert oscillation.frequency_hz(16) == pytest.approx(oscillation.RATIO * peak16)
    assert oscillation.peak_hz(0) > oscillation.peak_hz(16) > oscillation.peak_hz(31)
    assert oscillation.peak_hz(16, 1.1) == pytest.approx(peak16 / 1.1, rel=0.01)
    assert abs(stage.gain([10e6], 14)[0]) == pytest.approx(2.0, abs=0.2)
    with pytest.raises(ValueError):
        oscillation.peak_hz(32)
    with pytest.raises(ValueError):
        oscillation.peak_hz(3, 0.0)


def test_residue_cancels_and_a_flipped_dac_does_not():
    ideal = residue.Stage(4, 14, aperture=0.24e-9, delay=0.43e-9)
    phases = numpy.linspace(0, math.pi / 2, 16, endpoint=False)
    cancelled = ideal.peak(1, 0.4, phases)
    assert 0.1 < cancelled < 0.8
    original = residue.DAC_SIGN
    try:
        residue.DAC_SIGN = -original
        flipped = residue.Stage(4, 14, aperture=0.24e-9, delay=0.43e-9).peak(1, 0.4, phases)
    finally:
        residue.DAC_SIGN = original
    assert flipped > 3 * cancelled


def test_an_offset_past_a_sample_moves_one_decision_and_the_residue():
    ideal = residue.Stage(4, 14, aperture=0.24e-9, delay=0.43e-9)
    waveform, decided = ideal.output(1, 0.4, 0.3)
    assert decided[1, 7] == 1
    offsets = numpy.zeros(8)
    offsets[7] = 0.06   # the +350 mV comparator now trips at 410 mV, above the 380 mV sample
    shifted, moved = ideal.output(1, 0.4, 0.3, offsets)
    assert moved[1, 7] == -1 and numpy.sum(decided != moved) == 1
    assert numpy.max(numpy.abs(shifted - waveform)) > 0.01


# ---------------------------------------------------------------------------
# Netlist reading and block readings
# ---------------------------------------------------------------------------

def test_netlist_reader():
    text = (CASES / "model_netlist.sp").read_text()
    found = netlist.devices(text, "lattice")
    arm = netlist.one(found, "rppd", "outp", "inp", "lattice")
    assert arm.parameters == {"w": "2u", "l": "7.21u"}
    bank = netlist.one(found, "cap_bank", "outn", "inp", "lattice")
    assert bank.parameters["nfixed"] == "99.5"
    assert netlist.wire(found, "outp") == pytest.approx(40e-15)
    assert netlist.number("2.5p") == pytest.approx(2.5e-12)
    assert netlist.number("1meg") == pytest.approx(1e6)
    with pytest.raises(ngspice.SimulationError):
        netlist.number("{2*w}")
    with pytest.raises(ngspice.SimulationError):
        netlist.one(found, "rppd", "inp", "outn", "lattice")
    with pytest.raises(ngspice.SimulationError):
        netlist.devices(text, "prefilter")


def test_two_port_of_a_resistor_with_end_capacitance():
    r, c = 1000.0, 1e-15
    omega = 2 * math.pi * blocks.FREQUENCY
    y11 = complex(1 / r, omega * c)
    values = {}
    for side, (first, second) in {"f": (y11, -1 / r), "r": (-1 / r, y11)}.items():
        for end, value in (("a", first), ("b", second)):
            values[f"y_res_{side}_{end}_re"] = [complex(value).real]
            values[f"y_res_{side}_{end}_im"] = [complex(value).imag]
    series, first, second = blocks.two_port(values, "res")
    assert series[0] == pytest.approx(1 / r)
    assert first[1] == pytest.approx(c)
    assert second[1] == pytest.approx(c)
    del values["y_res_r_b_im"]
    with pytest.raises(ngspice.SimulationError):
        blocks.two_port(values, "res")


def test_spread_about_nominal_and_corner_rc_product():
    low, high, step = calibration.about_nominal(1.21)
    assert low * 1.21 == pytest.approx(0.8) and high * 1.21 == pytest.approx(1.2) and step * 1.21 == pytest.approx(0.001)
    typical = parameters.typical()
    assert typical.rc_product(typical) == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def test_mismatch_table_interpolates_the_inner_thresholds(tmp_path):
    table = tmp_path / "mismatch.toml"
    table.write_text("[nokit]\noffset_p50 = [1.0, 3.0]\noffset_n50 = [-1.0, 4.0]\noffset_p350 = [4.0, 9.0]\n"
                     "offset_n350 = [2.0, 10.0]\nweight_sigma = 0.1\n")
    means, sigmas, weight = record.mismatch(table, "nokit")
    assert list(sigmas * 1e3) == pytest.approx([10, 8, 6, 4, 3, 5, 7, 9])
    assert list(means * 1e3) == pytest.approx([2, 1, 0, -1, 1, 2, 3, 4])
    assert weight == pytest.approx(0.001)
    with pytest.raises(record.RecordError):
        record.mismatch(table, "typical")
    table.write_text("[nokit]\noffset_p50 = [1.0, 0.0]\noffset_n50 = [-1.0, 4.0]\noffset_p350 = [4.0, 9.0]\n"
                     "offset_n350 = [2.0, 10.0]\nweight_sigma = 0.1\n")
    with pytest.raises(record.RecordError):
        record.mismatch(table, "nokit")


def test_percentile_point_in_both_orders():
    assert record.percentile_point(numpy.arange(1, 1001)) == 999
    assert record.percentile_point(numpy.arange(1000, 0, -1)) == 999
    with pytest.raises(record.RecordError):
        record.percentile_point([])


def test_monte_carlo_without_spread_is_the_nominal_peak():
    model = residue.Stage(4, 14, aperture=0.24e-9, delay=0.43e-9)
    phases = record.quarter_phases(8)
    draws = record.monte_carlo(model, numpy.zeros(8), numpy.full(8, 1e-12), 1e-12, phases, draws=3)
    assert numpy.allclose(draws, model.peak(1, 0.4, phases))
    wide = record.monte_carlo(model, numpy.zeros(8), numpy.full(8, 0.02), 0.001, phases, draws=50)
    assert wide.max() > draws[0]


def test_spectrum_holds_the_tone_bin():
    model = residue.Stage(64, 14, aperture=0.24e-9, delay=0.43e-9)
    frequency, amplitude = record.spectrum(model, 15, 0.4, 0.0)
    assert frequency[numpy.argmax(amplitude)] == pytest.approx(15 * 40e6 / 64)
    assert frequency[-1] <= 20e6


def test_extracted_bank_gathers_its_units_switches_and_wiring():
    text = (CASES / "extracted_core.sp").read_text()
    name, subcircuit = netlist.extracted_bank(text, "resonator_core", "ap", "vgp")
    lines = subcircuit.splitlines()
    assert name == "extracted_bank_ap_vgp"
    assert lines[0].split()[2:] == list(netlist.BANK_PORTS)
    assert sum("cap_cmim" in line for line in lines) == 5          # two fixed, one bit 0, two bit 1
    assert sum("sg13_lv_" in line for line in lines) == 3
    assert "X10" not in subcircuit and "X9" not in subcircuit and "X11" not in subcircuit
    assert "Cw0" not in subcircuit and "Cw3 plus minus" in subcircuit and "Cw2 vss xc2p_bot1" in subcircuit
    assert "X5 minus gateb0 xc2p_bot0 vdd sg13_lv_pmos" in subcircuit
    with pytest.raises(ngspice.SimulationError):
        netlist.extracted_bank(text, "resonator_core", "outn", "ap")


def test_paths_match_at_the_centre_and_the_delay_moves_the_phase():
    gain, phase = stage.path_mismatch([10e6], 14, aperture=0.24e-9, delay=0.43e-9)
    assert abs(gain[0]) < 0.05 and abs(phase[0]) < 2
    _, later = stage.path_mismatch([10e6], 14, aperture=0.24e-9, delay=0.53e-9)
    assert later[0] - phase[0] == pytest.approx(-360 * 10e6 * 0.1e-9, abs=1e-6)


def test_the_ota_noise_run_is_only_in_the_deck_that_asks_for_it():
    ports = {"r2": None}
    quiet = blocks.control(ports)
    asked = blocks.control(ports, "r2")
    assert "noise v(noise_outp,noise_outn)" not in quiet
    assert "noise v(noise_outp,noise_outn) vnoise lin 51 7.5e+06 1.25e+07" in asked
    assert "let noise_r2 = -(y_r2_r_a_re + y_r2_f_b_re)/2" in asked
    assert quiet.endswith("print settled") and asked.endswith("print settled")
