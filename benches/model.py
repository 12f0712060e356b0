# ----------------------------------------------------------------------------
# model.py    sensor model at one corner and sample
# ----------------------------------------------------------------------------
"""Command bench: the bridge, FIR-DAC, first integrator and bias simulated
at the corner and sample that signoff sets, then the sensor model on what
they gave. Prints the worst temperature error after the fit, the
resolution of 10 ms conversions and the figures behind them.

The temperature error is the worst of the part itself, the part with
IBIAS moved by 1 % either way after its search, and the same part with
its arm ratio moved to lie half a trim step off, read with both
neighbouring codes. Every run carries the half-step case, because the row
judges the mismatch samples alone. The resolution is the worst of the noise at the
found search code and at the trim DAC's end codes.

SIGNOFF_TRIM_CODE (`--at trim_code=N`) forces the bridge trim code. With
HUTCAL_WRITE_NOMINAL naming a file, the part keeps the centre trim code
and its curve is written there as the fixed polynomial and the trim target
(make model-nominal, at the typical corner)."""

import os
import sys
import types
import zlib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import convert  # noqa: E402
import measure  # noqa: E402
import sensor  # noqa: E402

CENTRE_CODE  = 8
TRIM_CODES   = 16
TRIM_STEP    = 1.0537     # arm ratio from one bridge trim code to the next
CALIBRATIONS = {"2pt_m40_125": (-40.0, 125.0), "2pt_25_125": (25.0, 125.0)}


class BenchError(Exception):
    pass


# ============================================================================
# Part
# ============================================================================

def part_sheets(seed, corner, centre):
    """Sheet resistances of one mismatch sample, each drawn on its own from
    the kit's spread around the corner's own values (centre) and held
    inside 3 sigma. The stream is seeded by the corner's name through a
    fixed checksum and by the sample. The nominal run keeps the corner's
    values."""
    if not seed:
        return {}
    stream = np.random.default_rng([zlib.crc32(corner.encode()), int(seed)])
    draws = np.clip(stream.standard_normal(len(blocks.SHEET_SIGMA)), -3, 3)
    return {name: centre[name] * (1 + sigma * draw)
            for (name, sigma), draw in zip(blocks.SHEET_SIGMA.items(), draws)}


def trim_means(trim):
    """The 25 C mean at every trim code, at VDD/3, as the production test
    reads it."""
    return {code: 2 * -(values["bridge"] + values["zeros"]) / (values["ones"] - values["zeros"]) - 1
            for code, values in trim.items() if isinstance(code, int)}


def forced_trim_code(environment=None):
    """The bridge trim code that the run forces: SIGNOFF_TRIM_CODE, or the
    centre code under HUTCAL_WRITE_NOMINAL, or None for production's
    choice."""
    environment = os.environ if environment is None else environment
    forced = "SIGNOFF_TRIM_CODE" in environment
    if forced and environment.get("HUTCAL_WRITE_NOMINAL"):
        raise BenchError("the nominal part keeps the centre code; SIGNOFF_TRIM_CODE cannot be set with it")
    if forced:
        try:
            return convert.trim_code(environment)
        except measure.MeasureError as error:
            raise BenchError(str(error)) from None
    return CENTRE_CODE if environment.get("HUTCAL_WRITE_NOMINAL") else None


def simulate_part(environment, folder, trim_code=None, search_temp=blocks.SEARCH_TEMP, noise=True,
                  sheets=None, ibias_drift=False):
    """Block simulations of one part: the trim deck, then the sensor deck
    with the chosen trim code and the search made at search_temp, then the
    conversion deck with the found code, for the noise at it and at the
    trim DAC's end codes and, with ibias_drift, the sweeps with IBIAS moved
    after the search."""
    header, netlist, vdd = environment["header"], environment["netlist"], environment["vdd"]
    centre = blocks.corner_sheets(header)
    if sheets is None:
        sheets = part_sheets(environment["seed"], environment.get("corner", ""), centre)
    blocks.run(folder, "trim", blocks.trim_deck(header, netlist, vdd, sheets))
    trim = blocks.read_trim(folder)
    means = trim_means(trim)
    code = sensor.choose_trim(means) if trim_code is None else trim_code
    log = blocks.run(folder, "sensor", blocks.sensor_deck(
        header, netlist, vdd, sheets, code, search_temp, environment["temp"]))
    part = blocks.read_sensor(folder, log)
    blocks.write_nodeset(folder)
    if noise or ibias_drift:
        codes = [part["code"]] + [end for end in blocks.NOISE_CODES if end != part["code"]] if noise else []
        blocks.run(folder, "conversion", blocks.conversion_deck(
            header, netlist, vdd, sheets, code, part["code"], codes, environment["temp"], ibias_drift))
        if noise:
            part.update(blocks.read_noise(folder, codes))
        if ibias_drift:
            part["drift_sweeps"] = blocks.read_drift(folder)
    part.update(trim_code=code, conductance=trim["conductance"], sheets={**centre, **sheets},
                centre_sheets=centre, trim_means=means, trim_mean=means[code])
    return part


