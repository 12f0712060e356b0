# ----------------------------------------------------------------------------
# test_measure.py    known answers for the bench measurements
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

PERIOD = 1e-6


# ============================================================================
# Helpers
# ============================================================================

def test_crossing_time_rising_and_falling():
    time = np.linspace(0, 10e-6, 1001)
    ramp = np.where(time < 5e-6, time / 5e-6, 2 - time / 5e-6)
    assert measure.crossing_time(time, ramp, 0.5) == pytest.approx(2.5e-6, rel=1e-6)
    assert measure.crossing_time(time, ramp, 0.5, rising=False) == pytest.approx(7.5e-6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, ramp, 0.5, after=3e-6)


def test_window_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1e-3, 101)
    assert measure.window_mean(time, 3 * time / 1e-3, 0.2e-3, 0.6e-3) == pytest.approx(1.2, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5e-3, 2e-3)


def test_settle_time_of_an_exponential():
    tau = 3e-6
    time = np.linspace(0, 100e-6, 20001)
    value = 1 - np.exp(-time / tau)
    # within 2 % after tau * ln(50)
    assert measure.settle_time(time, value, 0.0, 100e-6) == pytest.approx(tau * np.log(50), rel=0.01)
    assert measure.settle_time(time, value, 0.0, 100e-6, tolerance=0.5) < tau


