# ----------------------------------------------------------------------------
# test_model.py    sensor model and its block readers
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks  # noqa: E402
import loop  # noqa: E402
import model  # noqa: E402
import sensor  # noqa: E402

SPAN = -25.6e-6


# ============================================================================
# Balance
# ============================================================================

def sweep_of(bridge, ones=SPAN / 2, zeros=-SPAN / 2, leak=0.0, output=0.0, inputs=0.0):
    """A sweep table with the given differential currents, split half and
    half between the two sides."""
    count = len(np.atleast_1d(bridge))
    table = {"temp-sweep": np.arange(count, dtype=float)}
    for name, value in (("br", bridge), ("one", ones), ("zero", zeros), ("leak", leak)):
        value = np.broadcast_to(np.asarray(value, dtype=float), (count,))
        table[f"i(v{name}p)"], table[f"i(v{name}n)"] = value / 2, -value / 2
    table["v(v1p)"], table["v(v1n)"] = np.full(count, output / 2), np.full(count, -output / 2)
    table["v(vgp)"], table["v(vgn)"] = np.full(count, 0.4 + inputs / 2), np.full(count, 0.4 - inputs / 2)
    return table


def test_loop_input_balances_bridge_against_dac():
    # a bridge current of an eighth of the span into vgp needs u = +0.25
    sweep = sweep_of(np.array([-SPAN / 8, 0.0, SPAN / 8]))
    assert sensor.loop_input(sweep, 1e4, 30e-6) == pytest.approx([0.25, 0.0, -0.25], abs=1e-12)


def test_loop_input_counts_leakage_and_output():
    leak = sensor.loop_input(sweep_of(np.array([0.0]), leak=-SPAN / 10), 1e4, 30e-6)
    assert leak[0] == pytest.approx(-0.2)
    # V1 of 1 V over a gain of 1e4 at 32 us, as much as a leakage of 3.2 nA
    moved = sensor.loop_input(sweep_of(np.array([0.0]), output=1.0), 1e4, 32e-6)
    assert moved[0] == pytest.approx(2 * 3.2e-9 / abs(SPAN))


def test_balance_offset_removes_output_over_gain():
    sweep = sweep_of(np.array([0.0]), output=0.5, inputs=60e-6)
    assert sensor.balance_offset(sweep, 1e4)[0] == pytest.approx(10e-6)


# ============================================================================
# Accuracy
# ============================================================================

def test_first_order_fit_known_line():
    mean = np.linspace(-0.4, 0.4, 9)
    offset, slope = sensor.first_order_fit(mean, 0.05 + 1.1 * mean)
    assert (offset, slope) == (pytest.approx(0.05), pytest.approx(1.1))


def constants_for(temperature, mean):
    temperature_of_mean, mean_of_temperature = sensor.nominal_polynomials(temperature, mean)
    return types.SimpleNamespace(TEMPERATURE_OF_MEAN=temperature_of_mean, MEAN_OF_TEMPERATURE=mean_of_temperature)


def test_temperature_error_removes_gain_and_offset():
    temperature = np.arange(-40.0, 126.0, 5.0)
    nominal = -0.37 + 0.0045 * (temperature + 40) - 2e-6 * (temperature + 40) ** 2
    constants = constants_for(temperature, nominal)
    part = 0.02 + 0.9 * nominal
    assert np.max(np.abs(sensor.temperature_error(temperature, part, constants))) < 1e-3


