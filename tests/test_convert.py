# ----------------------------------------------------------------------------
# test_convert.py    known answers for the conversion bench
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import convert  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-6

# ============================================================================
# Convert bench
# ============================================================================

def conversion_table(pattern, v1_peak=0.25, supply_ua=85.0):
    time = np.arange(0, 420e-6, 10e-9)
    clock = np.where((time % PERIOD) < 0.5e-6, 0.0, 1.2)
    clock[time < 20.5e-6] = 0.0
    t_ready = 307.6e-6
    # the bit of cycle n is valid from its falling edge to the next rising edge
    cycle = np.floor(time / PERIOD - 0.5).astype(int)
    bit = np.where(np.take(pattern, cycle % len(pattern)) > 0, 1.2, 0.0)
    v1 = v1_peak * np.sin(2 * np.pi * time / 7.3e-6)
    return {
        "time": time,
        "v(vdd)": np.full_like(time, 1.2),
        "v(clk)": clock,
        "v(bit)": bit,
        "v(ready)": np.where(time > t_ready, 1.2, 0.0),
        "v(xcore.v1p)": 0.6 + v1 / 2,
        "v(xcore.v1n)": 0.6 - v1 / 2,
        "v(xcore.vgp)": np.full_like(time, 0.41),
        "v(xcore.vgn)": np.full_like(time, 0.39),
        "i(vsup)": np.full_like(time, -supply_ua * 1e-6),
        **{f"v({node})": np.zeros_like(time) for node in convert.SWITCHING_NODES if node != "bit"},
    }


def test_conversion_figures_known_answers():
    figures = convert.conversion_figures(conversion_table([1, 1, 1, -1]))
    assert figures["mean"] == pytest.approx(0.5, abs=5e-3)
    assert figures["common_mode_v"] == pytest.approx(0.40)
    assert figures["idd_ua"] == pytest.approx(85.0)
    assert figures["v1_peak_v"] == pytest.approx(0.25, rel=0.01)
    assert figures["bits"] == convert.CONVERT
    # only the bit switches here, twice in four periods
    assert figures["convert_instants_per_period"] == pytest.approx(0.5, abs=0.02)
    assert convert.conversion_figures(conversion_table([-1, -1, -1, 1]))["mean"] == pytest.approx(-0.5, abs=5e-3)


def switching_table(events, periods=4):
    """Every listed node low, except those in `events`: node -> the times
    into each period at which it crosses VDD/2, alternately rising and
    falling, each crossing a 10 ps ramp."""
    corners = {0.0, periods * PERIOD}
    waves = {}
    for node, moments in events.items():
        points = [(0.0, 0.0)]
        level = 0.0
        for period in range(periods):
            for moment in moments:
                middle = period * PERIOD + moment
                points += [(middle - 5e-12, level), (middle + 5e-12, 1.2 - level)]
                level = 1.2 - level
        points.append((periods * PERIOD, level))
        corners.update(t for t, _ in points)
        waves[node] = points
    time = np.array(sorted(corners))
    table = {"time": time}
    for node in convert.SWITCHING_NODES:
        points = waves.get(node, [(0.0, 0.0), (periods * PERIOD, 0.0)])
        table[f"v({node})"] = np.interp(time, *zip(*points))
    return table


def test_switching_instants_group_one_gate_delay():
    # a crossing 20 ps after another is the same instant, 80 ps after it a new one
    table = switching_table({"xcore.ph1": [100e-9, 600e-9], "xcore.ph1b": [100.02e-9, 600.08e-9],
                             "xcore.xdac.d1": [300e-9, 800e-9]})
    assert convert.switching_instants(table, 0.0, 4 * PERIOD, 1.2) == pytest.approx(5)
    # a chain of six gates 60 ps apart counts six instants an edge, not one
    chain = {node: [100e-9 + 60e-12 * index, 600e-9 + 60e-12 * index]
             for index, node in enumerate(convert.SWITCHING_NODES[:6])}
    assert convert.switching_instants(switching_table(chain), 0.0, 4 * PERIOD, 1.2) == pytest.approx(12)


def balance_table(bridge_ua, ones_ua, zeros_ua):
    time = np.linspace(0, 11.8e-6, 1181)
    ones = time < 6e-6
    dac = np.where(ones, ones_ua, zeros_ua) * 1e-6
    return {
        "time": time,
        "i(vbrp)": np.full_like(time, bridge_ua / 2 * 1e-6),
        "i(vbrn)": np.full_like(time, -bridge_ua / 2 * 1e-6),
        "i(vdacp)": dac / 2,
        "i(vdacn)": -dac / 2,
    }


def test_expected_mean_balances_the_bridge_in_both_signs():
    # the DAC swings -6.4 to +6.4 uA, so a 3.2 uA bridge needs a mean of -0.5
    assert convert.expected_mean(balance_table(3.2, 6.4, -6.4))["expected_mean"] == pytest.approx(-0.5)
    assert convert.expected_mean(balance_table(-3.2, 6.4, -6.4))["expected_mean"] == pytest.approx(0.5)
    # an offset DAC moves the balance, it does not scale it
    assert convert.expected_mean(balance_table(0.0, 7.4, -5.4))["expected_mean"] == pytest.approx(-1 / 6.4)
    assert convert.expected_mean(balance_table(3.2, 6.4, -6.4))["dac_span_ua"] == pytest.approx(12.8)


def test_expected_mean_refuses_a_dead_dac():
    with pytest.raises(measure.MeasureError):
        convert.expected_mean(balance_table(3.2, 1.0, 1.0))


def test_release_time_follows_the_ramp():
    assert convert.release_time(1.2) == pytest.approx(68e-6)
    assert convert.release_time(1.08) == pytest.approx(70e-6)
    assert convert.release_time(1.32) == pytest.approx(67e-6)


def test_inline_resolves_project_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("R1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x\"]\n")
    (tmp_path / "outer.sp").write_text("* top\n.include inner.inc\n.include /abs/kept.lib\n")
    text = convert.inline(str(tmp_path / "outer.sp"), root=str(tmp_path))
    assert "R1 a b 1k" in text
    assert f'"{tmp_path}/x"' in text
    assert ".include /abs/kept.lib" in text


# ============================================================================
# Missing input
# ============================================================================


def test_convert_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert convert.main([]) == 2
