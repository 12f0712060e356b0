#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py    search logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL  = os.path.join(ROOT, "rtl", "search_logic.sv")

BENCHES = [
    ("search_logic_tb", "failures"),
    ("reset_tb",        "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(log, name):
    """The count N of the one line `name = N` in a bench log."""
    lines = [line.strip() for line in log.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines start with {name}, expected one")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled figure line: {lines[0]!r}")
    return int(match.group(1))


def simulate(bench, folder):
    """Compiles and runs one bench in folder and returns its log."""
    program = os.path.join(folder, bench + ".vvp")
    log_path = os.path.join(folder, bench + ".log")
    source = os.path.join(ROOT, "tb", bench + ".sv")

    compiled = subprocess.run(["iverilog", "-g2012", "-o", program, RTL, source],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        with open(log_path, "w") as handle:
            handle.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"{bench} did not compile, see {log_path}")

    run = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True)
    with open(log_path, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{bench} stopped with status {run.returncode}, see {log_path}")
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb")
    os.makedirs(folder, exist_ok=True)

    lines = []
    try:
        for bench, name in BENCHES:
            lines.append(f"{name} = {figure(simulate(bench, folder), name)}")
    except (BenchError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