def test_temperature_error_keeps_curvature():
    temperature = np.arange(-40.0, 126.0, 5.0)
    nominal = -0.37 + 0.0045 * (temperature + 40)
    constants = constants_for(temperature, nominal)
    # a bow of 0.0045 * 0.5 C at the ends against the middle is left after the fit
    bow = 0.0045 * 0.5 * ((temperature - 42.5) / 82.5) ** 2
    error = sensor.temperature_error(temperature, nominal + bow, constants)
    assert np.max(np.abs(error)) == pytest.approx(0.5 * 2 / 3, rel=0.1)
    assert error[0] > 0 and error[len(error) // 2] < 0


def test_two_point_fit_known_line():
    temperature = np.arange(-40.0, 126.0, 5.0)
    mean = -0.3 + 0.004 * temperature + 1e-6 * temperature ** 2
    reference = 0.01 + 1.2 * mean
    offset, slope = sensor.two_point_fit(temperature, mean, reference, (-40.0, 125.0))
    assert (offset, slope) == (pytest.approx(0.01), pytest.approx(1.2))
    with pytest.raises(ValueError):
        sensor.two_point_fit(temperature, mean, reference, (-40.0, 126.0))
    with pytest.raises(ValueError):
        sensor.two_point_fit(temperature, mean, reference, (25.0, 25.0))


def test_two_point_error_zero_at_its_points():
    temperature = np.arange(-40.0, 126.0, 5.0)
    nominal = -0.37 + 0.0045 * (temperature + 40)
    constants = constants_for(temperature, nominal)
    bow = 0.0045 * 0.5 * ((temperature - 42.5) / 82.5) ** 2
    error = sensor.temperature_error(temperature, nominal + bow, constants, points=(25.0, 125.0))
    assert error[temperature == 25.0][0] == pytest.approx(0.0, abs=1e-6)
    assert error[temperature == 125.0][0] == pytest.approx(0.0, abs=1e-6)
    # the line through the bowed reading at 25 and 125 C, in C
    reading = temperature + 0.5 * ((temperature - 42.5) / 82.5) ** 2
    slope = 100 / (reading[temperature == 125.0][0] - reading[temperature == 25.0][0])
    offset = 25.0 - slope * reading[temperature == 25.0][0]
    assert error == pytest.approx(offset + slope * reading - temperature, abs=1e-4)
    assert error[0] == pytest.approx(0.784, abs=1e-3)


def test_calibration_curve_apart_from_reading():
    # fitted on the part, read after a shift of its mean: the shift over the slope
    temperature = np.arange(-40.0, 126.0, 5.0)
    nominal = -0.37 + 0.0045 * (temperature + 40)
    constants = constants_for(temperature, nominal)
    for shift in (2.25e-4, -4.5e-4):
        error = sensor.temperature_error(temperature, nominal + shift, constants, calibration=nominal)
        assert error == pytest.approx(np.full(len(temperature), shift / 0.0045), abs=1e-6)


def test_worst_errors_takes_the_worst_case_in_both_orders():
    temperature = np.arange(-40.0, 126.0, 5.0)
    nominal = -0.37 + 0.0045 * (temperature + 40)
    constants = constants_for(temperature, nominal)
    small, large = (nominal, nominal + 4.5e-5), (nominal, nominal - 9e-5)
    for cases in ({"a": small, "b": large}, {"b": large, "a": small}):
        worst = model.worst_errors(temperature, cases, constants)
        assert worst["a"]["least_squares"] == pytest.approx(0.01, abs=1e-5)
        assert worst["b"]["least_squares"] == pytest.approx(0.02, abs=1e-5)
        assert worst["b"]["2pt_25_125"] == pytest.approx(0.02, abs=1e-5)


def test_choose_trim_nearest_in_both_orders():
    assert sensor.choose_trim({3: 0.10, 4: 0.02, 5: -0.05}, target=0.0) == 4
    assert sensor.choose_trim({5: -0.05, 4: 0.02, 3: 0.10}, target=0.0) == 4
    assert sensor.choose_trim({3: 0.10, 4: 0.02, 5: -0.01}, target=0.0) == 5


# ============================================================================
# Noise and resolution
# ============================================================================

def test_noise_sequence_white_variance():
    density = 1e-12
    sequence = sensor.noise_sequence(np.array([1.0, 5e5]), np.array([density, density]), SPAN, 1 << 18, 5)
    expected = (4 * density / abs(SPAN)) ** 2 / (2 * sensor.PERIOD)
    assert np.var(sequence) == pytest.approx(expected, rel=0.03)


def test_check_resolution_white_known_answer():
    density = 1e-12
    weights = loop.sinc2_weights(sensor.CONVERSION_BITS)
    expected = np.sqrt((4 * density / abs(SPAN)) ** 2 / (2 * sensor.PERIOD) * np.sum(weights ** 2)) / 0.0045
    found = sensor.check_resolution(0.1, 0.0045, loop.A1, 0.0, np.array([1.0, 5e5]),
                                    np.array([density, density]), SPAN, seed=3, records=3)
    assert found == pytest.approx(expected, rel=0.1)


DECK_FREQUENCIES = np.geomspace(1.0, 10 ** 5.6, 29)     # dec 5 from 1 Hz to 500 kHz


def test_conversion_response_is_the_sinc2_weights():
    weights = loop.sinc2_weights(sensor.CONVERSION_BITS)
    for frequency in (0.0, 37.0, 150.0, 200.0, 1234.5):
        direct = abs(np.sum(weights * np.exp(-2j * np.pi * frequency * sensor.PERIOD * np.arange(len(weights))))) ** 2
        assert sensor.conversion_response(frequency) == pytest.approx(direct, rel=1e-6, abs=1e-15)


def test_record_mean_response_known_points():
    assert sensor.record_mean_response(0.0) == pytest.approx(1.0)
    assert sensor.record_mean_response(1.0) == pytest.approx(0.0, abs=1e-20)
    assert sensor.record_mean_response(100.0) == pytest.approx(1.0)
    assert sensor.record_mean_response(0.5) == pytest.approx((1 / (100 * np.sin(np.pi / 200))) ** 2)


def test_expected_variance_white_known_answer():
    # white: independent conversions, so sigma^2 times the sum of squared weights
    spectrum = np.full(len(DECK_FREQUENCIES), 3e-7)
    sigma2 = 3e-7 / (2 * sensor.PERIOD)
    weights = loop.sinc2_weights(sensor.CONVERSION_BITS)
    found = sensor.expected_variance(DECK_FREQUENCIES, spectrum)
    assert found == pytest.approx(sigma2 * np.sum(weights ** 2), rel=1e-4)


def random_walk_spectrum(step_variance, frequency):
    """One-sided spectrum of a random walk sampled every period."""
    return sensor.PERIOD * step_variance / (2 * np.sin(np.pi * frequency * sensor.PERIOD) ** 2)


def test_expected_variance_random_walk_known_answer():
    # A random walk has slope -2, so the record's mean carries most of its
    # power and 70 % of what is left lies below the deck's 1 Hz. Conversions
    # tau apart with weights w differ by sigma^2 (k tau - delta), delta the
    # mean |t - s| of two draws from w, so the sample variance about the
    # record mean is sigma^2 (tau (N + 1) / 6 - delta / 2).
    step_variance = 1e-10
    weights = loop.sinc2_weights(sensor.CONVERSION_BITS)
    pairs = np.convolve(weights, weights[::-1])
    lags = np.arange(-(len(weights) - 1), len(weights))
    delta = np.sum(pairs * np.abs(lags)) * sensor.PERIOD
    tau, count = sensor.CONVERSION_BITS * sensor.PERIOD, sensor.RECORD_CONVERSIONS
    expected = step_variance / sensor.PERIOD * (tau * (count + 1) / 6 - delta / 2)
    found = sensor.expected_variance(DECK_FREQUENCIES, random_walk_spectrum(step_variance, DECK_FREQUENCIES))
    assert found == pytest.approx(expected, rel=2e-3)


def test_expected_variance_rejects_bad_spectra():
    good = np.full(len(DECK_FREQUENCIES), 1e-7)
    with pytest.raises(ValueError):
        sensor.expected_variance(DECK_FREQUENCIES[:-10], good[:-10])        # ends below 20 kHz
    with pytest.raises(ValueError):
        sensor.expected_variance(DECK_FREQUENCIES, np.where(np.arange(29) == 5, 0.0, good))
    with pytest.raises(ValueError):
        sensor.expected_variance(DECK_FREQUENCIES, good[:-1])
    with pytest.raises(ValueError):
        sensor.expected_variance(DECK_FREQUENCIES, 1e-7 * DECK_FREQUENCIES ** -3.2)   # diverges


def test_low_frequency_slope_known_power_law():
    assert sensor.low_frequency_slope(DECK_FREQUENCIES, 5e-6 * DECK_FREQUENCIES ** -1.1) == pytest.approx(-1.1)
    flat_above = np.where(DECK_FREQUENCIES > 10.5, 1.0, DECK_FREQUENCIES ** -1.0)
    assert sensor.low_frequency_slope(DECK_FREQUENCIES, flat_above) == pytest.approx(-1.0)


def test_resolution_white_density_known_answer():
    # the differential current is twice the test source's density, over half the span
    density, sensitivity = 1e-12, 0.0045
    weights = loop.sinc2_weights(sensor.CONVERSION_BITS)
    expected = np.sqrt((4 * density / abs(SPAN)) ** 2 / (2 * sensor.PERIOD) * np.sum(weights ** 2)) / sensitivity
    found = sensor.resolution(sensitivity, DECK_FREQUENCIES, np.full(29, density), SPAN)
    assert found == pytest.approx(expected, rel=1e-4)
    with_loop = sensor.resolution(sensitivity, DECK_FREQUENCIES, np.full(29, density), SPAN, (expected * sensitivity) ** 2)
    assert with_loop == pytest.approx(expected * np.sqrt(2), rel=1e-4)


def test_quantisation_variance_is_small():
    variance = sensor.quantisation_variance(0.1234, loop.A1, 0.0, count=5, bits=2000)
    assert 0.0 <= variance < (1e-4) ** 2


def test_coefficients_design_point():
    a1, leak = sensor.coefficients(-2 * loop.full_scale_current(1.2), loop.C_INT1 / 6, 1e4, 32e-6, 1.2)
    assert a1 == pytest.approx(loop.A1)
    assert leak == pytest.approx(1e-6 * 32e-6 / (1e4 * loop.C_INT1))


# ============================================================================
# Readers
# ============================================================================

def write_table(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def trim_folder(tmp_path):
    names = ["v-sweep", "i(vbrp)", "i(vbrn)", "i(vonep)", "i(vonen)", "i(vzerop)", "i(vzeron)"]
    for upper in range(4):
        rows = [[0.0, 1e-7 * (4 * upper + lower), -1e-7 * (4 * upper + lower), -6.4e-6, 6.4e-6, 6.4e-6, -6.4e-6]
                for lower in range(4)]
        write_table(tmp_path / f"trim{upper}.dat", names, rows)
    write_table(tmp_path / "conductance.dat", ["v-sweep", *names[1:]],
                [[0.39, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [0.41, -6.4e-7, -6.4e-7, 0.0, 0.0, 0.0, 0.0]])
    return tmp_path


def test_read_trim_known_answer(tmp_path):
    trim = blocks.read_trim(trim_folder(tmp_path))
    assert trim[13]["bridge"] == pytest.approx(2.6e-6)
    assert trim[2]["ones"] == pytest.approx(-12.8e-6)
    assert trim["conductance"] == pytest.approx(32e-6)
    means = model.trim_means(trim)
    assert means[0] == pytest.approx(0.0) and means[8] == pytest.approx(2 * 1.6e-6 / 25.6e-6)


def test_read_trim_missing_and_garbled(tmp_path):
    folder = trim_folder(tmp_path)
    os.remove(folder / "trim2.dat")
    with pytest.raises(blocks.SimulationError):
        blocks.read_trim(folder)
    folder = trim_folder(tmp_path)
    with open(folder / "trim1.dat", "a") as handle:
        handle.write("0.0 nan 1 2\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_trim(folder)


SENSOR_LOG = """decision6 = 1
decision5 = 0
decision4 = 0
decision3 = 0
decision2 = 1
decision1 = 0
decision0 = 1
gain[0] = 3.249e+04
unit_cap[3] = 7.5e-12
"""


def sensor_folder(tmp_path, names=("sweep.dat",)):
    for name in names:
        write_table(tmp_path / name, ["temp-sweep", "v(vgp)"], [[temp, 0.4] for temp in blocks.TEMPERATURES])
    return tmp_path


def test_read_sensor_known_answer(tmp_path):
    part = blocks.read_sensor(sensor_folder(tmp_path), SENSOR_LOG)
    assert part["code"] == 0b1000101
    assert part["gain"] == pytest.approx(32490) and part["unit_cap"] == pytest.approx(7.5e-12)


def test_read_sweep_either_direction(tmp_path):
    rows = [[temp, 0.4 + 1e-3 * temp] for temp in blocks.TEMPERATURES[::-1]]
    write_table(tmp_path / "down.dat", ["temp-sweep", "v(vgp)"], rows)
    sweep = blocks.read_sweep(tmp_path, "down.dat")
    assert sweep["temp-sweep"] == pytest.approx(blocks.TEMPERATURES)
    assert sweep["v(vgp)"] == pytest.approx(0.4 + 1e-3 * blocks.TEMPERATURES)
    write_table(tmp_path / "short.dat", ["temp-sweep", "v(vgp)"], rows[:-1])
    with pytest.raises(blocks.SimulationError):
        blocks.read_sweep(tmp_path, "short.dat")


def test_read_drift_sweeps(tmp_path):
    folder = sensor_folder(tmp_path, ("sweep_ibias_up.dat", "sweep_ibias_down.dat"))
    assert sorted(blocks.read_drift(folder)) == [-1, 1]
    os.remove(folder / "sweep_ibias_down.dat")
    with pytest.raises(blocks.SimulationError):
        blocks.read_drift(folder)


def test_read_sensor_missing_and_garbled(tmp_path):
    folder = sensor_folder(tmp_path)
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG.replace("gain[0] = 3.249e+04\n", ""))
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG.replace("decision3 = 0\n", ""))
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG.replace("decision3 = 0", "decision3 = 0.5"))
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG.replace("decision2 = 1", "decision2 = 1x"))
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG + "decision2 = 1\n")
    write_table(folder / "sweep.dat", ["temp-sweep", "v(vgp)"], [[25.0, 0.4]])
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG)


