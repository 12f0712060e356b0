# ----------------------------------------------------------------------------
# measure.py    figures of the search and convert benches
# ----------------------------------------------------------------------------
"""Reads the table that a HUTCAL deck wrote with wrdata and prints its figures
as `name = value`. Run after the deck, in the project root, with SIGNOFF_DIR
naming the run folder:

    python3 benches/measure.py search
    python3 benches/measure.py search_offset
    python3 benches/measure.py convert
"""

import os
import sys

import numpy as np

PERIOD     = 1e-6
VDD_MIN    = 1.08
SETTLE_TOL = 0.02


class MeasureError(Exception):
    pass


# ============================================================================
# Table and waveform helpers
# ============================================================================

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"no table at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable table {path}: {error}") from None
    if len(header) < 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"table {path} has {data.shape} values for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"table {path} holds values that are not numbers")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    if "time" not in columns:
        raise MeasureError(f"table {path} has no time column")
    return columns


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no column {name}") from None


def crossing_time(time, value, level, rising=True, after=0.0):
    """First time after `after` at which value crosses level in the given
    direction, interpolated linearly."""
    above = value >= level if rising else value <= level
    starts = np.flatnonzero(above[1:] & ~above[:-1] & (time[1:] > after)) + 1
    if len(starts):
        index = starts[0]
        t0, t1 = time[index - 1], time[index]
        v0, v1 = value[index - 1], value[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    direction = "rise" if rising else "fall"
    raise MeasureError(f"no {direction} through {level:g} after {after:g} s")


def window_mean(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def settle_time(time, value, start, stop, tolerance=SETTLE_TOL):
    """Time from start until value last leaves the band of +-tolerance around
    its final value, the mean over the last microsecond before stop."""
    final = window_mean(time, value, stop - PERIOD, stop)
    band = tolerance * abs(final)
    inside = (time >= start) & (time <= stop)
    outside = inside & (np.abs(value - final) > band)
    if not np.any(outside):
        return 0.0
    return float(time[outside][-1] - start)


def sinc2_mean(bits):
    """Sinc-squared (triangular) weighted mean of a +-1 bitstream."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < 4:
        raise MeasureError("too few bits for a sinc2 mean")
    half = len(bits) // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    weights /= weights.sum()
    return float(np.dot(bits[len(bits) - len(weights):], weights))


# ============================================================================
# Benches
# ============================================================================

def search_figures(table):
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    supply = np.max(vdd)
    t_min = crossing_time(time, vdd, min(VDD_MIN, supply) - 1e-3)
    t_release = crossing_time(time, column(table, "v(rst_n)"), supply / 2)
    t_ready = crossing_time(time, column(table, "v(ready)"), supply / 2, after=t_release)

    # start-up: every bias and both opamp output common modes
    signals = {
        "ib_op1": column(table, "v(xcore.ib_op1)"),
        "ib_trim": column(table, "v(xcore.ib_trim)"),
        "ib_op2": column(table, "v(xcore.ib_op2)"),
        "cm1": (column(table, "v(xcore.v1p)") + column(table, "v(xcore.v1n)")) / 2,
        "cm2": (column(table, "v(xcore.v2p)") + column(table, "v(xcore.v2n)")) / 2,
    }
    startup = max(settle_time(time, value, t_min, t_release) for value in signals.values())

    offset, code = residual_and_code(table, supply, t_ready)
    return {
        "cycles": (t_ready - t_release) / PERIOD,
        "offset_uv": offset * 1e6,
        "startup_us": startup * 1e6,
        "code": code,
    }


def residual_and_code(table, supply, t_ready):
    """Input offset in the conversion set-up, averaged over 32 cycles from 8
    cycles after READY, with the sign the opamp sees, and the found code."""
    time = column(table, "time")
    difference = column(table, "v(xcore.vgp)") - column(table, "v(xcore.vgn)")
    offset = -window_mean(time, difference, t_ready + 8 * PERIOD, t_ready + 40 * PERIOD)
    code = 0
    for position in range(7):
        level = window_mean(time, column(table, f"v(code{position})"), t_ready + PERIOD, t_ready + 2 * PERIOD)
        code += (level > supply / 2) << position
    return offset, code


def search_offset_figures(table):
    """The search bench's figures on the first integrator alone, where the
    supply is up from the start and start-up is not judged."""
    time = column(table, "time")
    supply = np.max(column(table, "v(vdd)"))
    t_release = crossing_time(time, column(table, "v(rst_n)"), supply / 2)
    t_ready = crossing_time(time, column(table, "v(ready)"), supply / 2, after=t_release)
    offset, code = residual_and_code(table, supply, t_ready)
    return {"cycles": (t_ready - t_release) / PERIOD, "offset_uv": offset * 1e6, "code": code}


def convert_figures(table, cycles=800, skip=20):
    time = column(table, "time")
    clock = column(table, "v(clk)")
    supply = np.max(clock)
    t_ready = crossing_time(time, column(table, "v(ready)"), supply / 2)

    # bits taken half a period after each CLK rising edge
    edges = []
    after = t_ready
    while len(edges) < cycles:
        edge = crossing_time(time, clock, supply / 2, after=after)
        edges.append(edge)
        after = edge + PERIOD / 2
    samples = np.interp(np.array(edges) + PERIOD / 2, time, column(table, "v(bit)"))
    bits = np.where(samples > supply / 2, 1.0, -1.0)
    mean = sinc2_mean(bits)

    start, stop = edges[skip], edges[-1] + PERIOD
    bridge = window_mean(time, column(table, "i(vbrp)") - column(table, "i(vbrn)"), start, stop)
    full_scale = window_mean(time, column(table, "i(vdacn)") - column(table, "i(vdacp)"), start, stop)
    if full_scale <= 0:
        raise MeasureError(f"reference full scale {full_scale:g} A is not positive")
    expected = bridge / full_scale

    inside = (time >= start) & (time <= stop)
    v1 = column(table, "v(xcore.v1p)") - column(table, "v(xcore.v1n)")
    supply_current = -window_mean(time, column(table, "i(vsup)"), start, stop)

    return {
        "mean": mean,
        "expected_mean": expected,
        "mean_error_pct": 100 * abs(mean - expected) / 2,
        "v1_peak_v": float(np.max(np.abs(v1[inside]))),
        "idd_ua": supply_current * 1e6,
        "full_scale_ua": full_scale * 1e6,
    }


BENCHES = {
    "search": ("search.dat", search_figures),
    "search_offset": ("search.dat", search_offset_figures),
    "convert": ("convert.dat", convert_figures),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    file_name, figures = BENCHES[argv[0]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(read_table(os.path.join(folder, file_name)))
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
