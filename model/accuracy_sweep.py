# ----------------------------------------------------------------------------
# accuracy_sweep.py    model over the resistor spread and trim residual
# ----------------------------------------------------------------------------
"""Runs the sensor model at the typical, slow_cold and fast_hot corners over
the corners of the rsil, rhigh and rppd sheet spread around each corner's
own sheets, each part trimmed as production would, and over the part whose
arm ratio lies half a trim step off, read with both neighbouring codes. It
writes the worst temperature error of each case, after the least-squares
fit and after two-point calibrations, to an RST file.

Each corner needs the header and cell netlist of a model run at it: typical
from make model-nominal, the others from a signoff sim run of the model
bench that this script starts when none is given with --source.

    python3 model/accuracy_sweep.py --out doc/accuracy_sweep.rst
"""

import argparse
import datetime
import itertools
import multiprocessing
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import model  # noqa: E402
import sensor  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
NOMINAL = os.path.join(ROOT, "build", "model_nominal")
WORK    = os.path.join(ROOT, "build", "accuracy_sweep")
SPREAD  = {name: 3 * sigma for name, sigma in blocks.SHEET_SIGMA.items()}
METHODS = ("least_squares", *model.CALIBRATIONS)
TRIM_ENDS = (0, model.TRIM_CODES - 1)


class SweepError(Exception):
    pass


# ============================================================================
# Corners
# ============================================================================

def run_source(corner):
    """Folder of the model run at corner that make or this script leaves."""
    run = NOMINAL if corner == "typical" else os.path.join(WORK, "runs", corner)
    return os.path.join(run, "spec", "model", corner)


def make_source(corner):
    run = os.path.dirname(os.path.dirname(os.path.dirname(run_source(corner))))
    result = subprocess.run(["signoff", "sim", "signoff/hutcal.toml", "model", "--corner", corner,
                             "--samples", "0", "--out", run], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"the model run at {corner} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


def corner_environment(corner, folder):
    """Header, cell netlist, supply and temperature of a corner's run."""
    header = os.path.join(folder, "header.spice")
    for needed in (header, os.path.join(folder, "cells.spice"), os.path.join(folder, "..", "..", "..", "spice")):
        if not os.path.exists(needed):
            raise SweepError(f"{corner}: no {needed}")
    with open(header) as handle:
        text = handle.read()
    vdd = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, flags=re.M)
    temp = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, flags=re.M)
    if not vdd or not temp:
        raise SweepError(f"{header} sets no vdd or no temperature")
    return {"header": header, "netlist": os.path.join(folder, "cells.spice"), "vdd": float(vdd.group(1)),
            "temp": float(temp.group(1)), "seed": "", "corner": corner,
            "spice_init": os.path.abspath(os.path.join(folder, "..", "..", "..", "spice"))}


# ============================================================================
# Cases
# ============================================================================

def cases(corners):
    """(corner, name, sheet scales) of every case. The centre case of each
    corner also runs the half-step part."""
    result = []
    for corner in corners:
        for signs in itertools.product((-1, 0, 1), repeat=3):
            scales = {name: 1 + sign * SPREAD[name] for name, sign in zip(SPREAD, signs)}
            name = " ".join(f"{name} {100 * (scale - 1):+.0f} %" for name, scale in scales.items())
            result.append((corner, name, scales))
    return result


def errors(temperature, mean):
    """Signed worst least-squares error, where it lies, and the worst of
    each two-point calibration."""
    error = sensor.temperature_error(temperature, mean)
    worst = int(np.argmax(np.abs(error)))
    magnitudes = model.worst_errors(temperature, {"case": (mean, mean)}, sensor.nominal)["case"]
    return float(error[worst]), float(temperature[worst]), {method: magnitudes[method] for method in METHODS[1:]}


def run_case(arguments):
    index, (corner, name, scales), environment = arguments
    try:
        return simulate_case(index, corner, name, scales, environment)
    except (model.BenchError, blocks.SimulationError) as error:
        raise SweepError(f"{corner}, {name}: {error}") from None


def simulate_case(index, corner, name, scales, environment):
    os.environ["SPICE_USERINIT_DIR"] = environment["spice_init"]
    folder = os.path.join(WORK, corner, f"case{index:02d}")
    os.makedirs(folder, exist_ok=True)
    centre = blocks.corner_sheets(environment["header"])
    sheets = {sheet: centre[sheet] * scale for sheet, scale in scales.items()}
    part = model.simulate_part(dict(environment, folder=folder), folder, noise=False, sheets=sheets)
    figures = model.model_part(part, environment["vdd"])
    temperature = part["temperature"]
    rows = [(corner, name, part["trim_code"], *errors(temperature, figures["mean"]), float(np.ptp(figures["mean"])))]
    if all(scale == 1 for scale in scales.values()):
        scale, sweeps = model.simulate_half_step(environment, folder, part)
        for label, code in zip(("lower", "upper"), sorted(sweeps)):
            mean = model.model_part(part, environment["vdd"], sweeps[code])["mean"]
            rows.append((corner, f"half step, rsil x{scale:.4f}, {label} code", code, *errors(temperature, mean),
                         float(np.ptp(mean))))
    return rows