def model_part(part, vdd, sweep=None):
    """Loop input, loop coefficients and converted mean at each temperature,
    from the part's own sweep or the one given."""
    sweep = part["sweep"] if sweep is None else sweep
    u = sensor.loop_input(sweep, part["gain"], part["conductance"])
    span = float(np.mean(sensor.differential(sweep, "one") - sensor.differential(sweep, "zero")))
    a1, leak = sensor.coefficients(span, part["unit_cap"], part["gain"], part["conductance"], vdd)
    mean = np.array([sensor.converted_mean(value, a1, leak) for value in u])
    return {"u": u, "span": span, "a1": a1, "leak": leak, "mean": mean,
            "offset": sensor.balance_offset(sweep, part["gain"])}


# ============================================================================
# Half-step trim residual
# ============================================================================

def trim_position(means, target):
    """Fractional trim code at which the 25 C mean reaches target, by linear
    interpolation between the two codes that bracket it."""
    codes = sorted(means)
    for lower, upper in zip(codes, codes[1:]):
        low, high = means[lower] - target, means[upper] - target
        if low == 0:
            return float(lower)
        if low * high < 0 or high == 0:
            return lower + low / (low - high) * (upper - lower)
    raise BenchError(f"no trim code brackets the target mean {target:.6g}")


def half_step_case(means, target, step=TRIM_STEP):
    """rsil scale and the two neighbouring codes of the part whose arm ratio
    lies half a trim step from both. The part's arm ratio is its own times
    the scale, so it needs the code position p - log(scale) / log(step)."""
    position = trim_position(means, target)
    lower = min(int(np.floor(position)), TRIM_CODES - 2)
    scale = step ** (position - (lower + 0.5))
    return scale, (lower, lower + 1)


def simulate_half_step(environment, folder, part):
    """The half-step part with the main part's found search code, which the
    bridge does not reach while the search runs, swept at both codes."""
    scale, codes = half_step_case(part["trim_means"], sensor.nominal.TARGET_MEAN)
    sheets = dict(part["sheets"], rsil=part["sheets"]["rsil"] * scale)
    blocks.run(folder, "residual", blocks.residual_deck(
        environment["header"], environment["netlist"], environment["vdd"], sheets, codes, part["code"]))
    sweeps = {code: blocks.read_sweep(folder, f"residual{code}.dat") for code in codes}
    return scale, sweeps


def read_environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": os.environ["SIGNOFF_DIR"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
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
# Figures
# ============================================================================

def worst_errors(temperature, cases, constants):
    """Worst absolute error of each case, for the least-squares fit and each
    two-point calibration. A case is (calibration mean, read mean): the
    fit comes from the first and is applied to the second."""
    result = {}
    for name, (calibration, reading) in cases.items():
        result[name] = {"least_squares": float(np.max(np.abs(sensor.temperature_error(
            temperature, reading, constants, calibration))))}
        for method, points in CALIBRATIONS.items():
            result[name][method] = float(np.max(np.abs(sensor.temperature_error(
                temperature, reading, constants, calibration, points))))
    return result


def resolutions(part, figures, sensitivity, u_here):
    """Expected resolution in K at every simulated search code, and the
    loop's quantisation variance that each includes."""
    quantisation = sensor.quantisation_variance(u_here, figures["a1"], figures["leak"])
    return {code: sensor.resolution(sensitivity, part["noise_frequency"], density, figures["span"], quantisation)
            for code, density in part["noise_codes"].items()}, quantisation


