from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ulua import prototype

HOLD_VECTORS = ("hold_p", "hold_n", "ov")
READ_DELAY = 80e-9
# the next stage's own sample: its voltage as out_valid falls, before its switch lets go
# of its channel charge, which a plain transmission gate turns into about 1 % of gain
AT_FALLING_EDGE = -1e-9
HARMONICS = (2, 3, 4, 5)


class MeasurementError(ValueError):
    pass


def _column_name(name):
    # wrdata writes v(node) for a node voltage and the bare name for a let vector
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, vectors=HOLD_VECTORS, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by "time" and each requested vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = [_column_name(name) for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: header does not start with time: {lines[0].strip()!r}")
    missing = [name for name in vectors if _column_name(name) not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    table = np.array(rows)
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasurementError(f"{path}:{row + 2}: non-finite {header[column]}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")

    columns = {"time": time}
    for name in vectors:
        columns[name] = table[:, header.index(_column_name(name))]
    return columns


def logic_high(level):
    """High level of a logic waveform, the median of the samples above mid-swing."""
    level = np.asarray(level, dtype=float)
    middle = (level.max() + level.min()) / 2
    return float(np.median(level[level > middle])) if level.max() > level.min() else float(level.max())


def falling_edges(time, level, threshold):
    """Times at which level falls through threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    index = np.flatnonzero((level[:-1] >= threshold) & (level[1:] < threshold))
    fraction = (level[index] - threshold) / (level[index] - level[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, level, threshold):
    return falling_edges(time, -np.asarray(level, dtype=float), -threshold)


def check_slots(time, level, tick, start, stop, ticks=16):
    """Raise unless out_valid rises once and falls once every slot of `ticks` ticks from start to stop.

    Each spacing must be within a quarter tick of the slot, and neither end of the window may
    lie more than a slot from its nearest edge."""
    threshold = logic_high(level) / 2
    slot = ticks * tick
    for kind, edges in (("rises", rising_edges(time, level, threshold)),
                        ("falls", falling_edges(time, level, threshold))):
        inside = edges[(edges >= start) & (edges <= stop)]
        spacing = np.diff(inside) / tick
        if (len(inside) < 2 or inside[0] - start > slot + tick / 4 or stop - inside[-1] > slot + tick / 4
                or np.any(np.abs(spacing - ticks) > 0.25)):
            found = ", ".join(f"{value:.2f}" for value in spacing) or "no spacing"
            raise MeasurementError(f"out_valid {kind} {len(inside)} times from {start * 1e6:.4g} to "
                                   f"{stop * 1e6:.4g} us, {found} ticks apart, not every {ticks}")


def mean_current(time, current, start, stop):
    """Mean of a supply current over a window, by the trapezoid rule."""
    inside = (time >= start) & (time <= stop)
    if time[-1] < stop or inside.sum() < 100:
        raise MeasurementError(f"the record does not cover {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    mean = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    if not np.isfinite(mean) or mean <= 0:
        raise MeasurementError(f"supply current {mean} is not a positive draw")
    return float(mean)


@dataclass
class HeldSamples:
    edge: np.ndarray
    value: np.ndarray


def held_samples(columns, vdd=None, delay=READ_DELAY, positive="hold_p", negative="hold_n",
                 valid="ov"):
    """Differential held value hold_p - hold_n read at each falling edge of ov plus delay.

    The edge is taken where ov falls through vdd/2. vdd defaults to the high level of
    ov in the record. An edge whose read instant lies past the end of the record is
    left out.
    """
    time = columns["time"]
    ov = columns[valid]
    if vdd is None:
        vdd = logic_high(ov)
    if not (np.isfinite(vdd) and vdd > 0) or ov.max() < 0.9 * vdd or ov.min() > 0.1 * vdd:
        raise MeasurementError(f"{valid} does not switch between 0 and {vdd:g} V")

    edge = falling_edges(time, ov, vdd / 2)
    edge = edge[edge + delay <= time[-1]]
    if not len(edge):
        raise MeasurementError(f"no falling edge of {valid} with a read instant inside the record")
    difference = columns[positive] - columns[negative]
    return HeldSamples(edge, np.interp(edge + delay, time, difference))


@dataclass
class ToneFit:
    frequency: float
    dc: float
    amplitude: float
    phase: float
    harmonics: dict
    image: float
    residual_rms: float
    samples: int


def _window(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasurementError("time and value differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("non-finite held sample")
    window = np.ones(len(time), dtype=bool)
    if start is not None:
        window &= time >= start
    if stop is not None:
        window &= time <= stop
    return time[window], value[window]


def _solve(time, value, tones, nyquist=None):
    """DC, a cosine and sine of each tone, and a cosine at the Nyquist rate if one is given,
    fitted jointly by least squares."""
    for tone in tones:
        if not np.isfinite(tone) or tone <= 0:
            raise MeasurementError(f"tone frequency {tone} is not positive")
    columns = [np.ones_like(time)]
    for tone in tones:
        columns += [np.cos(2 * np.pi * tone * time), np.sin(2 * np.pi * tone * time)]
    if nyquist is not None:
        columns.append(np.cos(2 * np.pi * nyquist * time))
    design = np.stack(columns, axis=1)
    if len(time) <= design.shape[1]:
        raise MeasurementError(f"{len(time)} samples in the window, more than {design.shape[1]} needed")
    solution, _, rank, _ = np.linalg.lstsq(design, value, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError("the window cannot separate the fitted tones")
    residual = value - design @ solution
    return solution, float(np.sqrt(np.mean(residual ** 2)))


def fit_tone(time, value, frequency, harmonics=HARMONICS, image=True, start=None, stop=None,
             output_rate=prototype.OUTPUT_RATE):
    """Least-squares fit of DC, the tone, its harmonics and its first image, all jointly.

    The window is start <= time <= stop. Nothing assumes a whole number of periods,
    so a window that covers part of a period is fitted as it stands. Amplitudes are
    peak values, the phase is that of a cosine at time zero.
    """
    time, value = _window(time, value, start, stop)
    tones = [frequency] + [order * frequency for order in harmonics]
    if image:
        tones.append(prototype.image_frequency(frequency, output_rate))
    solution, residual_rms = _solve(time, value, tones)

    cosine, sine = solution[1::2], solution[2::2]
    amplitude = np.hypot(cosine, sine)
    return ToneFit(
        frequency=frequency,
        dc=float(solution[0]),
        amplitude=float(amplitude[0]),
        phase=float(np.arctan2(-sine[0], cosine[0])),
        harmonics={order: float(a) for order, a in zip(harmonics, amplitude[1:])},
        image=float(amplitude[-1]) if image else float("nan"),
        residual_rms=residual_rms,
        samples=len(time),
    )


def fit_tones(time, value, frequencies, start=None, stop=None, output_rate=prototype.OUTPUT_RATE):
    """Peak amplitudes of several tones fitted jointly over the window, in the given order.

    The held output of the four polyphase filters carries each tone f at f, a quarter of the
    output rate less and plus f, and half the rate less f, and the polyphase offsets at DC, a
    quarter and half the rate, so all of them are fitted. Over a tenth of a 5 kHz period an
    unfitted image of a 50 kHz tone (-36.5 dB) moved the 5 kHz gain by 0.24 dB."""
    if len(set(frequencies)) != len(frequencies):
        raise MeasurementError(f"the tones {frequencies} are not distinct")
    time, value = _window(time, value, start, stop)
    quarter, half = output_rate / 4, output_rate / 2
    tones = [quarter]
    for frequency in frequencies:
        tones += [frequency, quarter - frequency, quarter + frequency, half - frequency]
    solution, _ = _solve(time, value, tones, nyquist=half)
    amplitude = np.hypot(solution[1:-1:2], solution[2:-1:2])
    return [float(amplitude[1 + 4 * index]) for index in range(len(frequencies))]


def _positive(value, what):
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{what} {value} is not a positive amplitude")
    return value


def gain_db(amplitude_out, amplitude_in, frequency, output_rate=prototype.OUTPUT_RATE):
    """Gain against the prototype, 20 log10(A_out / (A_in |H(f)| / 4)), from peak amplitudes."""
    _positive(amplitude_out, "output amplitude")
    _positive(amplitude_in, "input amplitude")
    ideal = amplitude_in * prototype.normalised_gain(frequency, output_rate=output_rate)
    return float(20 * np.log10(amplitude_out / ideal))


def image_dbc(fit):
    return float(20 * np.log10(_positive(fit.image, "image amplitude")
                               / _positive(fit.amplitude, "tone amplitude")))


def thd_dbc(fit):
    if sorted(fit.harmonics) != list(HARMONICS):
        raise MeasurementError(f"THD needs harmonics {HARMONICS}, the fit has {sorted(fit.harmonics)}")
    total = np.sqrt(sum(a ** 2 for a in fit.harmonics.values()))
    return float(20 * np.log10(_positive(total, "harmonic sum") / _positive(fit.amplitude, "tone amplitude")))


def worst_settling_pct(end, final, step):
    """Worst settling error in percent of the step, max of |end - final| / |step|."""
    end, final, step = (np.asarray(array, dtype=float).ravel() for array in (end, final, step))
    if not (len(end) == len(final) == len(step)):
        raise MeasurementError("end, final and step differ in length")
    if not len(end):
        raise MeasurementError("no settling values")
    if not (np.all(np.isfinite(end)) and np.all(np.isfinite(final)) and np.all(np.isfinite(step))):
        raise MeasurementError("non-finite settling value")
    if np.any(step == 0):
        raise MeasurementError("zero step")
    return float(100 * np.max(np.abs(end - final) / np.abs(step)))