def test_sensor_deck_reads_the_code_without_a_further_solution():
    deck = blocks.sensor_deck("h.spice", "c.spice", 1.2, {}, 8, 25.0, 25.0)
    assert deck.count("dc temp 25.0 25.0 1") == blocks.CODE_BITS
    assert "print v(code" not in deck
    assert all(f"echo decision{bit} = 0" in deck and f"echo decision{bit} = 1" in deck for bit in range(7))
    assert f"wrnodev {blocks.OPERATING_POINT}" in deck


def test_conversion_deck_codes_and_drift():
    deck = blocks.conversion_deck("h.spice", "c.spice", 1.2, {}, 8, 64, [64, 0, 127], 25.0, ibias_drift=True)
    assert [line.split()[1] for line in deck.splitlines() if line.startswith("wrdata")] == [
        "noise.dat", "noise_code0.dat", "sweep_ibias_up.dat", "sweep_ibias_down.dat", "noise_code127.dat"]
    assert "alter ibias dc = 1.01e-06" in deck and "alter ibias dc = 9.9e-07" in deck
    assert f".include {blocks.NODESET}" in deck and "klu" not in deck
    quiet = blocks.conversion_deck("h.spice", "c.spice", 1.2, {}, 8, 64, [], 25.0, ibias_drift=True)
    assert "noise v(" not in quiet and "sweep_ibias_up.dat" in quiet


