# ----------------------------------------------------------------------------
# plots.py    the datasheet's curves from one search run and one convert run
# ----------------------------------------------------------------------------
"""Draw doc/search_typical.png and doc/convert_typical.png, and with
--model the model's curves doc/mean_vs_temperature.png,
doc/error_vs_temperature.png and doc/resolution_vs_time.png.

Usage: python3 doc/plots.py SEARCH_DIR CONVERT_DIR [--model MODEL_DIR] [--run NAME]

SEARCH_DIR holds search.dat of a search bench run and CONVERT_DIR convert.dat
of a convert bench run (the run folders that signoff leaves under
build/signoff/hutcal/spec/). MODEL_DIR is the model bench's folder there,
with one folder a corner and sample. The PNGs are generated files: this
script makes them, and each names its run in its title.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
CORNER_COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
CONVERSION_MS = (1, 2, 5, 10, 20, 50)


def read(path):
    """wrdata table with a header line of vector names."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: {data.shape} does not match its {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


def code_of(table, vdd):
    code = np.zeros_like(table["time"])
    for bit in range(7):
        code += (table[f"v(code{bit})"] > vdd / 2) * (1 << bit)
    return code


def search_plot(table, run, out):
    t = table["time"] * 1e6
    vdd = np.max(table["v(vdd)"])
    v1 = table["v(xcore.v1p)"] - table["v(xcore.v1n)"]
    fig, (top, mid, low) = plt.subplots(3, 1, figsize=(7, 5.2), sharex=True)
    top.plot(t, table["v(vdd)"], label="VDD")
    top.plot(t, table["v(rst_n)"], label="RST_N")
    top.plot(t, table["v(ready)"], label="READY")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    mid.plot(t, v1, lw=0.6)
    mid.set_ylim(-1.5, 1.5)
    mid.set_ylabel("V1 diff (V)")
    low.step(t, code_of(table, vdd), where="post")
    low.set_ylabel("CODE")
    low.set_xlabel("time (us)")
    top.set_title(f"Start-up search at typical, {run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def convert_plot(table, run, out):
    t = table["time"] * 1e6
    vdd = np.max(table["v(vdd)"])
    ready = t[np.argmax(table["v(ready)"] > vdd / 2)]
    keep = t >= ready - 5
    v1 = table["v(xcore.v1p)"] - table["v(xcore.v1n)"]
    fig, (top, low) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.plot(t[keep], v1[keep], lw=0.6)
    top.axhline(0.476, ls="--", lw=0.6, color="gray")
    top.axhline(-0.476, ls="--", lw=0.6, color="gray")
    top.set_ylabel("V1 diff (V)")
    low.plot(t[keep], table["v(bit)"][keep], lw=0.6)
    low.set_ylabel("BITSTREAM (V)")
    low.set_xlabel("time (us)")
    top.set_title(f"Conversion at typical after the search, {run}; dashed: v1_peak row", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


# ============================================================================
# Model curves
# ============================================================================

def model_runs(folder):
    """(corner, sample, curve table) of every run folder with a curve."""
    runs = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name, "curve.dat")
        if not os.path.exists(path):
            continue
        corner, _, sample = name.partition("_sample_")
        runs.append((corner, sample, read(path)))
    if not runs:
        raise SystemExit(f"{folder}: no model runs with a curve.dat")
    return runs


def printed(folder, name):
    with open(os.path.join(folder, "command.log")) as handle:
        for line in handle:
            key, _, value = line.partition(" = ")
            if key.strip() == name:
                return float(value)
    raise SystemExit(f"{folder}/command.log: no {name}")


def corner_plot(runs, column, label, title, out, limits=()):
    """One curve a run against temperature, the nominal parts in bold."""
    fig, axis = plt.subplots(figsize=(6, 3.6))
    for corner, sample, table in runs:
        axis.plot(table["temp"], table[column], lw=0.6 if sample else 1.5, color=CORNER_COLOURS.get(corner),
                  label=None if sample else corner)
    for limit in limits:
        axis.axhline(limit, ls="--", lw=0.6, color="gray")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(label)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def resolution_plot(folder, run, out):
    import sensor

    curve, noise = read(os.path.join(folder, "curve.dat")), read(os.path.join(folder, "noise.dat"))
    temperature = 25.0
    sensitivity = float(np.interp(temperature, curve["temp"], np.gradient(curve["mean"], curve["temp"])))
    span = -printed(folder, "span_ua") * 1e-6
    frequency, density = list(noise.values())[0], noise["inoise_spectrum"]
    values = [sensor.resolution(sensitivity, frequency, density, span, bits=int(milliseconds * 1000)) * 1e3
              for milliseconds in CONVERSION_MS]
    fig, axis = plt.subplots(figsize=(6, 3.6))
    axis.loglog(CONVERSION_MS, values, "o-")
    axis.axhline(5, ls="--", lw=0.6, color="gray")
    axis.axhline(1, ls=":", lw=0.6, color="gray")
    axis.set_xlabel("conversion time (ms)")
    axis.set_ylabel("resolution (mK rms)")
    axis.set_title(f"Resolution at typical, expected value from .noise at the found code (an estimate), 1 s record, {run}",
                   fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    return dict(zip(CONVERSION_MS, values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("search_dir")
    parser.add_argument("convert_dir")
    parser.add_argument("--model", metavar="MODEL_DIR")
    parser.add_argument("--run", default="the named run")
    args = parser.parse_args(argv)
    if args.model:
        runs = model_runs(args.model)
        corner_plot(runs, "mean", "bitstream mean",
                    f"Bitstream mean, model, nominal (bold) and 10 samples a corner, {args.run}",
                    os.path.join(HERE, "mean_vs_temperature.png"))
        corner_plot(runs, "error_c", "error after the fit (C)",
                    f"Temperature error, model, first-order fit and fixed polynomial, {args.run}",
                    os.path.join(HERE, "error_vs_temperature.png"), limits=(-0.3, 0.3))
        for milliseconds, value in resolution_plot(os.path.join(args.model, "typical"), args.run,
                                                   os.path.join(HERE, "resolution_vs_time.png")).items():
            print(f"resolution at {milliseconds} ms: {value:.2f} mK")
    search_plot(read(os.path.join(args.search_dir, "search.dat")), args.run,
                os.path.join(HERE, "search_typical.png"))
    convert_plot(read(os.path.join(args.convert_dir, "convert.dat")), args.run,
                 os.path.join(HERE, "convert_typical.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
