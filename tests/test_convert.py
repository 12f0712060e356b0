# ----------------------------------------------------------------------------
# test_convert.py    known answers for the conversion bench
# ----------------------------------------------------------------------------

import os
import re
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import convert  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-6

# ============================================================================
# Convert bench
# ============================================================================

def dac_state(time, pattern):
    """DAC state of a loop whose bit in cycle c is pattern[c]: the taps take
    the bit sampled before each rising CLK edge (n + 0.5 us) and switch
    between the grid points 10 and 20 ns after it."""
    cycle = np.floor((time - 0.515e-6) / PERIOD + 1e-9).astype(int)
    return [np.take(pattern, (cycle - tap) % len(pattern)) for tap in range(1, 5)]


def integrated_v1(time, state, balance, step, delay=0.0):
    """V1 of a first integrator that moves by step * (state - balance) a
    cycle, with the state delayed by `delay`, integrated exactly over the
    piecewise-linear state."""
    delayed = np.interp(time - delay, time, state)
    rate = step * (delayed - balance) / PERIOD
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (rate[1:] + rate[:-1]) / 2)])


def conversion_table(pattern, balance=0.26, step=-0.02, bumps=(0.3, -0.2), delay=20e-9, supply_ua=85.0):
    # clock and bit from the grid's index, so that every edge sits on the grid
    index = np.arange(42000)
    time = index * 10e-9
    clock = np.where(index % 100 < 50, 0.0, 1.2)
    clock[time < 20.5e-6] = 0.0
    t_ready = 307.6e-6
    # the bit of cycle n is valid from its falling edge to the next rising edge
    cycle = (index - 50) // 100
    bit = np.where(np.take(pattern, cycle % len(pattern)) > 0, 1.2, 0.0)
    taps = dac_state(time, pattern)
    state = sum(taps) / 4

    # a bump mid-cycle, alternately of each height, gone at every sampling instant
    phase = ((index - 47.5) % 100) / 100
    height = np.where(((index - 47.5) // 100) % 2 == 0, *bumps)
    bump = np.where((phase > 0.1) & (phase < 0.9), height * np.sin(np.pi * (phase - 0.1) / 0.8), 0.0)
    drift = integrated_v1(time, state, balance, step, delay)
    v1 = drift - np.interp(348e-6, time, drift) + bump

    table = {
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
    for (sink, source), tap in zip(convert.TAP_NODES, taps):
        table[f"v({sink})"] = np.where(tap > 0, 1.2, 0.0)
        table[f"v({source})"] = np.where(tap > 0, 0.0, 1.2)
    return table


PATTERN = [1, 1, 1, -1, 1, 1, -1, -1]


def test_conversion_figures_known_answers():
    figures = convert.conversion_figures(conversion_table(PATTERN))
    # the taps average 0.25 and V1 drifts by 64 * 0.02 * 0.01 V over the
    # window; 20 ns of a cycle's charge arrive in the next
    assert figures["mean"] == pytest.approx(0.26, abs=1e-9)
    assert figures["v1_step_v"] == pytest.approx(-0.02, rel=1e-9)
    assert figures["v1_lag_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["v1_fit_residual_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["sinc2_mean"] == pytest.approx(0.25, abs=0.02)
    assert figures["common_mode_v"] == pytest.approx(0.40)
    assert figures["idd_ua"] == pytest.approx(85.0)
    assert figures["v1_peak_v"] == pytest.approx(0.30, abs=0.02)
    assert figures["bits"] == convert.CONVERT
    # the bit switches four times in eight periods, and some tap every period
    assert figures["convert_instants_per_period"] == pytest.approx(1.5, abs=0.02)


def test_conversion_figures_in_the_other_sign():
    pattern = [-value for value in PATTERN]
    table = conversion_table(pattern, balance=-0.26, step=0.02, bumps=(-0.2, 0.3))
    figures = convert.conversion_figures(table)
    assert figures["mean"] == pytest.approx(-0.26, abs=1e-9)
    assert figures["v1_step_v"] == pytest.approx(0.02, rel=1e-9)
    assert figures["sinc2_mean"] == pytest.approx(-0.25, abs=0.02)
    assert figures["v1_peak_v"] == pytest.approx(0.30, abs=0.02)


def test_v1_peak_takes_either_sign():
    assert convert.conversion_figures(conversion_table(PATTERN, bumps=(0.2, -0.3)))["v1_peak_v"] == \
        pytest.approx(0.30, abs=0.02)
    assert convert.conversion_figures(conversion_table(PATTERN, bumps=(0.3, -0.2)))["v1_peak_v"] == \
        pytest.approx(0.30, abs=0.02)


def test_conversion_figures_need_every_tap():
    table = conversion_table(PATTERN)
    del table["v(xcore.xdac.source3)"]
    with pytest.raises(measure.MeasureError):
        convert.conversion_figures(table)


# ============================================================================
# Charge balance
# ============================================================================

def balance_record(balance, step, delay=0.0, pattern=PATTERN, cycles=64):
    """Time, DAC state, V1 and the edges of the cycles. The grid holds every
    edge, so that V1 is exact there."""
    edges = 0.475e-6 + PERIOD * np.arange(2, cycles + 3)
    time = np.union1d(np.arange(0, (cycles + 4) * PERIOD, 10e-9), edges)
    state = sum(dac_state(time, pattern)) / 4
    return time, state, integrated_v1(time, state, balance, step, delay), edges


@pytest.mark.parametrize("balance, step, delay", [
    (0.3, -0.28, 0.0), (0.2, -0.28, 0.0), (0.3, 0.28, 0.0), (-0.05, -0.14, 0.0),
    (0.3, -0.28, 20e-9), (0.2, -0.28, 50e-9), (0.3, 0.28, 20e-9)])
def test_charge_balance_known_answers(balance, step, delay):
    # the taps average 0.25 over the window, far enough from every balance
    # here that a swapped sign, a step or state off by 2, or a missing V1
    # term each lands at least 0.025 away; a delay of 20 ns moves 2 % of
    # each cycle's charge into the next
    time, state, v1, edges = balance_record(balance, step, delay)
    result = convert.charge_balance(time, state, v1, edges)
    assert result["mean"] == pytest.approx(balance, abs=1e-9)
    assert result["step"] == pytest.approx(step, rel=1e-9)
    assert result["lag"] == pytest.approx(delay / PERIOD, abs=1e-9)
    assert result["residual"] == pytest.approx(0.0, abs=1e-9)


def test_charge_balance_of_a_negative_stream():
    time, state, v1, edges = balance_record(-0.3, -0.28, 20e-9, pattern=[-value for value in PATTERN])
    assert convert.charge_balance(time, state, v1, edges)["mean"] == pytest.approx(-0.3, abs=1e-9)


def test_charge_balance_takes_the_window_alone():
    # the bridge moves the balance from 0.3 to 0.2 at the window's first
    # edge, 16 cycles in; the step is fitted over all 64
    time, state, v1, edges = balance_record(0.3, -0.28, 20e-9)
    v1 = v1 - 0.28 * 0.1 * np.maximum(0.0, time - edges[16]) / PERIOD
    assert convert.charge_balance(time, state, v1, edges, 16)["mean"] == pytest.approx(0.2, abs=1e-9)
    assert convert.charge_balance(time, state, v1, edges[16:])["mean"] == pytest.approx(0.2, abs=1e-9)


def test_charge_balance_through_a_tone():
    # 16 cycles of the pattern, then a tone in which every cycle's state is
    # 0 and only the earlier cycles tell the step
    pattern = PATTERN * 2 + [1, -1] * 40
    time, state, v1, edges = balance_record(0.004, -0.28, 20e-9, pattern=pattern)
    assert np.ptp(convert.interval_means(time, state, edges[18:])) == pytest.approx(0.0, abs=1e-12)
    assert convert.charge_balance(time, state, v1, edges, 18)["mean"] == pytest.approx(0.004, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        convert.charge_balance(time, state, v1, edges[18:])


def test_charge_balance_refuses_still_taps_and_a_dead_integrator():
    time, state, v1, edges = balance_record(0.3, -0.28, pattern=[1])
    with pytest.raises(measure.MeasureError):
        convert.charge_balance(time, state, v1, edges)
    time, state, v1, edges = balance_record(0.3, -0.28)
    with pytest.raises(measure.MeasureError):
        convert.charge_balance(time, state, np.zeros_like(v1), edges)
    # a state that alternates leaves the lag inseparable from the step
    alternating = np.where(np.floor((time - 0.515e-6) / PERIOD) % 2 == 0, 0.5, -0.5)
    with pytest.raises(measure.MeasureError):
        convert.charge_balance(time, alternating, integrated_v1(time, alternating, 0.3, -0.28), edges)


def test_charge_balance_refuses_a_window_outside_the_run():
    time, state, v1, edges = balance_record(0.3, -0.28)
    with pytest.raises(measure.MeasureError):
        convert.charge_balance(time, state, v1, edges + 10e-6)
    with pytest.raises(measure.MeasureError):
        convert.charge_balance(time, state, v1, edges[:3])
    with pytest.raises(measure.MeasureError):
        convert.charge_balance(time, state, v1, edges, len(edges) - 1)


def tap_table(levels, supply=1.08):
    """Switch gates of four taps, +1 sink high, -1 source high."""
    table = {"v(vdd)": np.full(3, supply)}
    for (sink, source), level in zip(convert.TAP_NODES, levels):
        table[f"v({sink})"] = np.full(3, supply if level > 0 else 0.0)
        table[f"v({source})"] = np.full(3, 0.0 if level > 0 else supply)
    return table


def test_tap_state_polarity_and_scale():
    assert convert.tap_state(tap_table([1, 1, 1, -1])) == pytest.approx(0.5)
    assert convert.tap_state(tap_table([-1, 1, 1, 1])) == pytest.approx(0.5)
    assert convert.tap_state(tap_table([-1, -1, -1, 1])) == pytest.approx(-0.5)
    assert convert.tap_state(tap_table([1, 1, 1, 1], supply=1.32)) == pytest.approx(1.0)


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
# Trim code
# ============================================================================

def deck_trim_code(deck):
    """The code that ngspice uses: the last .param trim_code of the deck."""
    values = re.findall(r"^\.param\s+trim_code\s*=\s*(\S+)", deck, re.MULTILINE)
    return float(values[-1])


def balance_trim_code(deck, vdd):
    sources = re.findall(r"^Vtrim(\d)\s+trim\d\s+0\s+(\S+)", deck, re.MULTILINE)
    levels = {int(bit): float(level) for bit, level in sources}
    assert sorted(levels) == [0, 1, 2, 3]
    return sum(round(levels[bit] / vdd) << bit for bit in levels)


def test_trim_code_from_the_environment():
    assert convert.trim_code({}) == 8
    assert convert.trim_code({"SIGNOFF_TRIM_CODE": "3.0"}) == 3
    assert convert.trim_code({"SIGNOFF_TRIM_CODE": "12"}) == 12
    for garbled in ("3.5", "16", "-1", "three", ""):
        with pytest.raises(measure.MeasureError):
            convert.trim_code({"SIGNOFF_TRIM_CODE": garbled})


def signoff_environment(monkeypatch, tmp_path, code):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    if code is None:
        monkeypatch.delenv("SIGNOFF_TRIM_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TRIM_CODE", code)
    decks = {}
    monkeypatch.setattr(convert, "run_ngspice", lambda folder, name, text: decks.setdefault(name, text))
    return decks


@pytest.mark.parametrize("asked, code", [("3.0", 3), (None, 8)])
def test_convert_builds_both_decks_at_the_asked_code(monkeypatch, tmp_path, asked, code):
    decks = signoff_environment(monkeypatch, tmp_path, asked)
    # no ngspice runs, so the bench stops at the missing table
    assert convert.main([]) == 1
    transient = decks["convert.sp"]
    assert deck_trim_code(transient) == code
    assert balance_trim_code(decks["balance.sp"], 1.08) == code


def test_agreement_runs_transistors_and_model_at_the_asked_code(monkeypatch, tmp_path):
    import agreement
    import model
    decks = signoff_environment(monkeypatch, tmp_path, "3.0")
    monkeypatch.setattr(measure, "read_table", lambda path: {})
    monkeypatch.setattr(convert, "conversion_figures", lambda table: {})
    asked = []

    def simulate_part(environment, folder, trim_code=None, **options):
        asked.append(trim_code)
        raise model.BenchError("no block runs here")

    monkeypatch.setattr(model, "simulate_part", simulate_part)
    assert agreement.main() == 1
    assert deck_trim_code(decks["convert.sp"]) == 3
    assert asked == [3]


def test_balance_deck_holds_vdd_over_three():
    deck = convert.balance_deck("h", "n", 1.08, 5)
    assert re.search(r"^Vcm\s+cm\s+0\s+0\.36$", deck, re.MULTILINE)
    assert balance_trim_code(deck, 1.08) == 5


def test_transient_saves_every_tap():
    deck, _ = convert.transient_deck("h", "n", 1.2)
    save = next(line for line in deck.splitlines() if line.startswith("save "))
    written = next(line for line in deck.splitlines() if line.startswith("wrdata "))
    for pair in convert.TAP_NODES:
        for node in pair:
            assert f"v({node})" in save.split() and f"v({node})" in written.split()


# ============================================================================
# Missing input
# ============================================================================


def test_convert_needs_the_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert convert.main([]) == 2
    signoff_environment(monkeypatch, tmp_path, "3.5")
    assert convert.main([]) == 2
