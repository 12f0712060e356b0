# ----------------------------------------------------------------------------
# convert.py    whole-circuit conversion against the resistor balance
# ----------------------------------------------------------------------------
"""Command bench: the whole circuit with its logic through the supply ramp,
reset, search and conversion, then a short run of the same bridge and FIR-DAC
held at VDD/3 for the expected bitstream mean. Runs under signoff with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set, and
SIGNOFF_TRIM_CODE when a trim code is asked for, and prints its figures as
`name = value`.

    python3 benches/convert.py
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError, PERIOD  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

T_RAMP      = 20e-6
SETTLE      = 16
CONVERT     = 64
LAST_SEARCH = 240    # release to READY, cycles, with margin
COST_RESET  = (25, 65)
COST_SEARCH = (80, 300)
TRIM_CODE   = 8      # centre of the bridge's 4-bit trim
MIN_SPREAD  = 0.25   # least range of the cycles' tap means
MIN_STEP    = 0.01   # V1 step of one unit, V
MAX_REPEAT  = 0.95   # largest correlation of the cycle means with the held state's change
FIT_SKIP    = 4      # cycles after READY left out of the V1 step's fit

# Switching instants (architecture, section 5: at most 12 a period in
# conversion). Every core node that swings rail to rail in conversion, found
# from a conversion run that saved all nodes; the top-level bit is the
# comparator's output.
SWITCHING_NODES = (
    "bit xcore.ph1 xcore.ph1b xcore.ph2 xcore.strobe "
    "xcore.xclock.hi_n xcore.xclock.lo_n xcore.xclock.xgl.net2 xcore.xclock.xgl.net3 "
    "xcore.xclock.xgs.net1 "
    "xcore.xcmp.x1 xcore.xcmp.x2 xcore.xcmp.outa xcore.xcmp.outb xcore.xcmp.set "
    "xcore.xcmp.clr xcore.xcmp.q xcore.xcmp.qb "
    "xcore.c1p xcore.c1n xcore.c2p xcore.c2n xcore.c3p xcore.c3n"
).split() + [
    f"xcore.xdac.{name.format(tap)}" for tap in range(1, 5) for name in (
        "m{}a", "m{}b", "m{}f", "d{}", "d{}b", "s{}f", "p{}t", "n{}t", "sink{}", "source{}",
        "xg{}1.net1", "xg{}2.net1")]

# FIR-DAC switch gates, one pair a tap. sink{n} is high when the tap holds a 1
# (the bit high): it turns on the P side's r to vss and the N side's 2r to
# vdd. source{n} turns on the other pair. Both are in SWITCHING_NODES, so the
# transient saves them.
TAP_NODES = tuple((f"xcore.xdac.sink{tap}", f"xcore.xdac.source{tap}") for tap in range(1, 5))

# An instant opens at a crossing of VDD/2 and holds every crossing of any
# listed node within one fan-out-of-four delay of sg13g2_inv_1 at typical
# (45 to 48 ps), so gates that switch one after another count apart once
# they are more than that delay apart.
INSTANT_WINDOW = 50e-12


# ============================================================================
# Decks
# ============================================================================

def inline(path, root=ROOT):
    """Text of a project file with its project includes inlined and $ROOT
    replaced, so the deck runs from any folder."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match and not os.path.isabs(match.group(1)):
                lines.append(inline(os.path.join(root, match.group(1)), root))
            else:
                lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def release_time(vdd):
    """RST_N release in s, as benches/hutcal_top.inc computes it."""
    return math.ceil((T_RAMP * 1.08 / vdd + 50e-6) / 1e-6 - 1e-9) * 1e-6