def test_write_nodeset_from_the_operating_point(tmp_path):
    with open(tmp_path / blocks.OPERATING_POINT, "w") as handle:
        handle.write("* Intermediate Transient Solution\n")
        handle.writelines(f".ic v(node{index}) = 0.{index}\n" for index in range(12))
        handle.write(".ic v(capa) = 1\n.ic v(xcap.1) = 1\n")
    blocks.write_nodeset(tmp_path)
    cards = (tmp_path / blocks.NODESET).read_text().splitlines()
    assert len(cards) == 12 and cards[3] == ".nodeset v(node3) = 0.3"
    (tmp_path / blocks.OPERATING_POINT).write_text("* nothing\n")
    with pytest.raises(blocks.SimulationError):
        blocks.write_nodeset(tmp_path)
    os.remove(tmp_path / blocks.OPERATING_POINT)
    with pytest.raises(blocks.SimulationError):
        blocks.write_nodeset(tmp_path)


def noise_folder(tmp_path, codes, density=1e-12):
    for code in codes:
        write_table(tmp_path / blocks.noise_table(codes, code), ["frequency", "inoise_spectrum"],
                    [[10.0 ** (index / 5), density * (1 + code)] for index in range(20)])
    return tmp_path


def test_read_noise_every_code(tmp_path):
    codes = [64, 0, 127]
    noise = blocks.read_noise(noise_folder(tmp_path, codes), codes)
    assert os.path.exists(tmp_path / "noise.dat") and os.path.exists(tmp_path / "noise_code127.dat")
    assert noise["noise_codes"][127][0] == pytest.approx(128e-12)
    assert noise["noise_density"][0] == pytest.approx(65e-12)


