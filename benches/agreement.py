# ----------------------------------------------------------------------------
# agreement.py    bitstream mean of the model against the transistors
# ----------------------------------------------------------------------------
"""Command bench: the convert set-up on transistors (supply ramp, reset,
search and conversion at the run's trim code, the centre code unless
SIGNOFF_TRIM_CODE is set), then the sensor model at the same corner,
temperature and trim code with its search made at that temperature. Prints
the difference of the transistors' charge-balance mean and the model's mean
in % of full scale (a mean from -1 to +1 is 100 %)."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import convert  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import sensor  # noqa: E402


def transistor_mean(environment):
    """Charge-balance and sinc2 means of the whole circuit's conversion. The
    convert bench's second run, the balance of the bridge and FIR-DAC alone,
    is not made: the model stands in its place here."""
    deck, _ = convert.transient_deck(environment["header"], environment["netlist"], environment["vdd"],
                                     environment["trim_code"])
    convert.run_ngspice(environment["folder"], "convert.sp", deck)
    return convert.conversion_figures(measure.read_table(os.path.join(environment["folder"], "convert.dat")))


def model_mean(environment):
    """The model's mean at the bench's temperature: a 10 ms conversion of
    the loop input that the block simulations give."""
    part = model.simulate_part(environment, environment["folder"], trim_code=environment["trim_code"],
                               search_temp=environment["temp"], noise=False)
    figures = model.model_part(part, environment["vdd"])
    u = float(np.interp(environment["temp"], part["temperature"], figures["u"]))
    return sensor.converted_mean(u, figures["a1"], figures["leak"]), part["code"]


def main():
    try:
        environment = model.read_environment()
        environment["trim_code"] = convert.trim_code()
        transistors = transistor_mean(environment)
        mean, code = model_mean(environment)
    except (model.BenchError, blocks.SimulationError, measure.MeasureError, OSError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    values = {
        "mean_error_pct": 100 * abs(transistors["mean"] - mean) / 2,
        "sinc2_error_pct": 100 * abs(transistors["sinc2_mean"] - mean) / 2,
        "transistor_mean": transistors["mean"],
        "transistor_sinc2_mean": transistors["sinc2_mean"],
        "model_mean": mean,
        "v1_step_v": transistors["v1_step_v"],
        "v1_lag_pct": transistors["v1_lag_pct"],
        "common_mode_v": transistors["common_mode_v"],
        "common_mode_offset_mv": (transistors["common_mode_v"] - environment["vdd"] / 3) * 1e3,
        "trim_code": environment["trim_code"],
        "model_search_code": code,
    }
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