# ============================================================================
# Report
# ============================================================================

def write(path, rows, environments, jobs):
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [
        "Accuracy over the resistor spread",
        "=================================",
        "",
        ".. This file is generated by model/accuracy_sweep.py (make accuracy-sweep). Do not edit.",
        "",
        f"The sensor model ran on commit {commit}, on {datetime.date.today().isoformat()}, with {jobs} workers,",
        "at each corner's supply with extracted opamp1 and trim_dac. At each corner every sheet resistance was",
        "moved by its three-sigma spread (rsil +-14 %, rhigh +-25 %, rppd +-10 %) around the corner's own value,",
        "the trim code was chosen as production chooses it, and the search was made at 25 C. The half-step part",
        "has its rsil arms scaled so that the production test's target lies halfway between two trim codes, and",
        "is read with both. The error is the worst over -40 to 125 C after the per-part least-squares first-order",
        "fit and the fixed polynomial, and beside it after two-point calibrations at -40 and 125 C and at 25 and",
        "125 C. Noise and the IBIAS drift are left out.",
        "",
        "The worst case of each corner is given in the table below, against the specification's 0.3 C for",
        f"the least-squares fit. A part whose chosen trim code is {TRIM_ENDS[0]} or {TRIM_ENDS[1]} may lie beyond the trim's",
        "range, so the worst of the other cases is given beside it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Least squares (C)",
        "     - Worst case",
        "     - Least squares, trim inside its range (C)",
        "     - Two points -40, 125 C (C)",
        "     - Two points 25, 125 C (C)",
    ]
    for corner in environments:
        own = [row for row in rows if row[0] == corner]
        worst = max(own, key=lambda row: abs(row[3]))
        inside = [abs(row[3]) for row in own if row[2] not in TRIM_ENDS]
        lines += [f"   * - {corner}", f"     - {abs(worst[3]):.3f}", f"     - {worst[1]} (code {worst[2]})",
                  f"     - {max(inside):.3f}" if inside else "     - none",
                  f"     - {max(row[5]['2pt_m40_125'] for row in own):.3f}",
                  f"     - {max(row[5]['2pt_25_125'] for row in own):.3f}"]
    for corner, environment in environments.items():
        title = f"{corner} ({environment['vdd']:g} V)"
        lines += ["", title, "-" * len(title), "", f"Every case at {corner} is listed below.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Case", "     - Trim code", "     - Least squares (C)", "     - At (C)",
                  "     - Two points -40, 125 C (C)", "     - Two points 25, 125 C (C)", "     - Mean span"]
        for _, name, code, error, at, calibrations, span in (row for row in rows if row[0] == corner):
            lines += [f"   * - {name}", f"     - {code}", f"     - {error:+.3f}", f"     - {at:.0f}",
                      f"     - {calibrations['2pt_m40_125']:.3f}", f"     - {calibrations['2pt_25_125']:.3f}",
                      f"     - {span:.3f}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--source", action="append", default=[], metavar="CORNER=FOLDER",
                        help="a model run's spec/model/CORNER folder to take the corner's header and cells from")
    args = parser.parse_args(argv)
    sources = {corner: run_source(corner) for corner in args.corners.split(",")}
    try:
        for text in args.source:
            corner, _, folder = text.partition("=")
            if corner not in sources or not folder:
                raise SweepError(f"--source {text}: not CORNER=FOLDER for one of {', '.join(sources)}")
            sources[corner] = os.path.abspath(folder)
        for corner, folder in sources.items():
            if corner == "typical" and not os.path.exists(os.path.join(folder, "header.spice")):
                raise SweepError(f"no header.spice in {folder}; run make model-nominal first")
            if not os.path.exists(os.path.join(folder, "header.spice")):
                make_source(corner)
        environments = {corner: corner_environment(corner, folder) for corner, folder in sources.items()}
        tasks = [(index, case, environments[case[0]]) for index, case in enumerate(cases(environments))]
        with multiprocessing.Pool(args.jobs) as pool:
            rows = [row for result in pool.map(run_case, tasks) for row in result]
    except (SweepError, model.BenchError, blocks.SimulationError, OSError) as error:
        print(f"accuracy_sweep.py: {error}", file=sys.stderr)
        return 1
    write(args.out, rows, environments, args.jobs)
    for corner, name, code, error, at, calibrations, _ in rows:
        print(f"{corner:<10} {name:<44} code {code:2d}  {error:+.3f} C at {at:.0f} C  "
              + "  ".join(f"{method} {value:.3f}" for method, value in calibrations.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