def test_read_noise_rejects_empty_and_missing_spectra(tmp_path):
    write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"],
                [[10.0 ** (index / 5), 0.0] for index in range(20)])
    with pytest.raises(blocks.SimulationError):
        blocks.read_noise(tmp_path, [64])
    folder = noise_folder(tmp_path, [64, 0])
    with pytest.raises(blocks.SimulationError):
        blocks.read_noise(folder, [64, 0, 127])


# ============================================================================
# Parts
# ============================================================================

CENTRE = {"rsil": 7.98, "rhigh": 1700.0, "rppd": 286.0}


def test_part_sheets_nominal_and_sample():
    assert model.part_sheets("", "slow_cold", CENTRE) == {}
    sample = model.part_sheets("4", "slow_cold", CENTRE)
    assert sample == model.part_sheets("4", "slow_cold", CENTRE) and sample != model.part_sheets("5", "slow_cold", CENTRE)
    assert sample != model.part_sheets("4", "fast_hot", CENTRE)
    for name, value in sample.items():
        assert abs(value / CENTRE[name] - 1) <= 3 * blocks.SHEET_SIGMA[name] + 1e-12


def test_part_sheets_centred_on_the_corner():
    draws = np.array([[model.part_sheets(str(seed), "fast_hot", CENTRE)[name] / CENTRE[name] - 1
                       for name in CENTRE] for seed in range(1, 401)])
    assert np.abs(np.mean(draws, axis=0)) == pytest.approx(np.zeros(3), abs=0.012)
    assert np.std(draws, axis=0) == pytest.approx(list(blocks.SHEET_SIGMA.values()), rel=0.15)