def trim_code(environment=None):
    """Bridge trim code of the run: SIGNOFF_TRIM_CODE (signoff writes 3.0 for
    `--at trim_code=3`), or the centre code when it is not set."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_TRIM_CODE")
    if text is None:
        return TRIM_CODE
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TRIM_CODE {text!r} is not a number") from None
    if value != int(value) or not 0 <= value <= 15:
        raise MeasureError(f"SIGNOFF_TRIM_CODE {text!r} is not a code from 0 to 15")
    return int(value)


def transient_deck(header, netlist, vdd, code=TRIM_CODE):
    t_release = release_time(vdd)
    first_edge = round((t_release - T_RAMP) / 1e-6)
    t_stop = t_release + (LAST_SEARCH + SETTLE + CONVERT + 2) * PERIOD
    cost_convert = (round((t_release + (LAST_SEARCH + SETTLE) * PERIOD) * 1e6),
                    round((t_release + (LAST_SEARCH + SETTLE + CONVERT) * PERIOD) * 1e6))
    marks = [*COST_RESET, *COST_SEARCH, *cost_convert]
    nodes = ("v(vdd) v(clk) v(rst_n) v(ready) v(bit) v(xcore.vgp) v(xcore.vgn) "
             "v(xcore.v1p) v(xcore.v1n) i(vsup)")
    switching = " ".join(f"v({node})" for node in SWITCHING_NODES)
    control = ["set xtrtol=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"save {nodes} {switching}"]
    control += [f"stop when time = {mark}u" for mark in marks]
    control.append(f"tran 50n {t_stop * 1e6:.0f}u 0 200n")
    for mark in marks:
        control += [f'echo "cost mark {mark}"', "rusage tranpoints traniter", "resume"]
    control += ["show all : w > devices.txt", f"wrdata convert.dat {nodes} {switching}"]
    text = [
        "HUTCAL conversion: bitstream mean, supply current, first-integrator peak",
        f".include {header}",
        f".include {netlist}",
        inline(os.path.join(ROOT, "benches", "hutcal_top.inc")),
        # the include sets the centre code; ngspice keeps a name's last .param
        f".param trim_code = {code}",
        f".param n_clock = {first_edge + LAST_SEARCH + SETTLE + CONVERT + 4}",
        f".param t_guard = {{t_rel + {LAST_SEARCH - 4.5:g}u}}",
        f".param n_guard = {2 * (SETTLE + CONVERT + 8)}",
        # klu: the sparse LU took 45 % of the CPU with the default solver;
        # cshunt, 1 fF on every node as in the search bench, carries the
        # Newton runaway of design review D16 (doc/failures.rst, item 37)
        ".options klu convstep=1e3 convabsstep=1e3 cshunt=1e-15 rshunt=1e12 method=gear",
        ".control", *control, ".endc", ".end", "",
    ]
    return "\n".join(text), cost_convert


def balance_deck(header, netlist, vdd, code=TRIM_CODE):
    """Bridge and FIR-DAC with their outputs held at the design's VDD/3: the
    DAC filled with ones, then with zeros."""
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(4))
    return f"""HUTCAL balance of the bridge and FIR-DAC at VDD/3