def test_sinc2_mean():
    assert measure.sinc2_mean(np.ones(800)) == pytest.approx(1.0)
    pattern = np.tile([1, 1, 1, -1], 200)
    assert measure.sinc2_mean(pattern) == pytest.approx(0.5, abs=2e-3)
    assert measure.sinc2_mean(-pattern) == pytest.approx(-0.5, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.sinc2_mean([1, -1])


# ============================================================================
# Simulation cost
# ============================================================================

LISTING = """\
 Resistor: Simple linear resistor
     device                    r1
      model                     R

 PSP103VA: A simulator independent device loaded with OSDI
     device   n.xm2.nsg13_lv_nmos   n.xm1.nsg13_lv_nmos   n.xm3.nsg13_lv_pmos
      model xm2:sg13g2_lv_nmos_ps xm1:sg13g2_lv_nmos_ps xm3:sg13g2_lv_pmos_ps
          w                 1e-06                 1e-06                 1e-06
     device   n.xm4.nsg13_lv_nmos
      model xm4:sg13g2_lv_nmos_ps
          w                 1e-06

 R3_CMC: A simulator independent device loaded with OSDI
     device     n.xr1.nr1     n.xr2.nr1
"""

LOG = """\
cost mark 25
Transient timepoints = 500

Transient iterations = 1500
cost mark 65
Transient timepoints = 2500

Transient iterations = 9500
"""


def test_psp_count_reads_every_row_of_its_section_only():
    assert measure.psp_device_count(LISTING) == 4
    with pytest.raises(measure.MeasureError):
        measure.psp_device_count(LISTING.replace("PSP103VA", "BSIM4"))


def test_state_cost_per_microsecond():
    marks = measure.cost_marks(LOG)
    assert marks == {25.0: (500, 1500), 65.0: (2500, 9500)}
    points, evaluations = measure.state_cost(marks, (25, 65), 640)
    assert points == pytest.approx(50.0)
    assert evaluations == pytest.approx(640 * 8000 / 40 / 1e6)
    with pytest.raises(measure.MeasureError):
        measure.state_cost(marks, (25, 80), 640)
    with pytest.raises(measure.MeasureError):
        measure.state_cost(marks, (65, 25), 640)


def test_cost_figures_fail_without_the_listing(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    with pytest.raises(OSError):
        measure.cost_figures(str(tmp_path), {"reset": (25, 65)})
    (tmp_path / "devices.txt").write_text(LISTING)
    figures = measure.cost_figures(str(tmp_path), {"reset": (25, 65)})
    assert figures["psp_devices"] == 4
    assert figures["reset_timepoints_per_us"] == pytest.approx(50.0)


# ============================================================================
# Search bench
# ============================================================================

def search_table(offset=100e-6, settle_first=(4e-6, 9e-6), servo_v1=0.002, servo_on=315e-6):
    time = np.arange(0, 324e-6, 20e-9)
    vdd = np.clip(time / 20e-6, 0, 1) * 1.2
    t_release, t_ready = 68e-6, 68e-6 + 239.5e-6
    table = {
        "time": time,
        "v(vdd)": vdd,
        "v(rst_n)": np.where(time > t_release, 1.2, 0.0),
        "v(ready)": np.where(time > t_ready, 1.2, 0.0),
        "v(servo)": np.clip((time - servo_on) / 1e-6, 0, 1),
        "v(xcore.vgp)": np.full_like(time, 0.4) - offset / 2,
        "v(xcore.vgn)": np.full_like(time, 0.4) + offset / 2,
    }
    t_min = 18e-6
    tau_a, tau_b = settle_first
    grow = lambda tau: 0.6 * (1 - np.exp(-np.clip(time - t_min, 0, None) / tau))
    table["v(xcore.ib_op1)"] = grow(tau_a)
    table["v(xcore.ib_trim)"] = grow(tau_b)
    table["v(xcore.ib_op2)"] = grow(1e-6)
    table["v(xcore.v1p)"] = grow(1e-6) + servo_v1 / 2
    table["v(xcore.v1n)"] = grow(1e-6) - servo_v1 / 2
    table["v(xcore.v2p)"] = table["v(xcore.v2n)"] = grow(1e-6)
    code = 47
    for position in range(7):
        table[f"v(code{position})"] = np.full_like(time, 1.2 * ((code >> position) & 1))
    return table


def settled(tau, window=50e-6, tolerance=0.02):
    """Time for 1 - exp(-t/tau) to enter the band around its value at the end
    of the window."""
    final = 1 - np.exp(-window / tau)
    return tau * np.log(1 / (1 - (1 - tolerance) * final))


def test_search_figures_known_answers():
    figures = measure.search_figures(search_table())
    assert figures["cycles"] == pytest.approx(239.5, abs=0.05)
    assert figures["offset_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["startup_us"] == pytest.approx(settled(9e-6) * 1e6, rel=0.01)
    assert figures["code"] == 47


def test_search_offset_bench_needs_no_supply_ramp():
    table = search_table()
    table["v(vdd)"] = np.full_like(table["time"], 1.2)
    figures = measure.search_offset_figures(table)
    assert figures["cycles"] == pytest.approx(239.5, abs=0.05)
    assert figures["offset_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["code"] == 47
    with pytest.raises(measure.MeasureError):
        measure.search_figures(table)


def test_search_offset_sign_follows_the_inputs():
    assert measure.search_figures(search_table(offset=-80e-6))["offset_uv"] == pytest.approx(-80.0, rel=1e-3)


def test_search_offset_refuses_a_servo_that_did_not_hold():
    with pytest.raises(measure.MeasureError):
        measure.search_figures(search_table(servo_v1=0.2))
    with pytest.raises(measure.MeasureError):
        measure.search_figures(search_table(servo_on=320e-6))


def test_search_startup_takes_the_slowest_signal_in_either_order():
    first = measure.search_figures(search_table(settle_first=(4e-6, 9e-6)))["startup_us"]
    second = measure.search_figures(search_table(settle_first=(9e-6, 4e-6)))["startup_us"]
    assert first == pytest.approx(second, rel=1e-6)
    assert first == pytest.approx(settled(9e-6) * 1e6, rel=0.01)


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["search"]) == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "search.dat").write_text("time v(vdd)\n0 0\n1e-6 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["search"]) == 1


def test_table_without_a_needed_column_fails(tmp_path, monkeypatch):
    (tmp_path / "search.dat").write_text("time v(vdd)\n0 0\n1e-6 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["search"]) == 1


def test_unknown_bench_is_a_usage_error():
    assert measure.main(["noise"]) == 2
