# ----------------------------------------------------------------------------
# measure.py    figures of the whole-circuit benches
# ----------------------------------------------------------------------------
"""Reads what a HUTCAL whole-circuit run wrote (a wrdata table, its ngspice
log and its device listing) and prints the figures as `name = value`. Run
after the deck, in the project root, with SIGNOFF_DIR naming the run folder:

    python3 benches/measure.py search
    python3 benches/measure.py search_offset
"""

import os
import re
import sys

import numpy as np

PERIOD     = 1e-6
VDD_MIN    = 1.08
SETTLE_TOL = 0.02
SERVO_V1   = 0.1

# start-up: the final values are the means over the 8 clock periods that
# end on the CLK falling edge before the search's last strobe, and after each
# output short of the search 8 us are left unjudged while the first opamp's
# common mode recovers
FINAL_WINDOW   = 8e-6
SHORT_RECOVERY = 8e-6

# channel currents of the bias cell's output mirrors, one for each branch
BRANCH_CURRENTS = {
    "ib_op1":  "@n.xcore.xbias.xmp2.nsg13_lv_pmos[ids]",
    "ib_trim": "@n.xcore.xbias.xmp3.nsg13_lv_pmos[ids]",
    "ib_op2":  "@n.xcore.xbias.xmp4.nsg13_lv_pmos[ids]",
}

# cost windows of the search deck in us, inside the reset and search states
# at every corner (RST_N is released at 67 to 70 us, READY rises after 305 us)
RESET_WINDOW  = (25, 65)
SEARCH_WINDOW = (80, 300)


class MeasureError(Exception):
    pass


# ============================================================================
# Table and waveform helpers
# ============================================================================