.include {header}
.include {netlist}
Vdd     vdd   0     {vdd}
Vcm     cm    0     {vdd / 3:.9g}
{trims}
Vsearch search 0    0
Vbit    bit   0     pwl(0 {vdd} 5.9u {vdd} 6u 0)
Vph1    ph1   0     pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
Eph1b   ph1b  0     vdd ph1 1
Xbridge vdd 0 trim0 trim1 trim2 trim3 search brp brn  bridge
Vbrp    brp   cm    0
Vbrn    brn   cm    0
Xdac    vdd 0 ph1 ph1b bit search dacp dacn c1p c1n c2p c2n c3p c3n  fir_dac
Vdacp   dacp  cm    0
Vdacn   dacn  cm    0
.options klu cshunt=1e-16 rshunt=1e12 method=gear
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 10n 11.8u 0 50n
wrdata balance.dat i(vbrp) i(vbrn) i(vdacp) i(vdacn)
.endc
.end
"""


def run_ngspice(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    stops = re.findall(r"Timestep too small.*|[Ee]rror.*", text)
    if result.returncode != 0 or stops:
        raise MeasureError(f"{name}: {stops[0] if stops else f'ngspice exit {result.returncode}'}")
    return text


# ============================================================================
# Figures
# ============================================================================

def bit_times(time, clock, supply, after, count):
    """Sampling instants, 20 ns before each CLK rising edge after `after`: the
    comparator fired on the falling edge before and the FIR-DAC captures on
    the rising edge."""
    edges = []
    while len(edges) < count:
        edge = measure.crossing_time(time, clock, supply / 2, after=after)
        edges.append(edge)
        after = edge + PERIOD / 2
    return np.array(edges) - 20e-9


def conversion_figures(table, settle=SETTLE, cycles=CONVERT):
    time = measure.column(table, "time")
    clock = measure.column(table, "v(clk)")
    supply = float(np.max(measure.column(table, "v(vdd)")))
    t_ready = measure.crossing_time(time, measure.column(table, "v(ready)"), supply / 2)

    instants = bit_times(time, clock, supply, t_ready, settle + cycles + 1)
    samples = np.interp(instants[settle + 1:], time, measure.column(table, "v(bit)"))
    bits = np.where(samples > supply / 2, 1.0, -1.0)

    start, stop = instants[settle], instants[-1]
    inside = (time >= start) & (time <= stop)
    v1 = measure.column(table, "v(xcore.v1p)") - measure.column(table, "v(xcore.v1n)")
    balance = charge_balance(time, tap_state(table), v1, instants[FIT_SKIP:], settle - FIT_SKIP)
    common_mode = (measure.column(table, "v(xcore.vgp)") + measure.column(table, "v(xcore.vgn)")) / 2
    return {
        "mean": balance["mean"],
        "sinc2_mean": measure.sinc2_mean(bits),
        "v1_step_v": balance["step"],
        "v1_lag_pct": balance["lag"] * 100,
        "v1_fit_residual_mv": balance["residual"] * 1e3,
        "common_mode_v": measure.window_mean(time, common_mode, start, stop),
        "idd_ua": -measure.window_mean(time, measure.column(table, "i(vsup)"), start, stop) * 1e6,
        "v1_peak_v": float(np.max(np.abs(v1[inside]))),
        "bits": len(bits),
        "convert_instants_per_period": switching_instants(table, start, stop, supply),
    }


def tap_state(table):
    """FIR-DAC state from -1 (every tap 0) to +1 (every tap 1): the four taps'
    switch gates, sink minus source, over the local supply."""
    supply = measure.column(table, "v(vdd)")
    total = sum(measure.column(table, f"v({sink})") - measure.column(table, f"v({source})")
                for sink, source in TAP_NODES)
    return total / (len(TAP_NODES) * supply)


def interval_means(time, value, edges):
    """Mean of a piecewise-linear waveform over each interval between
    consecutive edges, integrated exactly."""
    if edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"cycles {edges[0]:g}..{edges[-1]:g} s lie outside the run or out of order")
    grid = np.union1d(time, edges)
    level = np.interp(grid, time, value)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)])
    return np.diff(area[np.searchsorted(grid, edges)]) / np.diff(edges)


def charge_balance(time, state, v1, edges, start=0):
    """First integrator's charge balance over the cycles from edges[start]
    on: the mean DAC state at which V1 would stay put. The V1 step is fitted
    over every cycle between edges.

    Some of a cycle's charge reaches C_int1 only after the next edge (1.2 %
    at typical, 1.8 % at 125 C). That charge in flight at an edge is
    lag * y, with y the state held just before the edge, so V1's change over
    cycle n is a + step * (x[n] + lag * (y[n] - y[n + 1])), with x the
    cycle's mean state and a the bridge's share. The balance over the window
    is its mean state minus V1's change across it over cycles * step, plus
    the change of the charge in flight between its ends. The fit reaches
    back before the window because a small input can hold the loop in a
    tone for tens of cycles, in which the state never changes and tells
    nothing of the step. Cycles are taken as equally long, which the clock
    source makes them."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 5 or not 0 <= start < len(edges) - 1:
        raise MeasureError(f"{len(edges) - 1} cycles and a window from cycle {start} make no charge balance")
    means = interval_means(time, state, edges)
    held = np.interp(edges, time, state)
    in_flight = held[:-1] - held[1:]
    levels = np.interp(edges, time, v1)
    changes = np.diff(levels)
    if np.ptp(means) < MIN_SPREAD:
        raise MeasureError(f"the FIR-DAC state spans {np.ptp(means):.3f}, too little to measure the V1 step")
    if np.ptp(in_flight) == 0 or abs(np.corrcoef(means, in_flight)[0, 1]) > MAX_REPEAT:
        raise MeasureError("the FIR-DAC state repeats from cycle to cycle, so its lag cannot be told apart")
    design = np.column_stack([np.ones_like(means), means, in_flight])
    (share, step, late), *_ = np.linalg.lstsq(design, changes, rcond=None)
    if abs(step) < MIN_STEP:
        raise MeasureError(f"the V1 step of one unit is {step:.4g} V, too small for a working integrator")
    residual = changes - design @ (share, step, late)
    cycles = len(means) - start
    drift = (levels[-1] - levels[start]) / (cycles * step)
    return {
        "mean": float(np.mean(means[start:]) - drift + late / step * (held[start] - held[-1]) / cycles),
        "step": float(step),
        "lag": float(late / step),
        "residual": float(np.sqrt(np.mean(residual ** 2))),
    }


