import numpy as np

TAPS = np.array([-3, -3, 2, 16, 35, 49, 49, 35, 16, 2, -3, -3])
C_FEEDBACK = 48
C_UNIT = 40e-15

INTERPOLATION = 4
OUTPUT_RATE = 2e6
INPUT_RATE = OUTPUT_RATE / INTERPOLATION

PASSBAND_EDGE = 50e3
STOPBAND_EDGE = 450e3
RIPPLE_LIMIT_DB = 0.1
ATTENUATION_LIMIT_DB = 35.0


def response(frequency, taps=TAPS, c_feedback=C_FEEDBACK, output_rate=OUTPUT_RATE):
    """Complex H(f) of the tap set at the output rate, in units of the feedback capacitor."""
    frequency = np.asarray(frequency, dtype=float)
    delay = np.arange(len(taps))
    phase = -2j * np.pi * np.multiply.outer(frequency, delay) / output_rate
    return np.exp(phase) @ (np.asarray(taps, dtype=float) / c_feedback)


def normalised_gain(frequency, taps=TAPS, c_feedback=C_FEEDBACK, output_rate=OUTPUT_RATE):
    """|H(f)| / 4, the output amplitude for a unit input amplitude."""
    return np.abs(response(frequency, taps, c_feedback, output_rate)) / INTERPOLATION


def normalised_gain_db(frequency, taps=TAPS, c_feedback=C_FEEDBACK):
    return 20 * np.log10(normalised_gain(frequency, taps, c_feedback))


def ripple_db(taps=TAPS, c_feedback=C_FEEDBACK, edge=PASSBAND_EDGE, points=2001):
    """Peak-to-peak passband variation from DC to the edge."""
    gain_db = normalised_gain_db(np.linspace(0.0, edge, points), taps, c_feedback)
    return float(gain_db.max() - gain_db.min())


def attenuation_db(taps=TAPS, c_feedback=C_FEEDBACK, start=STOPBAND_EDGE,
                   stop=OUTPUT_RATE / 2, points=5501):
    """Worst (smallest) attenuation from start to stop."""
    gain_db = normalised_gain_db(np.linspace(start, stop, points), taps, c_feedback)
    return float(-gain_db.max())


def image_frequency(frequency, output_rate=OUTPUT_RATE):
    return output_rate / INTERPOLATION - frequency


def image_db(frequency, taps=TAPS, c_feedback=C_FEEDBACK):
    """First image of a tone at f against a unit input, 20 log10(|H(500 kHz - f)| / 4)."""
    return float(normalised_gain_db(image_frequency(frequency), taps, c_feedback))


def image_dbc(frequency, taps=TAPS, c_feedback=C_FEEDBACK):
    """First image of a tone at f against the tone itself."""
    image = normalised_gain(image_frequency(frequency), taps, c_feedback)
    tone = normalised_gain(frequency, taps, c_feedback)
    return float(20 * np.log10(image / tone))


def polyphase_gains(taps=TAPS, c_feedback=C_FEEDBACK):
    """DC gain of each polyphase component m, sum over i of h(m + 4i) / K."""
    taps = np.asarray(taps, dtype=float)
    return np.array([taps[m::INTERPOLATION].sum() / c_feedback for m in range(INTERPOLATION)])


def interpolate(x, taps=TAPS, c_feedback=C_FEEDBACK):
    """Direct-form interpolator, y[4p + m] = sum over i of h(m + 4i) x[p - i] / K."""
    x = np.asarray(x, dtype=float)
    upsampled = np.zeros(len(x) * INTERPOLATION)
    upsampled[::INTERPOLATION] = x
    return np.convolve(upsampled, np.asarray(taps, dtype=float) / c_feedback)[:len(upsampled)]


def is_symmetric(taps=TAPS):
    taps = np.asarray(taps)
    return bool(np.array_equal(taps, taps[::-1]))


def _half_amplitude(half, frequency):
    # zero-phase amplitude of a symmetric 12-tap set from its first half
    centre = (2 * half.shape[-1] - 1) / 2
    delay = np.arange(half.shape[-1])
    kernel = 2 * np.cos(2 * np.pi * np.multiply.outer(centre - delay, frequency) / OUTPUT_RATE)
    return half @ kernel


def search(c_feedback=C_FEEDBACK, lowest=-16, highest=None, ripple_limit=RIPPLE_LIMIT_DB,
           attenuation_limit=ATTENUATION_LIMIT_DB):
    """Every symmetric integer twelve-tap set with each polyphase sum equal to c_feedback
    that meets the ripple and attenuation limits.

    With h(n) = h(11 - n) the four polyphase sums reduce to two, h0 + h3 + h4 = K and
    h1 + h2 + h5 = K, so h0..h3 are free and h4, h5 follow. Every tap is searched from
    lowest to highest (c_feedback - lowest unless given).
    """
    if highest is None:
        highest = c_feedback - lowest
    span = np.arange(lowest, highest + 1)
    passband = np.linspace(0.0, PASSBAND_EDGE, 201)
    stopband = np.linspace(STOPBAND_EDGE, OUTPUT_RATE / 2, 1101)
    coarse = np.array([PASSBAND_EDGE, STOPBAND_EDGE, 475e3, 525e3, 550e3, 600e3, 1e6])

    dc_amplitude = 4.0 * c_feedback
    stop_bound = dc_amplitude * 10 ** (-attenuation_limit / 20)
    pass_bound = dc_amplitude * 10 ** (-ripple_limit / 20)

    h2, h3 = (grid.ravel() for grid in np.meshgrid(span, span, indexing="ij"))
    found = []
    for h0 in span:
        for h1 in span:
            h4 = c_feedback - h0 - h3
            h5 = c_feedback - h1 - h2
            keep = (h4 >= lowest) & (h4 <= highest) & (h5 >= lowest) & (h5 <= highest)
            half = np.stack([np.full(keep.sum(), h0), np.full(keep.sum(), h1),
                             h2[keep], h3[keep], h4[keep], h5[keep]], axis=1).astype(float)
            if not len(half):
                continue

            # cheap screen on a few frequencies, then the full grids
            amplitude = _half_amplitude(half, coarse)
            screen = (amplitude[:, 0] >= pass_bound) & (np.abs(amplitude[:, 1:]) <= stop_bound).all(axis=1)
            half = half[screen]
            if not len(half):
                continue

            in_band = _half_amplitude(half, passband)
            out_band = np.abs(_half_amplitude(half, stopband))
            ripple = 20 * np.log10(in_band.max(axis=1) / np.abs(in_band).min(axis=1))
            passing = (ripple <= ripple_limit) & (out_band.max(axis=1) <= stop_bound) \
                & (in_band.min(axis=1) > 0)
            for row in half[passing].astype(int):
                taps = np.concatenate([row, row[::-1]])
                if ripple_db(taps, c_feedback) <= ripple_limit \
                        and attenuation_db(taps, c_feedback) >= attenuation_limit:
                    found.append(taps)
    return found
