from ulua import trim
import wholechip

V_DC = 0.4
TEST_TEMP = 27
TEST_VDD = 1.8

# zero input; the delay blocks' offsets reach the output only from the third input period
# after release, so the mid-code setting is read from 7.5 us; the trim pins change at 9.5 us,
# and each setting is read over four samples, one of each polyphase output, from the second
# slot after the change
SEGMENTS = ((7.5e-6, 9.5e-6), (10.0e-6, 12.0e-6))
CHANGE = ("9.5u", "9.51u")
STOP = "12.2u"


def pins_over_time(settings):
    """Trim pin sources that step from the first (gain_pins, offset_pins) setting to the second."""
    lines = []
    for prefix, index in (("gain_trim", 0), ("offset_trim", 1)):
        for bit in range(4, -1, -1):
            before, after = ("{vdd}" if setting[index] >> bit & 1 else "0" for setting in settings)
            lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 "
                         f"pwl(0 {before} {CHANGE[0]} {before} {CHANGE[1]} {after})")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return "\n".join(lines)


def main():
    gain_code, offset_code = wholechip.trim_at_test(V_DC, TEST_TEMP, TEST_VDD)
    print(f"trim_offset_code = {offset_code}")

    settings = [(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0)),
                (trim.encode_gain_code(gain_code), trim.encode_offset_code(offset_code))]
    body = wholechip.chip("vx x 0 0", STOP, pins_over_time(settings), clock=wholechip.DC_CLOCK)
    samples = wholechip.held(wholechip.run("zero", body, outputs=("held.dat",)), "held.dat")
    untrimmed, trimmed = (wholechip.window_mean(samples, *segment) for segment in SEGMENTS)
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.3f}")
    print(f"offset_mv = {trimmed * 1e3:.3f}")


if __name__ == "__main__":
    wholechip.run_bench("offset", main)
