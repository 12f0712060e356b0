# ----------------------------------------------------------------------------
# sweep.py    recorded search sweeps: planted offsets and trim codes
# ----------------------------------------------------------------------------
"""Runs the start-up search bench over planted input offsets or bridge trim
codes through `signoff sim`, and writes the results as a reStructuredText
table.

    python3 benches/sweep.py search-offsets --out doc/search_offsets.rst
    python3 benches/sweep.py search-trim-codes --out doc/search_trim_codes.rst

The planted offset is a voltage source in series with the first opamp's
positive input in benches/search_offset.sp, which runs the first integrator
with its search partners and the logic, never in circuits/. The trim-code
sweep runs the whole-circuit search bench.
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK    = os.path.join(ROOT, "build", "sweeps")
OFFSETS = {
    "typical": [1.0, -1.0, 2.0, -2.0, 3.9, -3.9],
    "slow_cold": [3.9, -3.9],
    "fast_hot": [3.9, -3.9],
}

CONFIG = """\
include = "signoff/hutcal.limits.toml"
name    = "sweeps"

[library]
cells     = {cells}
schematic = "circuits/{{cell}}.spice"

[[cell]]
name   = "opamp1"
layout = "build/layout/opamp1.gds"

[[cell]]
name   = "trim_dac"
layout = "build/layout/trim_dac.gds"

[spice]
options = "reltol=1e-3"

[[bench]]
name    = "{bench}"
deck    = "build/sweeps/{bench}.sp"
post    = "python3 benches/measure.py {measure}"
minutes = 30
"""


REUSE = False


class SweepError(Exception):
    pass


# ============================================================================
# Planted copies
# ============================================================================

def library_cells():
    text = open(os.path.join(ROOT, "signoff", "hutcal.toml")).read()
    match = re.search(r"^cells\s*=\s*(\[[^\]]*\])", text, re.MULTILINE)
    if not match:
        raise SweepError("no [library] cells in signoff/hutcal.toml")
    return match.group(1)


def write_bench(bench, planted):
    measure = "search_offset" if planted else "search"
    os.makedirs(WORK, exist_ok=True)
    if planted:
        deck = open(os.path.join(ROOT, "benches", "search_offset.sp")).read()
    else:
        top = open(os.path.join(ROOT, "benches", "hutcal_top.inc")).read()
        deck = open(os.path.join(ROOT, "benches", "search.sp")).read()
        with open(os.path.join(WORK, f"{bench}_top.inc"), "w") as handle:
            handle.write(top)
        deck = deck.replace(".include benches/hutcal_top.inc", f".include build/sweeps/{bench}_top.inc")
    with open(os.path.join(WORK, f"{bench}.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(WORK, "sweeps.toml"), "w") as handle:
        handle.write(CONFIG.format(cells=library_cells(), bench=bench, measure=measure))


# ============================================================================
# Runs
# ============================================================================

def run(bench, corners, parameter, values, cores):
    """Runs every corner and value; returns the figures of each run, keyed by
    (corner, value), as the bench's measurement printed them."""
    out = os.path.join(WORK, f"out_{bench}_" + "_".join(corners))
    command = ["signoff", "sim", "build/sweeps/sweeps.toml", bench,
               "--corner", ",".join(corners), "--at", f"{parameter}={','.join(values)}",
               "-j", str(cores), "--out", os.path.relpath(out, ROOT)]
    if not REUSE:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
    figures = {}
    for corner in corners:
        for value in values:
            # signoff names a run folder by the value as a number (15 as 15.0)
            folder = os.path.join(out, "spec", bench, f"{corner}_{parameter}_{value}")
            if not os.path.isdir(folder) and re.fullmatch(r"-?\d+", value):
                folder = os.path.join(out, "spec", bench, f"{corner}_{parameter}_{float(value)}")
            path = os.path.join(folder, "post.log")
            found = {}
            if os.path.exists(path):
                found = dict(re.findall(r"^(\w+) = (\S+)$", open(path).read(), re.MULTILINE))
            if found:
                figures[corner, value] = {name: float(number) for name, number in found.items()}
            else:
                figures[corner, value] = {"failed": failure(folder)}
    return figures, " ".join(command[:-2])


def failure(folder):
    """What stopped a run that printed no figures, from its ngspice log."""
    log = os.path.join(folder, "run.log")
    if not os.path.exists(log):
        return "no run"
    text = open(log).read()
    for pattern in (r"Timestep too small; time = (\S+),", r"(Too many iterations without convergence)"):
        match = re.search(pattern, text)
        if match:
            if pattern.startswith("Timestep"):
                return f"ngspice stopped at {float(match.group(1).rstrip(',')) * 1e6:.1f} us (timestep too small)"
            return "ngspice: " + match.group(1).lower()
    return "ended without figures, before its search finished"


def pick(figures, corner, value, name):
    try:
        return figures[corner, value][name]
    except KeyError:
        raise SweepError(f"no {name} at {corner}, {value}") from None


