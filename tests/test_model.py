# ----------------------------------------------------------------------------
# test_model.py    sensor model and its block readers
# ----------------------------------------------------------------------------

import os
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


def test_resolution_white_known_answer():
    density = 1e-12
    weights = loop.sinc2_weights(sensor.CONVERSION_BITS)
    expected = np.sqrt((4 * density / abs(SPAN)) ** 2 / (2 * sensor.PERIOD) * np.sum(weights ** 2)) / 0.0045
    found = sensor.resolution(0.1, 0.0045, loop.A1, 0.0, np.array([1.0, 5e5]),
                              np.array([density, density]), SPAN, seed=3, records=3)
    assert found == pytest.approx(expected, rel=0.1)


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


SENSOR_LOG = """v(code0) = 1.200000000e+00
v(code1) = 0.000000000e+00
v(code2) = 1.200000000e+00
v(code3) = 0.000000000e+00
v(code4) = 0.000000000e+00
v(code5) = 0.000000000e+00
v(code6) = 1.200000000e+00
gain[0] = 3.249e+04
unit_cap[3] = 7.5e-12
"""


def sensor_folder(tmp_path):
    names = ["temp-sweep", "v(vgp)"]
    write_table(tmp_path / "sweep.dat", names, [[temp, 0.4] for temp in blocks.TEMPERATURES])
    return tmp_path


def test_read_sensor_known_answer(tmp_path):
    part = blocks.read_sensor(sensor_folder(tmp_path), SENSOR_LOG, 1.2)
    assert part["code"] == 0b1000101
    assert part["gain"] == pytest.approx(32490) and part["unit_cap"] == pytest.approx(7.5e-12)


def test_read_sensor_missing_and_garbled(tmp_path):
    folder = sensor_folder(tmp_path)
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG.replace("gain[0] = 3.249e+04\n", ""), 1.2)
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG.replace("1.200000000e+00", "1.2x", 1), 1.2)
    write_table(folder / "sweep.dat", ["temp-sweep", "v(vgp)"], [[25.0, 0.4]])
    with pytest.raises(blocks.SimulationError):
        blocks.read_sensor(folder, SENSOR_LOG, 1.2)


def test_read_noise_rejects_empty_spectrum(tmp_path):
    write_table(tmp_path / "noise.dat", ["frequency", "inoise_spectrum"],
                [[10.0 ** (index / 5), 0.0] for index in range(20)])
    with pytest.raises(blocks.SimulationError):
        blocks.read_noise(tmp_path)


# ============================================================================
# Parts
# ============================================================================

def test_part_sheets_nominal_and_sample():
    assert model.part_sheets("") == {}
    sample = model.part_sheets("4")
    assert sample == model.part_sheets("4") and sample != model.part_sheets("5")
    for name, value in sample.items():
        spread = blocks.SHEET[name]
        assert abs(value / spread["typical"] - 1) <= 3 * spread["sigma"] + 1e-12
