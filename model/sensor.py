# ----------------------------------------------------------------------------
# sensor.py    HUTCAL sensor model: mean, accuracy and resolution
# ----------------------------------------------------------------------------
"""The sensor from its block simulations. In conversion the loop balances
the currents into each virtual ground, so the share s of ones in the
bitstream obeys

    I_bridge - I_leak + s I_ones + (1 - s) I_zeros + G V1 / A0 = 0
    u = 2 s - 1

with every current differential (into vgp less into vgn) and taken at the
virtual-ground voltages that the opamp's own balance sets. The last term
moves the set-up's output V1 back to zero, where the discrete-time loop's
leak (the finite gain) takes over. The loop then turns u, plus the noise
current referred to the same nodes, into bits, and a sinc2 filter over
10,000 bits gives each 10 ms conversion.

Temperature is read from the mean m in two steps: a per-part first-order
fit maps m onto the nominal part's mean, and the fixed polynomial of the
nominal part gives temperature."""

import numpy as np

import loop
import nominal

PERIOD          = 1e-6
CONVERSION_BITS = 10_000
RECORD_BITS     = 1_000_000
WARM_UP_BITS    = 2_000
C_INT1_UNITS    = 6
POLY_DEGREE     = 4
RECORDS         = 8


# ============================================================================
# Balance
# ============================================================================

def differential(sweep, name):
    return sweep[f"i(v{name}p)"] - sweep[f"i(v{name}n)"]


def loop_input(sweep, gain, conductance):
    """u at each temperature of the conversion set-up, with V1 at zero."""
    output = sweep["v(v1p)"] - sweep["v(v1n)"]
    bridge = differential(sweep, "br")
    leak = differential(sweep, "leak")
    ones = differential(sweep, "one")
    zeros = differential(sweep, "zero")
    share = -(bridge - leak + zeros + conductance * output / gain) / (ones - zeros)
    return 2 * share - 1


def balance_offset(sweep, gain):
    """The opamp's input voltage at zero output, V in."""
    return (sweep["v(vgp)"] - sweep["v(vgn)"]) - (sweep["v(v1p)"] - sweep["v(v1n)"]) / gain


# ============================================================================
# Loop coefficients
# ============================================================================

def coefficients(span, unit_cap, gain, conductance, vdd):
    """First-stage gain a1 and leak a cycle. The step a1 follows the DAC's
    span over C_int1, against the design's 8 VDD / (3 r) on 45 pF; the
    leak is the node conductance over the opamp's gain, T G / (A0 C)."""
    capacitance = C_INT1_UNITS * unit_cap
    a1 = loop.A1 * (abs(span) / 2) / loop.full_scale_current(vdd) * (loop.C_INT1 / capacitance)
    leak = PERIOD * conductance / (gain * capacitance)
    return a1, leak


def converted_mean(u, a1, leak, bits=CONVERSION_BITS):
    """One sinc2 conversion of a constant input, after the loop has settled."""
    stream, _, _ = loop.simulate(u, WARM_UP_BITS + bits, a1=a1, leak=leak)
    return loop.sinc2_mean(stream[WARM_UP_BITS:])


# ============================================================================
# Accuracy
# ============================================================================

def first_order_fit(mean, reference):
    """offset and slope of reference ~ offset + slope * mean, least squares."""
    slope, offset = np.polyfit(mean, reference, 1)
    return offset, slope


def temperature_error(temperature, mean, constants=nominal):
    """Error in C at each temperature after the part's own first-order fit
    onto the nominal mean and the fixed polynomial."""
    reference = np.polyval(constants.MEAN_OF_TEMPERATURE, temperature)
    offset, slope = first_order_fit(mean, reference)
    return np.polyval(constants.TEMPERATURE_OF_MEAN, offset + slope * mean) - temperature


def nominal_polynomials(temperature, mean, degree=POLY_DEGREE):
    """The fixed polynomial, temperature from mean, and its inverse, from
    the nominal part."""
    return np.polyfit(mean, temperature, degree), np.polyfit(temperature, mean, degree)


def choose_trim(means, target=None):
    """The trim code whose 25 C mean lies nearest the nominal part's."""
    target = nominal.TARGET_MEAN if target is None else target
    return min(means, key=lambda code: abs(means[code] - target))


# ============================================================================
# Resolution
# ============================================================================

def noise_sequence(frequency, density, span, count, seed):
    """Input noise in units of u, one value a clock period. density is the
    noise current that .noise refers to the test source, which drives vgp
    and draws from vgn, so the differential current is twice it. Below
    the first and above the last frequency the end values hold."""
    spectrum = (2 * 2 * density / abs(span)) ** 2
    bins = np.fft.rfftfreq(count, PERIOD)
    shaped = np.exp(np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), np.log(spectrum)))
    shaped[0] = 0.0
    white = np.fft.rfft(np.random.default_rng(seed).standard_normal(count))
    return np.fft.irfft(white * np.sqrt(shaped / (2 * PERIOD)), count)


def conversions(u, a1, leak, bits=CONVERSION_BITS):
    """Consecutive sinc2 conversions of a record."""
    stream, _, _ = loop.simulate(u, len(u), a1=a1, leak=leak)
    stream = stream[WARM_UP_BITS:]
    count = len(stream) // bits
    return np.array([loop.sinc2_mean(stream[index * bits:(index + 1) * bits]) for index in range(count)])


def resolution(u0, sensitivity, a1, leak, frequency, density, span, seed=1, records=RECORDS,
               bits=CONVERSION_BITS):
    """rms of consecutive conversions of bits clock periods (10 ms) in K,
    for a mean u0 and a sensitivity du/dT in 1/K. Each 1 s record is taken
    about its own mean, and the records are pooled, which keeps the
    estimate within a few percent where one record of 100 conversions
    scatters by 7 %."""
    total = RECORD_BITS + WARM_UP_BITS
    deviations = []
    for record in range(records):
        u = u0 + noise_sequence(frequency, density, span, total, seed + record)
        results = conversions(u, a1, leak, bits)
        deviations.append(results - np.mean(results))
    deviations = np.concatenate(deviations)
    rms = np.sqrt(np.sum(deviations ** 2) / (len(deviations) - records))
    return float(rms / abs(sensitivity))
