# ----------------------------------------------------------------------------
# test_logic.py    figure parsing and a full run of the logic benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "tb"))
import run  # noqa: E402


# ============================================================================
# Parsing
# ============================================================================

LOG = """\
      36500.000 ns  code 1000000 after edge 36, expected 0000000
failures = 3
tb/search_logic_tb.sv:273: $finish called at 76877501000 (1ps)
"""


def test_known_answer():
    assert run.figure(LOG, "failures") == 3


def test_missing_line_fails():
    with pytest.raises(run.BenchError):
        run.figure(LOG, "unknown_outputs")


def test_repeated_line_fails():
    with pytest.raises(run.BenchError):
        run.figure(LOG + "failures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures=0", "failures = 2 of 9"])
def test_garbled_line_fails(line):
    with pytest.raises(run.BenchError):
        run.figure(f"{line}\n", "failures")


# ============================================================================
# Benches on the RTL
# ============================================================================

def test_benches_pass_on_the_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