def read_table(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    which must hold the scale named, if one is."""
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
    if scale and scale not in columns:
        raise MeasureError(f"table {path} has no {scale} column")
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


def crossing_times(time, value, level, rising=None):
    """Every time at which value crosses level, either way or, with rising
    True or False, in that direction only, interpolated linearly."""
    above = value > level
    changed = above[1:] != above[:-1]
    if rising is not None:
        changed &= above[1:] == rising
    index = np.flatnonzero(changed)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window_mean(time, value, start, stop):
    """Time-weighted mean of value between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def settle_time(time, value, start, stop, final, judged=None, tolerance=SETTLE_TOL):
    """Time from start until value enters the band of +-tolerance around
    final and stays there up to stop, from the samples judged only. Where
    the last sample outside the band is followed by an unjudged stretch, the
    node counts as settled at the first judged sample after it."""
    window = (time >= start) & (time <= stop)
    if judged is not None:
        window &= judged
    index = np.flatnonzero(window)
    if len(index) < 2:
        raise MeasureError(f"no samples to judge between {start:g} and {stop:g} s")
    excess = np.abs(value[index] - final) - tolerance * abs(final)
    outside = np.flatnonzero(excess > 0)
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(index) - 1:
        return float(stop - start)
    before, after = index[last], index[last + 1]
    if after != before + 1:
        return float(time[after] - start)
    t0, t1 = time[before], time[after]
    e0, e1 = excess[last], excess[last + 1]
    return float(t0 + e0 * (t1 - t0) / (e0 - e1) - start)


def sinc2_mean(bits):
    """Sinc-squared (triangular) weighted mean of a +-1 bitstream."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) < 4:
        raise MeasureError("too few bits for a sinc2 mean")
    half = len(bits) // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    weights /= weights.sum()
    return float(np.dot(bits[len(bits) - len(weights):], weights))


def found_code(table, supply, when):
    time = column(table, "time")
    index = min(np.searchsorted(time, when), len(time) - 1)
    return sum(int(column(table, f"v(code{bit})")[index] > supply / 2) << bit for bit in range(7))


# ============================================================================
# Simulation cost
# ============================================================================

def psp_device_count(text):
    """PSP 103 instances in the output of `show all : w`."""
    count = 0
    inside = False
    seen = False
    for line in text.splitlines():
        if re.match(r"^ \S.*: ", line):
            inside = line.strip().startswith("PSP103VA:")
            seen = seen or inside
        elif inside and line.split()[:1] == ["device"]:
            count += len(line.split()) - 1
    if not seen or count == 0:
        raise MeasureError("the device listing has no PSP 103 section")
    return count


def cost_marks(log):
    """Transient timepoints and iterations at each 'cost mark T' of the log,
    keyed by the mark's time in us."""
    marks = {}
    pattern = (r"cost mark ([0-9.eE+-]+)\s+Transient timepoints = (\d+)\s+"
               r"Transient iterations = (\d+)")
    for mark, points, iterations in re.findall(pattern, log):
        marks[float(mark)] = (int(points), int(iterations))
    return marks


def state_cost(marks, window, devices):
    """Timepoints and PSP evaluations (millions) per simulated us between two
    cost marks."""
    start, stop = window
    if start not in marks or stop not in marks:
        raise MeasureError(f"no cost marks at {start:g} and {stop:g} us")
    points = marks[stop][0] - marks[start][0]
    iterations = marks[stop][1] - marks[start][1]
    if points <= 0 or iterations <= 0:
        raise MeasureError(f"no simulation between the cost marks {start:g} and {stop:g} us")
    span = stop - start
    return points / span, devices * iterations / span / 1e6


def cost_figures(folder, windows, log="run.log"):
    with open(os.path.join(folder, "devices.txt")) as handle:
        devices = psp_device_count(handle.read())
    with open(os.path.join(folder, log)) as handle:
        marks = cost_marks(handle.read())
    figures = {"psp_devices": devices}
    for state, window in windows.items():
        points, evaluations = state_cost(marks, window, devices)
        figures[f"{state}_timepoints_per_us"] = points
        figures[f"{state}_mevals_per_us"] = evaluations
    return figures


# ============================================================================
# Search bench
# ============================================================================

def servo_offset(table, settle=5e-6):
    """Input offset left by the bench's servo: the mean of vgn - vgp over the
    last microsecond, once the servo has held V1 near zero for `settle`."""
    time = column(table, "time")
    stop = time[-1]
    start = stop - PERIOD
    servo = column(table, "v(servo)")
    t_on = crossing_time(time, servo, 0.5)
    if stop - t_on < settle + PERIOD:
        raise MeasureError(f"the servo ran {1e6 * (stop - t_on):.2f} us, not {1e6 * (settle + PERIOD):.2f} us")
    v1 = column(table, "v(xcore.v1p)") - column(table, "v(xcore.v1n)")
    held = np.max(np.abs(v1[time >= start]))
    if held > SERVO_V1:
        raise MeasureError(f"the servo left {held:.3f} V on V1, more than {SERVO_V1} V")
    difference = column(table, "v(xcore.vgp)") - column(table, "v(xcore.vgn)")
    return -window_mean(time, difference, start, stop)


def quiet_samples(time, short, sample, level, t_release, recovery=SHORT_RECOVERY):
    """Samples that the search leaves alone: every one before the release,
    and after it none while SHORT or SAMPLE is high or within `recovery`
    after SHORT falls."""
    short_high = short > level
    busy = (time > t_release) & (short_high | (sample > level))
    falls = time[1:][short_high[:-1] & ~short_high[1:]]
    for fall in falls[falls > t_release]:
        busy |= (time >= fall) & (time < fall + recovery)
    return ~busy


def startup_time(table, t_min, t_release, t_ready, supply):
    """Start-up from t_min: every branch current and both opamp output
    common modes within SETTLE_TOL of their final values. The finals are
    the means over FINAL_WINDOW up to the CLK falling edge before the
    search's last strobe, in the search state that reset also holds, and the
    window runs from t_min to that edge through every quiet stretch of the
    search."""
    time = column(table, "time")
    signals = {name: column(table, vector) for name, vector in BRANCH_CURRENTS.items()}
    signals["cm1"] = (column(table, "v(xcore.v1p)") + column(table, "v(xcore.v1n)")) / 2
    signals["cm2"] = (column(table, "v(xcore.v2p)") + column(table, "v(xcore.v2n)")) / 2

    sample = column(table, "v(sample)")
    strobes = crossing_times(time, sample, supply / 2, rising=True)
    strobes = strobes[(strobes > t_release) & (strobes < t_ready)]
    if not len(strobes):
        raise MeasureError("no strobe of the search between the release and READY")
    stop = strobes[-1] - PERIOD / 2
    judged = quiet_samples(time, column(table, "v(short)"), sample, supply / 2, t_release)
    final_window = (time >= stop - FINAL_WINDOW) & (time < stop)
    if stop - FINAL_WINDOW < t_release or not np.all(judged[final_window]):
        raise MeasureError(f"the search is not quiet in the {FINAL_WINDOW * 1e6:g} us before its last strobe")

    times = {}
    for name, value in signals.items():
        final = window_mean(time, value, stop - FINAL_WINDOW, stop)
        times[name] = settle_time(time, value, t_min, stop, final, judged)
    return max(times.values())


def search_figures(table):
    time = column(table, "time")
    vdd = column(table, "v(vdd)")
    supply = np.max(vdd)
    t_min = crossing_time(time, vdd, min(VDD_MIN, supply) - 1e-3)
    t_release = crossing_time(time, column(table, "v(rst_n)"), supply / 2)
    t_ready = crossing_time(time, column(table, "v(ready)"), supply / 2, after=t_release)

    return {
        "cycles": (t_ready - t_release) / PERIOD,
        "offset_uv": servo_offset(table) * 1e6,
        "startup_us": startup_time(table, t_min, t_release, t_ready, supply) * 1e6,
        "code": found_code(table, supply, time[-1]),
    }


def search_offset_figures(table):
    """The search on the first integrator alone, where the supply is up from
    the start and start-up is not judged."""
    time = column(table, "time")
    supply = np.max(column(table, "v(vdd)"))
    t_release = crossing_time(time, column(table, "v(rst_n)"), supply / 2)
    t_ready = crossing_time(time, column(table, "v(ready)"), supply / 2, after=t_release)
    return {
        "cycles": (t_ready - t_release) / PERIOD,
        "offset_uv": servo_offset(table) * 1e6,
        "code": found_code(table, supply, time[-1]),
    }


BENCHES = {
    "search": ("search.dat", search_figures, {"reset": RESET_WINDOW, "search": SEARCH_WINDOW}),
    "search_offset": ("search.dat", search_offset_figures, None),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    file_name, figures, windows = BENCHES[argv[0]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(read_table(os.path.join(folder, file_name)))
        if windows:
            values.update(cost_figures(folder, windows))
    except (MeasureError, OSError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