# ============================================================================
# Reports
# ============================================================================

def header(title, command):
    stamp = datetime.date.today().isoformat()
    return [title, "=" * len(title), "",
            f"Generated by benches/sweep.py on {stamp}, with opamp1 and trim_dac from their extracted layouts and the other blocks from their schematics, by `{command}`.", ""]


def search_offsets(out, cores):
    write_bench("search_planted", planted=True)
    figures, commands = {}, []
    # the corners run side by side, each with one core a value
    with concurrent.futures.ThreadPoolExecutor(len(OFFSETS)) as pool:
        jobs = [pool.submit(run, "search_planted", [corner], "vplant",
                            [f"{offset}m" for offset in offsets], len(offsets))
                for corner, offsets in OFFSETS.items()]
        for job in jobs:
            found, command = job.result()
            figures.update(found)
            commands.append(command)
    rows, command = figures, "; ".join(commands)
    lines = header("Search against planted input offsets", command)
    lines += ["Each run plants an offset in series with the first opamp's positive input, runs the",
              "start-up search on the first integrator with its search partners and the logic",
              "(benches/search_offset.sp) and measures the residual in the conversion set-up with the",
              "search bench's servo. The slow_cold and fast_hot corners carry only the +-3.9 mV",
              "cases, which set the step and the range. The step is the",
              "code span between the +3.9 mV and -3.9 mV runs divided into their 7.8 mV, and the",
              "range is 64 steps either way. A run listed as ended without figures was stopped, or",
              "stopped itself without an ngspice message, before its search finished.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Planted (mV)", "     - Code", "     - Residual (uV)", "     - Cycles"]
    summary = []
    for corner, offsets in OFFSETS.items():
        codes = {}
        for offset in offsets:
            value = f"{offset}m"
            if "failed" in rows[corner, value]:
                lines += [f"   * - {corner}", f"     - {offset:+.1f}", "     - failed",
                          f"     - {rows[corner, value]['failed']}", "     - "]
                continue
            code = pick(rows, corner, value, "code")
            residual = pick(rows, corner, value, "offset_uv")
            cycles = pick(rows, corner, value, "cycles")
            codes[offset] = code
            lines += [f"   * - {corner}", f"     - {offset:+.1f}", f"     - {code:.0f}",
                      f"     - {residual:+.1f}", f"     - {cycles:.1f}"]
        if -3.9 in codes and 3.9 in codes and codes[-3.9] > codes[3.9]:
            step = 7.8e3 / (codes[-3.9] - codes[3.9])
            summary.append((corner, f"{step:.1f}", f"+-{64 * step / 1e3:.2f}"))
        else:
            summary.append((corner, "no result", "no result"))
    lines += ["", "The trim step and range found this way are listed below.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Step (uV)", "     - Range (mV)"]
    for corner, step, span in summary:
        lines += [f"   * - {corner}", f"     - {step}", f"     - {span}"]
    write(out, lines)


def search_trim_codes(out, cores):
    write_bench("search_trim", planted=False)
    rows, command = run("search_trim", ["fast_hot"], "trim_code", ["0", "15"], cores)
    lines = header("Search at the bridge's trim codes", command)
    lines += ["The search ties both opamp inputs to one Kelvin contact on the tap short, which",
              "carries the bridge's imbalance current. Codes 0 and 15 give the largest imbalance",
              "either way, so equal found codes show that the short puts no voltage between the inputs.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Trim code", "     - Found code", "     - Residual (uV)", "     - Cycles"]
    found = []
    for trim in ("0", "15"):
        if "failed" in rows["fast_hot", trim]:
            lines += [f"   * - {trim}", "     - failed", f"     - {rows['fast_hot', trim]['failed']}", "     - "]
            found.append(None)
            continue
        code = pick(rows, "fast_hot", trim, "code")
        found.append(code)
        lines += [f"   * - {trim}", f"     - {code:.0f}",
                  f"     - {pick(rows, 'fast_hot', trim, 'offset_uv'):+.1f}",
                  f"     - {pick(rows, 'fast_hot', trim, 'cycles'):.1f}"]
    if None in found:
        lines += ["", "At least one run gave no result, so the codes cannot be compared."]
    else:
        lines += ["", f"The found codes differ by {abs(found[0] - found[1]):.0f}."]
    write(out, lines)


def write(out, lines):
    with open(os.path.join(ROOT, out), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="recorded search sweeps")
    parser.add_argument("sweep", choices=["search-offsets", "search-trim-codes"])
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--cores", type=int, default=6)
    parser.add_argument("--reuse", action="store_true",
                        help="report the runs already in build/sweeps without running them again")
    args = parser.parse_args(argv)
    global REUSE
    REUSE = args.reuse
    try:
        if args.sweep == "search-offsets":
            search_offsets(args.out, args.cores)
        else:
            search_trim_codes(args.out, args.cores)
    except SweepError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
