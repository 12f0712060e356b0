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
# Search bench
# ============================================================================

def search_table(offset=100e-6, settle_first=(4e-6, 9e-6)):
    time = np.arange(0, 350e-6, 20e-9)
    vdd = np.clip(time / 20e-6, 0, 1) * 1.2
    t_release, t_ready = 68e-6, 68e-6 + 232.5e-6
    table = {
        "time": time,
        "v(vdd)": vdd,
        "v(rst_n)": np.where(time > t_release, 1.2, 0.0),
        "v(ready)": np.where(time > t_ready, 1.2, 0.0),
        "v(xcore.vgp)": np.full_like(time, 0.4) - offset / 2,
        "v(xcore.vgn)": np.full_like(time, 0.4) + offset / 2,
    }
    t_min = 18e-6
    tau_a, tau_b = settle_first
    grow = lambda tau: 0.6 * (1 - np.exp(-np.clip(time - t_min, 0, None) / tau))
    table["v(xcore.ib_op1)"] = grow(tau_a)
    table["v(xcore.ib_trim)"] = grow(tau_b)
    table["v(xcore.ib_op2)"] = grow(1e-6)
    table["v(xcore.v1p)"] = table["v(xcore.v1n)"] = grow(1e-6)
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
    assert figures["cycles"] == pytest.approx(232.5, abs=0.05)
    assert figures["offset_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["startup_us"] == pytest.approx(settled(9e-6) * 1e6, rel=0.01)
    assert figures["code"] == 47


def test_search_offset_bench_needs_no_supply_ramp():
    table = search_table()
    table["v(vdd)"] = np.full_like(table["time"], 1.2)
    figures = measure.search_offset_figures(table)
    assert figures["cycles"] == pytest.approx(232.5, abs=0.05)
    assert figures["offset_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["code"] == 47
    with pytest.raises(measure.MeasureError):
        measure.search_figures(table)


def test_search_offset_sign_follows_the_inputs():
    assert measure.search_figures(search_table(offset=-80e-6))["offset_uv"] == pytest.approx(-80.0, rel=1e-3)


def test_search_startup_takes_the_slowest_signal_in_either_order():
    first = measure.search_figures(search_table(settle_first=(4e-6, 9e-6)))["startup_us"]
    second = measure.search_figures(search_table(settle_first=(9e-6, 4e-6)))["startup_us"]
    assert first == pytest.approx(second, rel=1e-6)
    assert first == pytest.approx(settled(9e-6) * 1e6, rel=0.01)


# ============================================================================
# Convert bench
# ============================================================================

def convert_table(pattern, bridge_ua=3.2, full_scale_ua=12.8, v1_peak=0.25):
    time = np.arange(0, 1110e-6, 50e-9)
    clock = np.where((time % PERIOD) >= 0.5e-6, 1.2, 0.0)
    t_ready = 300.2e-6
    cycle = np.floor((time - 0.5e-6) / PERIOD).astype(int)
    bit = np.where(np.take(pattern, cycle % len(pattern)) > 0, 1.2, 0.0)
    v1 = v1_peak * np.sin(2 * np.pi * time / 7.3e-6)
    return {
        "time": time,
        "v(clk)": clock,
        "v(bit)": bit,
        "v(ready)": np.where(time > t_ready, 1.2, 0.0),
        "v(xcore.v1p)": 0.6 + v1 / 2,
        "v(xcore.v1n)": 0.6 - v1 / 2,
        "i(vsup)": np.full_like(time, -85e-6),
        "i(vibm)": np.full_like(time, 1e-6),
        "i(vbrp)": np.full_like(time, bridge_ua / 2 * 1e-6),
        "i(vbrn)": np.full_like(time, -bridge_ua / 2 * 1e-6),
        "i(vdacp)": np.full_like(time, -full_scale_ua / 2 * 1e-6),
        "i(vdacn)": np.full_like(time, full_scale_ua / 2 * 1e-6),
    }


def test_convert_figures_known_answers():
    figures = measure.convert_figures(convert_table([1, 1, -1, 1, -1, -1, 1, -1]))
    assert figures["mean"] == pytest.approx(0.0, abs=2e-3)
    assert figures["expected_mean"] == pytest.approx(0.25)
    assert figures["mean_error_pct"] == pytest.approx(12.5, abs=0.1)
    assert figures["v1_peak_v"] == pytest.approx(0.25, rel=0.01)
    assert figures["idd_ua"] == pytest.approx(85.0)


def test_convert_error_sees_the_sign_of_the_bridge():
    matched = measure.convert_figures(convert_table([1, 1, 1, -1, 1, -1, -1, 1], bridge_ua=3.2))
    swapped = measure.convert_figures(convert_table([1, 1, 1, -1, 1, -1, -1, 1], bridge_ua=-3.2))
    assert matched["mean_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert swapped["mean_error_pct"] == pytest.approx(25.0, abs=0.1)


def test_convert_refuses_a_dead_reference():
    with pytest.raises(measure.MeasureError):
        measure.convert_figures(convert_table([1, -1], full_scale_ua=0.0))


# ============================================================================
# Missing and garbled input
# ============================================================================

def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["search"]) == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    (tmp_path / "convert.dat").write_text("time v(clk)\n0 0\n1e-6 garbage\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["convert"]) == 1


def test_table_without_a_needed_column_fails(tmp_path, monkeypatch):
    (tmp_path / "search.dat").write_text("time v(vdd)\n0 0\n1e-6 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["search"]) == 1


def test_unknown_bench_is_a_usage_error():
    assert measure.main(["noise"]) == 2
