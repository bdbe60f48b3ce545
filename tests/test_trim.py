import math

import pytest

from ulua import trim
from ulua.trim import TrimError

V_DC = 0.25


class Part:
    """A part that responds as the trim model says, read through a tester."""

    def __init__(self, gain, offset, step_scale=1.0):
        self.gain16 = gain
        self.offset16 = offset
        self.step_scale = step_scale
        self.written = None

    def output(self, gain_pins, offset_pins, v_in):
        gain_code = trim.decode_gain_code(gain_pins)
        offset_code = trim.decode_offset_code(offset_pins)
        gain = trim.gain_at(gain_code, self.gain16)
        offset = self.offset16 * gain / self.gain16 \
            + offset_code * self.step_scale * trim.offset_step(gain_code)
        return gain * v_in + offset

    def measure(self, gain_pins, offset_pins):
        return (self.output(gain_pins, offset_pins, V_DC),
                self.output(gain_pins, offset_pins, -V_DC))

    def write(self, gain_pins, offset_pins):
        self.written = (gain_pins, offset_pins)


# pin encoding

@pytest.mark.parametrize("code, pins", [
    (-15, 0b11111), (-6, 0b10110), (-1, 0b10001), (0, 0b00000), (1, 0b00001), (6, 0b00110),
    (15, 0b01111),
])
def test_offset_pins_are_sign_and_magnitude(code, pins):
    assert trim.encode_offset_code(code) == pins
    assert trim.decode_offset_code(pins) == code


def test_offset_pins_are_not_twos_complement():
    assert trim.encode_offset_code(-6) != 0b11010
    assert trim.decode_offset_code(0b11010) == -10
    assert trim.decode_offset_code(0b10000) == 0


@pytest.mark.parametrize("code", [-16, 16, 100])
def test_offset_code_out_of_range(code):
    with pytest.raises(TrimError):
        trim.encode_offset_code(code)


def test_gain_pins_are_offset_binary():
    assert trim.encode_gain_code(16) == 0b10000
    assert trim.encode_gain_code(0) == 0
    assert trim.encode_gain_code(31) == 0b11111
    assert trim.decode_gain_code(22) == 22
    for code in (-1, 32):
        with pytest.raises(TrimError):
            trim.encode_gain_code(code)
    with pytest.raises(TypeError):
        trim.encode_gain_code(21.76)


def test_trim_steps_at_nominal_code():
    assert trim.c_feedback(16) == 48
    assert trim.gain_step(16) == pytest.approx(0.0052, abs=1e-4)
    assert trim.offset_step(16) == pytest.approx(1.0e-3)
    assert trim.gain_at(22, 1.03) == pytest.approx(1.03 * 48 / 49.5)


# known answers

def test_gain_103_offset_62_mv():
    # c = 4 (1.03 x 48 - 44) = 21.76 rounds to 22. The offset moves to 6.2 x 48 / 49.5 mV
    # and the step to 48 / 49.5 mV, so k = -6.2 rounds to -6.
    part = Part(1.03, 6.2e-3)
    result = trim.trim(part.measure, part.write, V_DC)
    assert result.before.gain == pytest.approx(1.03)
    assert result.before.offset == pytest.approx(6.2e-3)
    assert (result.gain_code, result.offset_code) == (22, -6)
    assert part.written == (22, 0b10110)
    assert result.accepted
    assert result.after.gain == pytest.approx(1.03 * 48 / 49.5)
    assert result.offset_residual == pytest.approx(6.2e-3 * 48 / 49.5 - 6 * 0.048 / 49.5)
    assert result.gain_tolerance == pytest.approx(0.25 / 49.5)
    assert result.offset_tolerance == pytest.approx(0.048 / 49.5)


def test_low_gain_negative_offset():
    # c = 4 (0.96 x 48 - 44) = 8.32 rounds to 8, and k = 9.1 x (48 / 46) / (48 / 46) rounds to 9
    part = Part(0.96, -9.1e-3)
    result = trim.trim(part.measure, part.write, V_DC)
    assert (result.gain_code, result.offset_code) == (8, 9)
    assert part.written == (8, 0b01001)
    assert result.accepted


@pytest.mark.parametrize("gain, offset, gain_code, offset_code", [
    # 12.4 mV moves to 12.4 x 48 / 49.5 and the step to 48 / 49.5 mV, so -12 (not -13)
    (1.03, 12.4e-3, 22, -12),
    # -11.4 mV moves to -11.4 x 48 / 46 and the step to 48 / 46 mV, so 11 (not 12)
    (0.96, -11.4e-3, 8, 11),
])
def test_offset_code_uses_the_trimmed_feedback_capacitor(gain, offset, gain_code, offset_code):
    part = Part(gain, offset)
    result = trim.trim(part.measure, part.write, V_DC)
    assert (result.gain_code, result.offset_code) == (gain_code, offset_code)
    assert result.accepted


@pytest.mark.parametrize("offset, code", [(1.0e-3, -1), (0.2e-3, 0), (-1.0e-3, 1)])
def test_codes_across_the_sign_change(offset, code):
    part = Part(1.0, offset)
    result = trim.trim(part.measure, part.write, V_DC)
    assert result.offset_code == code
    assert part.written[1] == trim.encode_offset_code(code)
    assert result.accepted


def test_gain_code_clips_and_verification_fails():
    part = Part(1.095, 0.0)
    result = trim.trim(part.measure, part.write, V_DC)
    assert result.gain_code == 31
    assert not result.accepted
    assert result.gain_residual > result.gain_tolerance


