# ----------------------------------------------------------------------------
# plots.py    the datasheet's curves from one search run and one convert run
# ----------------------------------------------------------------------------
"""Draw doc/search_typical.png and doc/convert_typical.png.

Usage: python3 doc/plots.py SEARCH_DIR CONVERT_DIR [--run NAME]

SEARCH_DIR holds search.dat of a search bench run and CONVERT_DIR convert.dat
of a convert bench run (the run folders that signoff leaves under
build/signoff/hutcal/spec/). The PNGs are generated files: this script makes
them, and each names its run in its title.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("search_dir")
    parser.add_argument("convert_dir")
    parser.add_argument("--run", default="the named run")
    args = parser.parse_args(argv)
    search_plot(read(os.path.join(args.search_dir, "search.dat")), args.run,
                os.path.join(HERE, "search_typical.png"))
    convert_plot(read(os.path.join(args.convert_dir, "convert.dat")), args.run,
                 os.path.join(HERE, "convert_typical.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
