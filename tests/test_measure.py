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
    rising = 1 - np.exp(-time / tau)
    falling = 1 + np.exp(-time / tau)
    # within 2 % of 1 after tau * ln(50)
    assert measure.settle_time(time, rising, 0.0, 100e-6, 1.0) == pytest.approx(tau * np.log(50), rel=1e-4)
    assert measure.settle_time(time, falling, 0.0, 100e-6, 1.0) == pytest.approx(tau * np.log(50), rel=1e-4)
    assert measure.settle_time(time, rising, 0.0, 100e-6, 1.0, tolerance=0.5) == pytest.approx(tau * np.log(2), rel=1e-4)
    assert measure.settle_time(time, rising, 5e-6, 100e-6, 1.0) == pytest.approx(tau * np.log(50) - 5e-6, rel=1e-4)
    assert measure.settle_time(time, np.ones_like(time), 0.0, 100e-6, 1.0) == 0.0


def test_settle_time_judges_only_the_samples_given():
    tau = 3e-6
    time = np.linspace(0, 100e-6, 20001)
    value = 1 - np.exp(-time / tau)
    # the band is entered at 11.7 us, inside an unjudged stretch
    judged = (time < 10e-6) | (time > 20e-6)
    assert measure.settle_time(time, value, 0.0, 100e-6, 1.0, judged) == pytest.approx(20e-6, abs=1e-8)
    # a spike outside the judged samples does not count
    spiked = np.where((time > 50e-6) & (time < 51e-6), 0.5, value)
    judged = (time <= 50e-6) | (time >= 51e-6)
    assert measure.settle_time(time, spiked, 0.0, 100e-6, 1.0, judged) == pytest.approx(tau * np.log(50), rel=1e-4)
    assert measure.settle_time(time, spiked, 0.0, 100e-6, 1.0) == pytest.approx(51e-6, abs=1e-8)


def test_settle_time_of_a_node_that_never_settles_is_the_whole_window():
    time = np.linspace(0, 100e-6, 20001)
    assert measure.settle_time(time, time / 100e-6, 10e-6, 90e-6, 1.0) == pytest.approx(80e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 10e-6, 90e-6, 1.0, judged=np.zeros_like(time, dtype=bool))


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

# the deck's timing at typical: VDD reaches 1.079 V at 17.98 us, RST_N rises
# at 68 us, SHORT falls 2.5 cycles later, and each 34-cycle step ends with a
# SAMPLE cycle and a SHORT cycle; READY rises at 307.5 us after the last
# SAMPLE cycle
T_MIN     = 20e-6 * 1.079 / 1.2
T_RELEASE = 68e-6
T_READY   = 307.5e-6
STROBES   = 102.5e-6 + 34e-6 * np.arange(7)
SHORTS    = 103.5e-6 + 34e-6 * np.arange(6)
T_FINAL   = STROBES[-1] - 0.5e-6

FAST = {"ib_op1": 1e-6, "ib_trim": 1.5e-6, "ib_op2": 2e-6, "cm1": 4e-6, "cm2": 3e-6}
LEVELS = {"ib_op1": 1.0e-6, "ib_trim": 1.1e-6, "ib_op2": 0.9e-6, "cm1": 0.59, "cm2": 0.6}


def settling(time, level, tau):
    return level * (1 - np.exp(-np.clip(time - T_MIN, 0, None) / tau))


def search_table(offset=100e-6, taus=None, servo_v1=0.002, servo_on=315e-6):
    time = np.arange(0, 324e-6, 10e-9)
    vdd = np.clip(time / 20e-6, 0, 1) * 1.2
    short = (time < T_RELEASE + 2.5e-6) | np.any(
        [(time >= start) & (time < start + 1e-6) for start in SHORTS], axis=0)
    sample = np.any([(time >= start) & (time < start + 1e-6) for start in STROBES], axis=0)
    table = {
        "time": time,
        "v(vdd)": vdd,
        "v(rst_n)": np.where(time > T_RELEASE, 1.2, 0.0),
        "v(ready)": np.where(time > T_READY, 1.2, 0.0),
        "v(short)": np.where(short, 1.2, 0.0),
        "v(sample)": np.where(sample, 1.2, 0.0),
        "v(servo)": np.clip((time - servo_on) / 1e-6, 0, 1),
        "v(xcore.vgp)": np.full_like(time, 0.4) - offset / 2,
        "v(xcore.vgn)": np.full_like(time, 0.4) + offset / 2,
    }
    taus = dict(FAST, **(taus or {}))
    signals = {name: settling(time, LEVELS[name], tau) for name, tau in taus.items()}
    for name, vector in measure.BRANCH_CURRENTS.items():
        table[vector] = signals[name]

    # The search's own activity, as the transistor run shows it: the first
    # opamp's common mode collapses in each SHORT cycle, overshoots after it
    # and sits 1 % high while V1 rails in the first step; the strobe and the
    # short kick the second opamp's outputs.
    after_short = np.zeros_like(time)
    for start in np.concatenate(([T_RELEASE + 1.5e-6], SHORTS)):
        since = time - start - 1e-6
        after_short += np.where(since >= 0, 0.06 * np.exp(-since / 1.5e-6), 0.0)
    railed = (time > 85e-6) & (time < STROBES[0])
    busy = (time > T_RELEASE) & (short | sample)
    cm1 = signals["cm1"] * (1 + after_short + 0.01 * railed - 0.3 * busy)
    cm2 = signals["cm2"] * (1 + 0.15 * np.sin(2 * np.pi * time / 0.2e-6) * busy)
    table["v(xcore.v1p)"] = cm1 + servo_v1 / 2
    table["v(xcore.v1n)"] = cm1 - servo_v1 / 2
    table["v(xcore.v2p)"] = table["v(xcore.v2n)"] = cm2
    code = 47
    for position in range(7):
        table[f"v(code{position})"] = np.full_like(time, 1.2 * ((code >> position) & 1))
    return table


