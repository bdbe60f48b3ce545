import math
import numbers
import operator
from dataclasses import dataclass

GAIN_CODE_NOMINAL = 16
GAIN_CODE_MAX = 31
OFFSET_CODE_MAX = 15
OFFSET_SIGN = 0b10000

C_FIXED_UNITS = 44.0
UNITS_PER_GAIN_CODE = 0.25
C_OFFSET_UNITS = 1.0
V_TRIM = 0.024

GAIN_LIMITS = (0.9, 1.1)
OFFSET_LIMIT = 0.015


class TrimError(ValueError):
    pass


def c_feedback(gain_code):
    """Accumulator feedback capacitor in 40 fF units, 44 units plus 10 fF a code."""
    return C_FIXED_UNITS + UNITS_PER_GAIN_CODE * gain_code


def gain_at(gain_code, gain, from_code=GAIN_CODE_NOMINAL):
    """Gain at gain_code of a part that reads gain at from_code."""
    return gain * c_feedback(from_code) / c_feedback(gain_code)


def gain_step(gain_code):
    """Relative gain change of one code near gain_code."""
    return UNITS_PER_GAIN_CODE / c_feedback(gain_code)


def offset_step(gain_code, v_trim=V_TRIM):
    """Differential output change of one offset code, 2 C_unit (vtrim_p - vtrim_n) / c_feedback."""
    return 2 * C_OFFSET_UNITS * v_trim / c_feedback(gain_code)


def encode_gain_code(code):
    """gain_trim[4:0] is offset binary, so the pin value is the code itself (16 nominal)."""
    code = operator.index(code)
    if not 0 <= code <= GAIN_CODE_MAX:
        raise TrimError(f"gain code {code} outside 0..{GAIN_CODE_MAX}")
    return code


def decode_gain_code(pins):
    return encode_gain_code(pins)


def encode_offset_code(code):
    """offset_trim[4:0] is sign and magnitude, bit 4 set for a negative correction."""
    code = operator.index(code)
    if not -OFFSET_CODE_MAX <= code <= OFFSET_CODE_MAX:
        raise TrimError(f"offset code {code} outside -{OFFSET_CODE_MAX}..{OFFSET_CODE_MAX}")
    return (OFFSET_SIGN if code < 0 else 0) | abs(code)


def decode_offset_code(pins):
    pins = operator.index(pins)
    if not 0 <= pins <= 0b11111:
        raise TrimError(f"offset pins {pins} are not a 5-bit value")
    magnitude = pins & OFFSET_CODE_MAX
    return -magnitude if pins & OFFSET_SIGN else magnitude


@dataclass
class Reading:
    gain: float
    offset: float


def read_pair(readings, v_dc):
    """Gain and offset from one pair of swapped-sign DC inputs, (y_plus, y_minus) in volts.

    y is the differential held output out_p - out_n.
    """
    if readings is None:
        raise TrimError("no reading")
    try:
        values = list(readings)
    except TypeError:
        raise TrimError(f"reading {readings!r} is not a pair of numbers") from None
    if len(values) != 2:
        raise TrimError(f"reading has {len(values)} values, a pair (y_plus, y_minus) is needed")
    if not all(isinstance(value, numbers.Real) and not isinstance(value, bool) for value in values):
        raise TrimError(f"reading {values!r} is not a pair of numbers")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise TrimError(f"reading {values} is not finite")
    y_plus, y_minus = values
    return Reading(gain=(y_plus - y_minus) / (2 * v_dc), offset=(y_plus + y_minus) / 2)


def check_reading(reading):
    low, high = GAIN_LIMITS
    if not low <= reading.gain <= high:
        raise TrimError(f"gain {reading.gain:.4g} outside {low}..{high}, check polarity, order and units")
    if abs(reading.offset) > OFFSET_LIMIT:
        raise TrimError(f"offset {reading.offset * 1e3:.4g} mV outside +/-{OFFSET_LIMIT * 1e3:g} mV, "
                        "check units")
    return reading


def gain_code_for(reading, from_code=GAIN_CODE_NOMINAL):
    """Nearest code to unity gain, c_feedback(c) = gain c_feedback(from_code)."""
    exact = (reading.gain * c_feedback(from_code) - C_FIXED_UNITS) / UNITS_PER_GAIN_CODE
    return min(max(round(exact), 0), GAIN_CODE_MAX)


def offset_code_for(reading, gain_code, from_gain_code=GAIN_CODE_NOMINAL, from_offset_code=0,
                    v_trim=V_TRIM):
    """Offset code at the trimmed feedback capacitor.

    The untrimmed offset scales with the gain when the gain code moves, and so does the step.
    """
    untrimmed = reading.offset - from_offset_code * offset_step(from_gain_code, v_trim)
    moved = untrimmed * c_feedback(from_gain_code) / c_feedback(gain_code)
    exact = -moved / offset_step(gain_code, v_trim)
    return min(max(round(exact), -OFFSET_CODE_MAX), OFFSET_CODE_MAX)


@dataclass
class TrimResult:
    gain_code: int
    offset_code: int
    gain_pins: int
    offset_pins: int
    before: Reading
    after: Reading
    gain_residual: float
    offset_residual: float
    gain_tolerance: float
    offset_tolerance: float
    accepted: bool


def trim(measure, write, v_dc, gain_code=GAIN_CODE_NOMINAL, offset_code=0, v_trim=V_TRIM):
    """Production trim from one pair of swapped-sign DC readings.

    measure(gain_pins, offset_pins) returns (y_plus, y_minus) in volts for inputs +v_dc
    and -v_dc with those pin values applied. write(gain_pins, offset_pins) programs the
    part. The part is measured again after the write and accepted only when the gain is
    within one gain step of unity and the offset within one offset step of zero.
    """
    if not (isinstance(v_dc, numbers.Real) and not isinstance(v_dc, bool)
            and math.isfinite(v_dc) and v_dc > 0):
        raise TrimError(f"input level {v_dc!r} is not a positive voltage")
    start_pins = encode_gain_code(gain_code), encode_offset_code(offset_code)

    # gain first, then the offset at the trimmed feedback capacitor
    before = check_reading(read_pair(measure(*start_pins), v_dc))
    new_gain_code = gain_code_for(before, gain_code)
    new_offset_code = offset_code_for(before, new_gain_code, gain_code, offset_code, v_trim)

    pins = encode_gain_code(new_gain_code), encode_offset_code(new_offset_code)
    write(*pins)

    # verify as written
    after = read_pair(measure(*pins), v_dc)
    gain_tolerance = gain_step(new_gain_code)
    offset_tolerance = offset_step(new_gain_code, v_trim)
    gain_residual = after.gain - 1.0
    offset_residual = after.offset
    accepted = abs(gain_residual) <= gain_tolerance and abs(offset_residual) <= offset_tolerance
    return TrimResult(new_gain_code, new_offset_code, *pins, before, after, gain_residual,
                      offset_residual, gain_tolerance, offset_tolerance, accepted)
