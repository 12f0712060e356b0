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
nominal part gives temperature. The fit is the least-squares line over the
sweep, or the line through two calibration temperatures.

Resolution is the expected rms of consecutive conversions about the mean
of a 1 s record, computed from the noise spectrum as

    var = N / (N - 1) * integral S(f) |H(f)|^2 (1 - |D(f)|^2) df

with S the one-sided spectrum of u, H the sinc2 response of one conversion
and D the mean of N = 100 conversions."""

import numpy as np

import loop
import nominal

PERIOD             = 1e-6
CONVERSION_BITS    = 10_000
RECORD_BITS        = 1_000_000
RECORD_CONVERSIONS = RECORD_BITS // CONVERSION_BITS
WARM_UP_BITS       = 2_000
C_INT1_UNITS       = 6
POLY_DEGREE        = 4
RECORDS            = 2        # seeded records of the check
FLICKER_DECADE     = 10.0     # span above the lowest frequency for its slope
DENSE_LIMIT        = 20e3     # exact response below, its ripple average above
DENSE_POINTS       = 32       # a hertz, against the record kernel's 1 Hz nulls
LOW_DECADES        = 8        # below the lowest frequency, then in closed form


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


def two_point_fit(temperature, mean, reference, points):
    """offset and slope of the line through the part's means at the two
    calibration temperatures, onto the nominal mean there."""
    indices = []
    for point in points:
        match = np.flatnonzero(np.isclose(temperature, point))
        if len(match) != 1:
            raise ValueError(f"calibration temperature {point} is not a point of the sweep")
        indices.append(int(match[0]))
    low, high = indices
    if low == high:
        raise ValueError("a two-point calibration needs two temperatures")
    slope = (reference[high] - reference[low]) / (mean[high] - mean[low])
    return reference[low] - slope * mean[low], slope


def temperature_error(temperature, mean, constants=nominal, calibration=None, points=None):
    """Error in C at each temperature after the part's first-order fit onto
    the nominal mean and the fixed polynomial. The fit comes from the
    calibration curve (the part's own mean unless given), as the least-
    squares line or, with points, the line through two temperatures."""
    calibration = mean if calibration is None else calibration
    reference = np.polyval(constants.MEAN_OF_TEMPERATURE, temperature)
    if points is None:
        offset, slope = first_order_fit(calibration, reference)
    else:
        offset, slope = two_point_fit(temperature, calibration, reference, points)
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
    spectrum = input_spectrum(density, span)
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


def check_resolution(u0, sensitivity, a1, leak, frequency, density, span, seed=1, records=RECORDS,
                     bits=CONVERSION_BITS):
    """rms of consecutive conversions of bits clock periods (10 ms) in K
    from seeded runs of the loop with synthesised noise, for a mean u0 and
    a sensitivity du/dT in 1/K. Each 1 s record is taken about its own
    mean, and the records are pooled. One record of 100 conversions
    scatters by about 7 %, so this only checks the expected value."""
    total = RECORD_BITS + WARM_UP_BITS
    deviations = []
    for record in range(records):
        u = u0 + noise_sequence(frequency, density, span, total, seed + record)
        results = conversions(u, a1, leak, bits)
        deviations.append(results - np.mean(results))
    deviations = np.concatenate(deviations)
    rms = np.sqrt(np.sum(deviations ** 2) / (len(deviations) - records))
    return float(rms / abs(sensitivity))


def input_spectrum(density, span):
    """One-sided spectrum of u in 1/Hz from the test source's density: the
    differential current is twice it, and half the span is one unit of u."""
    return (2 * 2 * np.asarray(density, dtype=float) / abs(span)) ** 2


def dirichlet(angle, count):
    """|sum of count unit phasors| / count, for phase steps of 2 angle."""
    angle = np.asarray(angle, dtype=float)
    small = np.abs(np.sin(angle)) < 1e-12
    ratio = np.sin(count * angle) / (count * np.where(small, 1.0, np.sin(angle)))
    return np.where(small, 1.0, np.abs(ratio))


def conversion_response(frequency, bits=CONVERSION_BITS):
    """|H(f)|^2 of one sinc2 conversion. The triangle of loop.sinc2_weights
    is two boxcars of bits / 2 convolved, so H is the boxcar's response
    squared."""
    return dirichlet(np.pi * np.asarray(frequency) * PERIOD, bits // 2) ** 4


def record_mean_response(frequency, count=RECORD_CONVERSIONS, bits=CONVERSION_BITS):
    """|D(f)|^2 of the mean of count conversions, bits periods apart."""
    return dirichlet(np.pi * np.asarray(frequency) * bits * PERIOD, count) ** 2


def low_frequency_slope(frequency, spectrum, span=FLICKER_DECADE):
    """Slope of log S against log f over the first span of the spectrum."""
    band = frequency <= frequency[0] * span * (1 + 1e-9)
    if np.count_nonzero(band) < 2:
        raise ValueError("the spectrum has fewer than two points in its lowest decade")
    return float(np.polyfit(np.log(frequency[band]), np.log(spectrum[band]), 1)[0])


def expected_variance(frequency, spectrum, count=RECORD_CONVERSIONS, bits=CONVERSION_BITS):
    """Expected variance of consecutive conversions about the mean of a
    record, from the one-sided spectrum S of u (1/Hz) given at frequency
    and interpolated in log-log, its last value held up to half the
    clock. Below the lowest frequency S continues at
    its own slope down to 10^-8 of it and in closed form beyond, where H is
    1 and 1 - |D|^2 is (pi f tau)^2 (N^2 - 1) / 3 (tau = bits periods).
    Above DENSE_LIMIT, H and D are replaced by their averages over their
    ripples (3/8 of the boxcar's peak to the fourth, and 1 - 1/N)."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or frequency.shape != spectrum.shape:
        raise ValueError("the spectrum needs matching frequency and density vectors")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(~np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise ValueError("the spectrum needs rising positive frequencies and positive values")
    nyquist = 0.5 / PERIOD
    if frequency[-1] < DENSE_LIMIT:
        raise ValueError(f"the spectrum ends at {frequency[-1]:g} Hz, below {DENSE_LIMIT:g} Hz")

    slope = low_frequency_slope(frequency, spectrum)
    if slope <= -3:
        raise ValueError(f"a slope of {slope:.2f} at the lowest frequency does not converge")
    lowest, floor = frequency[0], spectrum[0]
    tau = bits * PERIOD
    near_zero = (np.pi * tau) ** 2 * (count ** 2 - 1) / 3

    def shaped(points):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(spectrum)))

    def weight(points):
        return conversion_response(points, bits) * (1 - record_mean_response(points, count, bits))

    # below the lowest frequency
    start = lowest * 10.0 ** -LOW_DECADES
    low = np.geomspace(start, lowest, 200 * LOW_DECADES + 1)
    total = np.trapezoid(floor * (low / lowest) ** slope * weight(low), low)
    total += floor * near_zero * start ** (slope + 3) / ((slope + 3) * lowest ** slope)

    # every ripple resolved
    limit = min(DENSE_LIMIT, nyquist)
    dense = np.linspace(lowest, limit, int(np.ceil((limit - lowest) * DENSE_POINTS)) + 1)
    total += np.trapezoid(shaped(dense) * weight(dense), dense)

    # ripple averages
    if limit < nyquist:
        high = np.geomspace(limit, nyquist, 2001)
        envelope = 3 / 8 / ((bits // 2) * np.sin(np.pi * high * PERIOD)) ** 4
        total += np.trapezoid(shaped(high) * envelope * (1 - 1 / count), high)
    return count / (count - 1) * total


def quantisation_variance(u0, a1, leak, count=RECORD_CONVERSIONS, bits=CONVERSION_BITS):
    """Variance about the record mean of the noiseless loop's conversions of
    a constant input, u^2."""
    stream, _, _ = loop.simulate(u0, WARM_UP_BITS + count * bits, a1=a1, leak=leak)
    stream = stream[WARM_UP_BITS:]
    results = np.array([loop.sinc2_mean(stream[index * bits:(index + 1) * bits]) for index in range(count)])
    return float(np.sum((results - np.mean(results)) ** 2) / (count - 1))


def resolution(sensitivity, frequency, density, span, quantisation=0.0, bits=CONVERSION_BITS):
    """Expected rms of consecutive conversions of bits clock periods about
    the mean of a 1 s record, in K, for a sensitivity du/dT in 1/K;
    quantisation is the loop's own variance in u^2, added as uncorrelated."""
    variance = expected_variance(frequency, input_spectrum(density, span), RECORD_BITS // bits, bits)
    return float(np.sqrt(variance + quantisation) / abs(sensitivity))