def main():
    try:
        environment = read_environment()
        nominal_path = os.environ.get("HUTCAL_WRITE_NOMINAL")
        part = simulate_part(environment, environment["folder"], trim_code=forced_trim_code(),
                             ibias_drift=True)
        figures = model_part(part, environment["vdd"])
        drifts = {sign: model_part(part, environment["vdd"], sweep)["mean"]
                  for sign, sweep in part["drift_sweeps"].items()}
        half_step = None
        if not nominal_path:
            scale, sweeps = simulate_half_step(environment, environment["folder"], part)
            half_step = (scale, {code: model_part(part, environment["vdd"], sweep) for code, sweep in sweeps.items()})
        values = report(environment, nominal_path, part, figures, drifts, half_step)
    except (BenchError, blocks.SimulationError, OSError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def report(environment, nominal_path, part, figures, drifts, half_step):
    """Every printed figure, and curve.dat in the run's folder."""
    temperature, mean = part["temperature"], figures["mean"]
    constants = sensor.nominal
    if nominal_path:
        temperature_of_mean, mean_of_temperature = write_nominal(
            nominal_path, temperature, mean, part["trim_mean"])
        constants = types.SimpleNamespace(TEMPERATURE_OF_MEAN=temperature_of_mean,
                                          MEAN_OF_TEMPERATURE=mean_of_temperature)
    error = sensor.temperature_error(temperature, mean, constants)

    # temperature error cases
    cases = {"part": (mean, mean), "ibias_up": (mean, drifts[1]), "ibias_down": (mean, drifts[-1])}
    if half_step:
        lower, upper = sorted(half_step[1])
        for name, code in (("half_step_lower", lower), ("half_step_upper", upper)):
            curve = half_step[1][code]["mean"]
            cases[name] = (curve, curve)
    worst = worst_errors(temperature, cases, constants)

    # resolution at each search code
    here = environment["temp"]
    sensitivity = float(np.interp(here, temperature, np.gradient(mean, temperature)))
    u_here = float(np.interp(here, temperature, figures["u"]))
    by_code, quantisation = resolutions(part, figures, sensitivity, u_here)
    seed = int(environment["seed"] or 0) + 1
    check = sensor.check_resolution(u_here, sensitivity, figures["a1"], figures["leak"],
                                    part["noise_frequency"], part["noise_density"], figures["span"], seed)
    spectrum = sensor.input_spectrum(part["noise_density"], figures["span"])

    offset = figures["offset"]
    values = {
        "temp_error_c": max(case["least_squares"] for case in worst.values()),
        "temp_error_part_c": worst["part"]["least_squares"],
        "temp_error_ibias_c": max(worst["ibias_up"]["least_squares"], worst["ibias_down"]["least_squares"]),
    }
    if half_step:
        values["temp_error_half_step_lower_c"] = worst["half_step_lower"]["least_squares"]
        values["temp_error_half_step_upper_c"] = worst["half_step_upper"]["least_squares"]
    for method in CALIBRATIONS:
        values[f"temp_error_{method}_c"] = max(case[method] for case in worst.values())
    values.update({
        "resolution_mk": max(by_code.values()) * 1e3,
        "resolution_found_mk": by_code[part["code"]] * 1e3,
    })
    for code in blocks.NOISE_CODES:
        values[f"resolution_code{code}_mk"] = by_code[code] * 1e3
    values.update({
        "resolution_quantisation_mk": np.sqrt(quantisation) / abs(sensitivity) * 1e3,
        "resolution_check_mk": check * 1e3,
        "flicker_slope": sensor.low_frequency_slope(part["noise_frequency"], spectrum),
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
    })
    if half_step:
        scale, curves = half_step
        lower, upper = sorted(curves)
        u_lower, u_upper = (float(np.interp(blocks.SEARCH_TEMP, temperature, curves[code]["u"]))
                            for code in (lower, upper))
        # the production test's target moved into the sweep's u by the main
        # part's own difference between the two at its code
        target = sensor.nominal.TARGET_MEAN + float(np.interp(blocks.SEARCH_TEMP, temperature, figures["u"])) \
            - part["trim_mean"]
        values.update({
            "half_step_rsil_scale": scale,
            "half_step_lower_code": lower,
            # 0.5 when the target lies halfway between the two codes
            "half_step_position": (target - u_lower) / (u_upper - u_lower),
        })
    for name, sheet in part["sheets"].items():
        values[f"{name}_sheet_pct"] = 100 * sheet / part["centre_sheets"][name]

    with open(os.path.join(environment["folder"], "curve.dat"), "w") as handle:
        handle.write("temp mean u offset_v error_c\n")
        for row in zip(temperature, mean, figures["u"], offset, error):
            handle.write(" ".join(f"{value:.9g}" for value in row) + "\n")
    return values


if __name__ == "__main__":
    sys.exit(main())
