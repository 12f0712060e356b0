# ----------------------------------------------------------------------------
# loop.py    discrete-time loop of the modulator and its capacitor ratios
# ----------------------------------------------------------------------------
"""Discrete-time model of the HUTCAL loop at the clock rate.

The comparator decides y[k] at CLK rising. The FIR delay line captures it
half a period later, so during the first half of each period the first
integrator still sees the old taps. The second integrator samples x1[k] and
carries the compensation FIR of the taps d1, d2, d3 (weights 3:2:1):

    x1[k+1] = x1[k] + a1 * (u - (fir_old + fir_new) / 2)
    x2[k+1] = sum(a2 * x1[0..k]) - c * (3 y[k] + 2 y[k-1] + y[k-2]) / 4
    y[k+1]  = sign(k1 x1[k+1] + k2 x2[k+1])

The last term is c * (y - FIR) accumulated, written as a plain FIR so that
capacitors from the taps straight into the virtual grounds make it.
"""

import argparse
import sys

import numpy as np
from scipy.signal import welch

# ============================================================================
# Coefficients and circuit constants
# ============================================================================

A1, A2, K1, K2, C_COMP = 1.0 / 3.0, 0.25, 1.0, 0.25, 1.0

C_INT1  = 45e-12     # first integrating capacitor, a side
R_UNIT  = 250e3      # FIR-DAC unit r (2r to VDD, r to VSS)
PERIOD  = 1e-6       # clock period
K2_SUM  = 1.0        # comparator sum: V1 + K2_SUM * V2, equal capacitors
TAPS    = 4

# fast_hot (1.32 V, rppd and MIM at bcs): the first stage's step I_FS*T/C_int1
# is 1.33x nominal, the compensation charge, which follows VDD alone, 1.1x
FAST_STEP = 1.33
FAST_VDD  = 1.1


def full_scale_current(vdd, r_unit=R_UNIT):
    """Differential FIR-DAC full scale, 8 VDD / (3 r)."""
    return 8.0 * vdd / (3.0 * r_unit)


# ============================================================================
# Loop
# ============================================================================

def simulate(u, cycles, a1=A1, a2=A2, k1=K1, k2=K2, c=C_COMP, leak=0.0):
    """Bitstream (+-1) and both integrator states for the input u, a constant
    or one value a cycle. leak is the first integrator's loss a cycle from
    the opamp's finite gain."""
    inputs = np.broadcast_to(np.asarray(u, dtype=float), (cycles,)).tolist()
    bits = np.zeros(cycles)
    x1_trace = np.zeros(cycles)
    x2_trace = np.zeros(cycles)
    x1 = integral2 = x2 = 0.0
    taps = [0.0] * TAPS
    for k in range(cycles):
        y = 1.0 if k1 * x1 + k2 * x2 >= 0 else -1.0
        fir_old = sum(taps) / TAPS
        taps = [y] + taps[:-1]
        fir_new = sum(taps) / TAPS
        integral2 += a2 * x1
        x1 += a1 * (inputs[k] - 0.5 * (fir_old + fir_new)) - leak * x1
        x2 = integral2 - c * (3 * taps[0] + 2 * taps[1] + taps[2]) / 4
        bits[k], x1_trace[k], x2_trace[k] = y, x1, x2
    return bits, x1_trace, x2_trace


def sinc2_weights(length):
    """Normalised sinc-squared (triangular) weights over length samples."""
    half = length // 2
    weights = np.concatenate([np.arange(1.0, half + 1), np.arange(half - 1.0, 0, -1)])
    return weights / weights.sum()


def sinc2_mean(bits):
    weights = sinc2_weights(len(bits))
    return float(np.dot(bits[-len(weights):], weights))


def shaping_slope(u=0.1234, cycles=1 << 18):
    """Slope of the quantisation noise in dB/decade, from 0.05 % to 0.5 % of
    the clock, well below the corner of the noise transfer."""
    bits, _, _ = simulate(u, cycles)
    freq, power = welch(bits[4096:] - u, nperseg=1 << 15, window="blackmanharris")
    band = (freq > 5e-4) & (freq < 5e-3)
    return np.polyfit(np.log10(freq[band]), 10 * np.log10(power[band]), 1)[0]


def spread_margin(scales=(0.7, 0.85, 1.0, 1.2, 1.4), u=0.65, cycles=6000):
    """Worst sinc2 error when the first-stage gain a1 moves with the spread
    of r times C_int1 and of the supply."""
    worst = 0.0
    for scale in scales:
        for sign in (-1, 1):
            bits, _, _ = simulate(sign * u, cycles, a1=A1 * scale)
            worst = max(worst, abs(sinc2_mean(bits[1000:]) - sign * u))
    return worst


# ============================================================================
# Report
# ============================================================================

def report(vdd=1.2, inputs=tuple(np.linspace(-0.7, 0.7, 29)), cycles=6000):
    step1 = full_scale_current(vdd) * PERIOD / C_INT1
    scale1 = step1 / A1                  # volts of V1 per unit of x1
    scale2 = K2 * scale1 / K2_SUM         # volts of V2 per unit of x2

    worst_error = 0.0
    peak1 = peak2 = 0.0
    for u in inputs:
        bits, x1, x2 = simulate(u, cycles)
        worst_error = max(worst_error, abs(sinc2_mean(bits[1000:]) - u))
        peak1 = max(peak1, np.max(np.abs(x1[1000:])))
        peak2 = max(peak2, np.max(np.abs(x2[1000:])))
    slope = shaping_slope()
    spread_error = spread_margin()

    peak_fast = 0.0
    for u in inputs:
        _, x1, _ = simulate(u, cycles, a1=A1 * FAST_STEP / FAST_VDD)
        peak_fast = max(peak_fast, np.max(np.abs(x1[1000:])))

    ratios = {
        "C_S2/C_int2": A2 * scale2 / scale1,
        "C_c1/C_int2": 0.75 * C_COMP * scale2 / vdd,
        "C_c2/C_int2": 0.50 * C_COMP * scale2 / vdd,
        "C_c3/C_int2": 0.25 * C_COMP * scale2 / vdd,
        "C_sum2/C_sum1": K2_SUM,
    }

    print(f"a1 = {A1:.3f}  a2 = {A2}  k1 = {K1}  k2 = {K2}  c = {C_COMP}")
    print(f"vdd                 = {vdd:.2f} V")
    print(f"full scale          = {full_scale_current(vdd) * 1e6:.2f} uA")
    print(f"first stage step    = {step1:.3f} V a cycle at full scale")
    print(f"v1 peak             = {peak1 * scale1:.3f} V differential ({peak1 / A1:.2f} of the step)")
    print(f"v1 peak, fast_hot a1 = {peak_fast * scale1 * FAST_VDD:.3f} V differential at 1.32 V")
    print(f"v2 peak             = {peak2 * scale2:.3f} V differential")
    print(f"worst sinc2 error   = {worst_error:.1e} of full scale")
    print(f"noise shaping       = {slope:.1f} dB/decade")
    print(f"a1 x0.7 to x1.4     = {spread_error:.1e} worst sinc2 error at +-0.65")
    for name, value in ratios.items():
        print(f"{name:<19} = {value:.4f}")
    return max(worst_error, spread_error), slope, peak1 / A1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)
    worst_error, slope, peak = report(args.vdd)
    if worst_error > 1e-3 or slope < 35 or peak > 1.1:
        print("loop check failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