def test_offset_code_clips_at_full_scale():
    part = Part(1.0, 14.9e-3, step_scale=0.8)
    result = trim.trim(part.measure, part.write, V_DC)
    assert result.offset_code == -15
    assert not result.accepted


# readings in the wrong order, polarity or units

def test_swapped_pair_order_is_rejected():
    part = Part(1.03, 6.2e-3)
    with pytest.raises(TrimError, match="gain"):
        trim.trim(lambda *pins: part.measure(*pins)[::-1], part.write, V_DC)
    assert part.written is None


def test_swapped_output_polarity_is_rejected():
    part = Part(1.03, 6.2e-3)
    with pytest.raises(TrimError, match="gain"):
        trim.trim(lambda *pins: tuple(-y for y in part.measure(*pins)), part.write, V_DC)
    assert part.written is None


def test_swapped_polarity_and_order_does_not_ship_12_mv():
    # out_n - out_p read in the opposite order gives the right gain and the wrong offset sign
    part = Part(1.0, 6.0e-3)
    result = trim.trim(lambda *pins: tuple(-y for y in part.measure(*pins)[::-1]), part.write, V_DC)
    assert result.offset_code == 6
    assert not result.accepted
    assert abs(part.output(*part.written, 0.0)) == pytest.approx(12e-3)


def test_millivolt_readings_are_rejected():
    part = Part(1.0, 6.0e-3)
    with pytest.raises(TrimError):
        trim.trim(lambda *pins: tuple(1e3 * y for y in part.measure(*pins)), part.write, V_DC)
    with pytest.raises(TrimError, match="offset"):
        trim.check_reading(trim.Reading(gain=1.0, offset=6.0))


@pytest.mark.parametrize("reading", [
    None, (), (0.25,), (0.25, -0.25, 0.0), (math.nan, -0.25), (0.25, math.inf), ("a", "b"),
    ("0.25", "-0.25"), 0.25,
])
def test_missing_or_garbled_readings_are_rejected(reading):
    written = []
    with pytest.raises(TrimError):
        trim.trim(lambda *pins: reading, lambda *pins: written.append(pins), V_DC)
    assert not written


@pytest.mark.parametrize("v_dc", [0.0, -0.25, math.nan, None])
def test_bad_input_level_is_rejected(v_dc):
    part = Part(1.0, 0.0)
    with pytest.raises(TrimError):
        trim.trim(part.measure, part.write, v_dc)


def test_a_missing_reading_after_the_write_fails():
    part = Part(1.03, 6.2e-3)
    readings = iter([part.measure(16, 0), None])
    with pytest.raises(TrimError):
        trim.trim(lambda *pins: next(readings), part.write, V_DC)


def test_offset_outside_the_trim_range_is_rejected():
    part = Part(1.0, 15.5e-3)
    with pytest.raises(TrimError, match="offset"):
        trim.trim(part.measure, part.write, V_DC)


# wrong writes

def flip_sign(gain_pins, offset_pins):
    return gain_pins, offset_pins ^ trim.OFFSET_SIGN


def trim_with_wrong_sign(part):
    return trim.trim(lambda *pins: part.measure(*flip_sign(*pins)),
                     lambda *pins: part.write(*flip_sign(*pins)), V_DC)


def test_a_wrong_sign_write_fails_verification():
    part = Part(1.03, 6.2e-3)
    result = trim_with_wrong_sign(part)
    assert part.written == (22, 0b00110)
    assert not result.accepted
    assert result.offset_residual == pytest.approx(6.2e-3 * 48 / 49.5 + 6 * 0.048 / 49.5)


def test_a_twos_complement_write_fails_verification():
    part = Part(1.03, 6.2e-3)

    def twos_complement(gain_pins, offset_pins):
        return gain_pins, trim.decode_offset_code(offset_pins) & 0b11111

    result = trim.trim(lambda *pins: part.measure(*twos_complement(*pins)),
                       lambda *pins: part.write(*twos_complement(*pins)), V_DC)
    assert part.written == (22, 0b11010)
    assert not result.accepted


# a write that never reaches the part: the retest reads the part at mid-code again

class UnwrittenPart(Part):
    """The tester believes that it wrote the codes; the pins stay at mid-code."""

    def measure(self, gain_pins, offset_pins):
        return super().measure(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0))


@pytest.mark.parametrize("gain, offset", [(0.95, 8e-3), (1.0, 8e-3), (0.95, 0.0), (1.006, 1.2e-3)])
def test_codes_that_never_reach_the_part_are_rejected(gain, offset):
    part = UnwrittenPart(gain, offset)
    result = trim.trim(part.measure, part.write, V_DC)
    assert part.written != (16, 0)
    assert not result.accepted


def test_a_wrong_sign_offset_code_on_a_7_mv_part_is_rejected():
    result = trim_with_wrong_sign(Part(1.0, 7e-3))
    assert result.after.offset == pytest.approx(14e-3, abs=0.5e-3)
    assert not result.accepted


def test_the_retest_limits_sit_inside_the_specification():
    # one step either way: half a step of rounding and half a step for the reading's error
    # and the step's own spread; a part at the edge still meets 0.2 dB and 3 mV
    for code in range(trim.GAIN_CODE_MAX + 1):
        assert 20 * math.log10(1 + trim.gain_step(code)) < 0.2 / 2
        assert trim.offset_step(code) < 3e-3 / 2