def startup(tau, tolerance=0.02, window=8e-6):
    """Closed form: time after T_MIN at which level * (1 - exp(-t/tau))
    enters the band around its mean over the window up to the CLK falling
    edge before the last strobe."""
    late = T_FINAL - T_MIN
    final = 1 - tau / window * (np.exp(-(late - window) / tau) - np.exp(-late / tau))
    return tau * np.log(1 / (1 - (1 - tolerance) * final))


def test_search_figures_known_answers():
    figures = measure.search_figures(search_table())
    assert figures["cycles"] == pytest.approx(239.5, abs=0.05)
    assert figures["offset_uv"] == pytest.approx(100.0, rel=1e-3)
    assert figures["startup_us"] == pytest.approx(startup(4e-6) * 1e6, rel=1e-3)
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


def test_startup_takes_the_slowest_signal_in_either_order():
    first = measure.search_figures(search_table(taus={"ib_op1": 6e-6, "cm2": 9e-6}))["startup_us"]
    second = measure.search_figures(search_table(taus={"ib_op1": 9e-6, "cm2": 6e-6}))["startup_us"]
    assert first == pytest.approx(startup(9e-6) * 1e6, rel=1e-3)
    assert second == pytest.approx(first, rel=1e-6)


@pytest.mark.parametrize("name", ["ib_op1", "ib_trim", "ib_op2", "cm1", "cm2"])
def test_startup_fails_on_a_slow_node(name):
    # 30 us settles in 117 us and 60 us in 213 us, both after the release
    for tau in (30e-6, 60e-6):
        figure = measure.search_figures(search_table(taus={name: tau}))["startup_us"]
        assert figure == pytest.approx(startup(tau) * 1e6, rel=1e-3)
        assert figure > 50


def test_startup_of_two_slow_nodes_in_either_order():
    first = measure.search_figures(search_table(taus={"ib_trim": 30e-6, "cm1": 60e-6}))["startup_us"]
    second = measure.search_figures(search_table(taus={"ib_trim": 60e-6, "cm1": 30e-6}))["startup_us"]
    assert first == pytest.approx(startup(60e-6) * 1e6, rel=1e-3)
    assert second == pytest.approx(first, rel=1e-6)


def test_startup_leaves_the_search_activity_out():
    table = search_table()
    time = table["time"]
    t_release = measure.crossing_time(time, table["v(rst_n)"], 0.6)
    judged = measure.quiet_samples(time, table["v(short)"], table["v(sample)"], 0.6, t_release)
    assert judged[np.searchsorted(time, T_RELEASE - 1e-6)]
    assert not judged[np.searchsorted(time, SHORTS[2] + 0.5e-6)]
    assert not judged[np.searchsorted(time, SHORTS[2] + 8.5e-6)]
    assert judged[np.searchsorted(time, SHORTS[2] + 9.5e-6)]
    assert not judged[np.searchsorted(time, STROBES[3] + 0.5e-6)]
    # judged on every sample, the overshoot after the last short would count
    stop = T_FINAL
    cm1 = (table["v(xcore.v1p)"] + table["v(xcore.v1n)"]) / 2
    final = measure.window_mean(time, cm1, stop - 8e-6, stop)
    assert measure.settle_time(time, cm1, T_MIN, stop, final) > SHORTS[-1] - T_MIN


def test_startup_fails_without_a_watched_column():
    for name in list(measure.BRANCH_CURRENTS.values()) + ["v(xcore.v2n)", "v(short)", "v(sample)"]:
        table = search_table()
        del table[name]
        with pytest.raises(measure.MeasureError):
            measure.search_figures(table)


def test_startup_needs_a_strobe_with_a_quiet_stretch_before_it():
    table = search_table()
    table["v(sample)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.search_figures(table)
    table = search_table()
    late = table["time"] > T_FINAL - 5e-6
    table["v(short)"] = np.where(late & (table["time"] < T_FINAL - 4e-6), 1.2, table["v(short)"])
    with pytest.raises(measure.MeasureError):
        measure.search_figures(table)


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