def test_part_sheets_same_in_another_interpreter():
    script = ("import sys; sys.path[:0] = ['benches', 'model']; import model; "
              "print(model.part_sheets('3', 'typical', {'rsil': 7.0, 'rhigh': 1360.0, 'rppd': 260.0}))")
    outputs = {subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True,
                              env={**os.environ, "PYTHONHASHSEED": seed}).stdout for seed in ("1", "2")}
    assert len(outputs) == 1 and "rsil" in outputs.pop()


KIT_SECTIONS = """* resistors
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
  .param rsh_rsil  = 7.0
.ENDL res_typ

.LIB res_wcs
  .param rsh_rhigh = 1700
  .param rsh_rppd  = 286.0
  .param rsh_rsil  = 7.98
.ENDL res_wcs
"""


def kit_header(tmp_path, section, text=KIT_SECTIONS):
    (tmp_path / "cornerRES.lib").write_text(text)
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerMOSlv.lib mos_ss\n.lib {tmp_path}/cornerRES.lib {section}\n")
    return header


def test_corner_sheets_known_sections(tmp_path):
    assert blocks.corner_sheets(kit_header(tmp_path, "res_wcs")) == CENTRE
    assert blocks.corner_sheets(kit_header(tmp_path, "res_typ"))["rsil"] == pytest.approx(7.0)