def switching_instants(table, start, stop, supply, window=INSTANT_WINDOW):
    """Distinct switching instants a clock period between start and stop: the
    crossings of VDD/2 by every listed node, in time order, grouped into
    instants that each open at a crossing and last one window."""
    time = measure.column(table, "time")
    inside = (time >= start) & (time <= stop)
    crossings = np.concatenate([
        measure.crossing_times(time[inside], measure.column(table, f"v({node})")[inside], supply / 2)
        for node in SWITCHING_NODES])
    count, opened = 0, -math.inf
    for moment in np.sort(crossings):
        if moment - opened > window:
            count, opened = count + 1, moment
    return count / ((stop - start) / PERIOD)


def expected_mean(table):
    """Bitstream mean at which the bridge current and the FIR-DAC's average
    current cancel: the DAC is all ones over 4 to 5.9 us, all zeros over 10
    to 11.8 us."""
    time = measure.column(table, "time")

    def differential(prefix, start, stop):
        positive = measure.window_mean(time, measure.column(table, f"i(v{prefix}p)"), start, stop)
        negative = measure.window_mean(time, measure.column(table, f"i(v{prefix}n)"), start, stop)
        return positive - negative

    bridge = differential("br", 4e-6, 5.9e-6)
    ones = differential("dac", 4e-6, 5.9e-6)
    zeros = differential("dac", 10e-6, 11.8e-6)
    if abs(ones - zeros) < 1e-9:
        raise MeasureError(f"the FIR-DAC full scale {ones - zeros:g} A is too small")
    share = -(bridge + zeros) / (ones - zeros)
    return {"expected_mean": 2 * share - 1, "dac_span_ua": abs(ones - zeros) * 1e6}


# ============================================================================
# Bench
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        code = trim_code()
    except (KeyError, ValueError, MeasureError) as error:
        print(f"convert.py: needs the signoff environment ({error})", file=sys.stderr)
        return 2
    try:
        deck, cost_convert = transient_deck(header, netlist, vdd, code)
        run_ngspice(folder, "convert.sp", deck)
        run_ngspice(folder, "balance.sp", balance_deck(header, netlist, vdd, code))
        figures = {"trim_code": code}
        figures.update(conversion_figures(measure.read_table(os.path.join(folder, "convert.dat"))))
        figures.update(expected_mean(measure.read_table(os.path.join(folder, "balance.dat"))))
        figures["mean_error_pct"] = 100 * abs(figures["mean"] - figures["expected_mean"]) / 2
        figures["sinc2_error_pct"] = 100 * abs(figures["sinc2_mean"] - figures["expected_mean"]) / 2
        figures["common_mode_offset_mv"] = (figures["common_mode_v"] - vdd / 3) * 1e3
        figures.update(measure.cost_figures(folder, {
            "search": COST_SEARCH, "convert": cost_convert}, log="convert.log"))
    except (MeasureError, OSError) as error:
        print(f"convert.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
