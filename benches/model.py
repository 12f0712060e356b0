# ----------------------------------------------------------------------------
# model.py    sensor model at one corner and sample
# ----------------------------------------------------------------------------
"""Command bench: the bridge, FIR-DAC, first integrator and bias simulated
at the corner and sample that signoff sets, then the sensor model on what
they gave. Prints the worst temperature error after the fit, the
resolution of 10 ms conversions and the figures behind them.

With HUTCAL_WRITE_NOMINAL naming a file, the part keeps the centre trim
code and its curve is written there as the fixed polynomial and the trim
target (make model-nominal, at the typical corner)."""

import os
import sys
import types

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import sensor  # noqa: E402

CENTRE_CODE = 8


class BenchError(Exception):
    pass


# ============================================================================
# Part
# ============================================================================

def part_sheets(seed):
    """Sheet resistances of one mismatch sample, each drawn on its own from
    the kit's spread and held inside its 3 sigma corners. The nominal run
    keeps the corner's own values."""
    if not seed:
        return {}
    draws = np.clip(np.random.default_rng(int(seed)).standard_normal(len(blocks.SHEET)), -3, 3)
    return {name: spread["typical"] * (1 + spread["sigma"] * draw)
            for (name, spread), draw in zip(blocks.SHEET.items(), draws)}


def trim_means(trim):
    """The 25 C mean at every trim code, at VDD/3, as the production test
    reads it."""
    return {code: 2 * -(values["bridge"] + values["zeros"]) / (values["ones"] - values["zeros"]) - 1
            for code, values in trim.items() if isinstance(code, int)}


def simulate_part(environment, folder, trim_code=None, search_temp=blocks.SEARCH_TEMP, noise=True,
                  sheets=None):
    """Block simulations of one part: the trim deck, then the sensor deck
    with the chosen trim code and the search made at search_temp, then the
    noise deck with the found code."""
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]
    sheets = part_sheets(environment["seed"]) if sheets is None else sheets
    blocks.run(folder, "trim", blocks.trim_deck(header, netlist, vdd, sheets))
    trim = blocks.read_trim(folder)
    means = trim_means(trim)
    code = sensor.choose_trim(means) if trim_code is None else trim_code
    log = blocks.run(folder, "sensor", blocks.sensor_deck(
        header, netlist, vdd, sheets, code, search_temp, environment["temp"]))
    part = blocks.read_sensor(folder, log, vdd)
    if noise:
        blocks.run(folder, "noise", blocks.noise_deck(
            header, netlist, vdd, sheets, code, part["code"], environment["temp"]))
        part.update(blocks.read_noise(folder))
    part.update(trim_code=code, conductance=trim["conductance"], sheets=sheets,
                trim_mean=means[code])
    return part


def model_part(part, vdd):
    """Loop input, loop coefficients and converted mean at each temperature."""
    sweep = part["sweep"]
    u = sensor.loop_input(sweep, part["gain"], part["conductance"])
    span = float(np.mean(sensor.differential(sweep, "one") - sensor.differential(sweep, "zero")))
    a1, leak = sensor.coefficients(span, part["unit_cap"], part["gain"], part["conductance"], vdd)
    mean = np.array([sensor.converted_mean(value, a1, leak) for value in u])
    return {"u": u, "span": span, "a1": a1, "leak": leak, "mean": mean,
            "offset": sensor.balance_offset(sweep, part["gain"])}


def read_environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"needs the signoff environment ({error})") from None


# ============================================================================
# Nominal part
# ============================================================================

def write_nominal(path, temperature, mean, target):
    temperature_of_mean, mean_of_temperature = sensor.nominal_polynomials(temperature, mean)

    def row(values):
        return "[" + ", ".join(f"{value:.12e}" for value in values) + "]"

    with open(path, "w") as handle:
        handle.write(
            "# ----------------------------------------------------------------------------\n"
            "# nominal.py    fixed polynomial and trim target of the nominal part\n"
            "# ----------------------------------------------------------------------------\n"
            "# Generated by benches/model.py (make model-nominal) from the typical corner\n"
            "# with the centre trim code. Do not edit.\n"
            f"TARGET_MEAN         = {target:.12e}\n"
            f"TEMPERATURE_OF_MEAN = {row(temperature_of_mean)}\n"
            f"MEAN_OF_TEMPERATURE = {row(mean_of_temperature)}\n")
    return temperature_of_mean, mean_of_temperature


# ============================================================================
# Bench
# ============================================================================

def main():
    try:
        environment = read_environment()
        nominal_path = os.environ.get("HUTCAL_WRITE_NOMINAL")
        part = simulate_part(environment, environment["folder"],
                             trim_code=CENTRE_CODE if nominal_path else None)
        figures = model_part(part, environment["vdd"])
    except (BenchError, blocks.SimulationError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    temperature, mean = part["temperature"], figures["mean"]
    constants = sensor.nominal
    if nominal_path:
        temperature_of_mean, mean_of_temperature = write_nominal(
            nominal_path, temperature, mean, part["trim_mean"])
        constants = types.SimpleNamespace(TEMPERATURE_OF_MEAN=temperature_of_mean,
                                          MEAN_OF_TEMPERATURE=mean_of_temperature)
    error = sensor.temperature_error(temperature, mean, constants)

    here = environment["temp"]
    sensitivity = float(np.interp(here, temperature, np.gradient(mean, temperature)))
    u_here = float(np.interp(here, temperature, figures["u"]))
    seed = int(environment["seed"] or 0) + 1
    resolution = sensor.resolution(u_here, sensitivity, figures["a1"], figures["leak"],
                                   part["noise_frequency"], part["noise_density"], figures["span"], seed)

    offset = figures["offset"]
    values = {
        "temp_error_c": float(np.max(np.abs(error))),
        "resolution_mk": resolution * 1e3,
        "trim_code": part["trim_code"],
        "search_code": part["code"],
        "offset_25c_uv": float(np.interp(blocks.SEARCH_TEMP, temperature, offset)) * 1e6,
        "offset_drift_uv": float(np.ptp(offset)) * 1e6,
        "mean_25c": float(np.interp(blocks.SEARCH_TEMP, temperature, mean)),
        "mean_span": float(np.ptp(mean)),
        "sensitivity_ppm_per_k": abs(sensitivity) * 1e6,
        "open_loop_gain_db": 20 * np.log10(part["gain"]),
        "node_conductance_us": part["conductance"] * 1e6,
        "a1": figures["a1"],
        "leak_ppm": figures["leak"] * 1e6,
        "span_ua": abs(figures["span"]) * 1e6,
        "noise_1hz_pa": float(np.interp(1.0, part["noise_frequency"], part["noise_density"])) * 1e12,
        "noise_10khz_pa": float(np.interp(1e4, part["noise_frequency"], part["noise_density"])) * 1e12,
    }
    for name, sheet in part["sheets"].items():
        values[f"{name}_sheet_pct"] = 100 * sheet / blocks.SHEET[name]["typical"]
    with open(os.path.join(environment["folder"], "curve.dat"), "w") as handle:
        handle.write("temp mean u offset_v error_c\n")
        for row in zip(temperature, mean, figures["u"], offset, error):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