def test_corner_sheets_missing_and_garbled(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.corner_sheets(kit_header(tmp_path, "res_bcs"))
    with pytest.raises(blocks.SimulationError):
        blocks.corner_sheets(kit_header(tmp_path, "res_wcs", KIT_SECTIONS.replace("rsh_rppd  = 286.0", "rsh_rppd = x")))
    with pytest.raises(blocks.SimulationError):
        blocks.corner_sheets(tmp_path / "no_header.spice")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_corner_sheets_of_the_kit(tmp_path):
    library = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerRES.lib")
    expected = {"res_typ_mismatch": (7.0, 1360, 260), "res_wcs": (7.98, 1700, 286), "res_bcs": (6.02, 1020, 234)}
    for section, (rsil, rhigh, rppd) in expected.items():
        header = tmp_path / f"{section}.spice"
        header.write_text(f".lib {library} {section}\n")
        assert blocks.corner_sheets(header) == {"rsil": rsil, "rhigh": rhigh, "rppd": rppd}


# ============================================================================
# Trim code and half-step residual
# ============================================================================

def test_forced_trim_code():
    assert model.forced_trim_code({}) is None
    assert model.forced_trim_code({"SIGNOFF_TRIM_CODE": "3.0"}) == 3
    assert model.forced_trim_code({"HUTCAL_WRITE_NOMINAL": "/tmp/nominal.py"}) == model.CENTRE_CODE
    for text in ("16", "2.5", "x"):
        with pytest.raises(model.BenchError):
            model.forced_trim_code({"SIGNOFF_TRIM_CODE": text})
    with pytest.raises(model.BenchError):
        model.forced_trim_code({"SIGNOFF_TRIM_CODE": "3", "HUTCAL_WRITE_NOMINAL": "/tmp/nominal.py"})


def test_forced_trim_code_reaches_the_sensor_deck(tmp_path, monkeypatch):
    decks = {}

    def run(folder, name, text):
        decks[name] = text
        return ""

    def read_sensor(folder, log):
        return {"code": 64}

    trim = {code: {"bridge": 1e-7 * code, "ones": -12.8e-6, "zeros": 12.8e-6} for code in range(16)}
    trim["conductance"] = 32e-6
    monkeypatch.setattr(blocks, "run", run)
    monkeypatch.setattr(blocks, "read_trim", lambda folder: trim)
    monkeypatch.setattr(blocks, "read_sensor", read_sensor)
    monkeypatch.setattr(blocks, "write_nodeset", lambda folder: blocks.NODESET)
    monkeypatch.setenv("SIGNOFF_TRIM_CODE", "3")
    environment = {"header": kit_header(tmp_path, "res_typ"), "netlist": "cells.spice", "vdd": 1.2, "temp": 25.0,
                   "seed": "", "corner": "typical"}
    part = model.simulate_part(environment, tmp_path, trim_code=model.forced_trim_code(), noise=False)
    assert part["trim_code"] == 3
    for bit, level in enumerate((1.2, 1.2, 0.0, 0.0)):
        assert f"Vtrim{bit}  trim{bit} 0  {level}" in decks["sensor"]


def test_trim_position_in_both_directions():
    rising = {code: 0.01 * code for code in range(16)}
    falling = {code: -0.01 * code for code in range(16)}
    assert model.trim_position(rising, 0.082) == pytest.approx(8.2)
    assert model.trim_position(falling, -0.082) == pytest.approx(8.2)
    assert model.trim_position(rising, 0.05) == pytest.approx(5.0)
    with pytest.raises(model.BenchError):
        model.trim_position(rising, 0.2)


def test_half_step_case_lies_between_two_codes():
    means = {code: 0.01 * code for code in range(16)}
    scale, codes = model.half_step_case(means, 0.082)
    assert codes == (8, 9) and scale == pytest.approx(model.TRIM_STEP ** -0.3)
    scale, codes = model.half_step_case(means, 0.087)
    assert codes == (8, 9) and scale == pytest.approx(model.TRIM_STEP ** 0.2)
    scale, codes = model.half_step_case(means, 0.15)
    assert codes == (14, 15) and scale == pytest.approx(model.TRIM_STEP ** 0.5)


def test_trim_step_of_the_bridge():
    # left rsil arm: its base and the first segments, geometric steps
    lengths = {}
    with open(os.path.join(ROOT, "circuits", "bridge.spice")) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] in ("XRS1", "XRL1", "XRL2", "XRL15"):
                lengths[words[0]] = float(words[6].removeprefix("l=").removesuffix("u"))
    first = (lengths["XRS1"] + lengths["XRL1"]) / lengths["XRS1"]
    second = (lengths["XRS1"] + lengths["XRL1"] + lengths["XRL2"]) / (lengths["XRS1"] + lengths["XRL1"])
    assert first == pytest.approx(model.TRIM_STEP, rel=2e-4) and second == pytest.approx(model.TRIM_STEP, rel=2e-4)
