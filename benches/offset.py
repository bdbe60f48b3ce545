from ulua import trim
import wholechip

V_DC = 0.4
TEST_TEMP = 27
TEST_VDD = 1.8
STEP_CODES = 4

# zero input; the delay blocks' offsets reach the output only from the third input period
# after release, so the first setting is read from 7.5 us; the trim pins change at 9.5 and
# 12 us, and each setting is read over four samples, one of each polyphase output, from the
# second slot after the change
SEGMENTS = ((7.5e-6, 9.5e-6), (10.0e-6, 12.0e-6), (12.5e-6, 14.5e-6))
CHANGES = ("9.5u", "9.51u", "12u", "12.01u")
STOP = "14.2u"


def pins_over_time(settings):
    """Trim pin sources that step through (gain_pins, offset_pins) settings at the CHANGES."""
    lines = []
    for prefix, index in (("gain_trim", 0), ("offset_trim", 1)):
        for bit in range(4, -1, -1):
            levels = ["{vdd}" if setting[index] >> bit & 1 else "0" for setting in settings]
            points = [f"0 {levels[0]}", f"{CHANGES[0]} {levels[0]}", f"{CHANGES[1]} {levels[1]}",
                      f"{CHANGES[2]} {levels[1]}", f"{CHANGES[3]} {levels[2]}"]
            lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 pwl({' '.join(points)})")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return "\n".join(lines)


def main():
    gain_code, offset_code = wholechip.trim_at_test(V_DC, TEST_TEMP, TEST_VDD)
    print(f"trim_offset_code = {offset_code}")

    # mid-code, trimmed, and trimmed with the offset code moved by STEP_CODES towards zero
    stepped = offset_code - STEP_CODES if offset_code >= 0 else offset_code + STEP_CODES
    gain_pins = trim.encode_gain_code(gain_code)
    settings = [(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0)),
                (gain_pins, trim.encode_offset_code(offset_code)),
                (gain_pins, trim.encode_offset_code(stepped))]
    folder = wholechip.run("zero", wholechip.chip("vx x 0 0", STOP, pins_over_time(settings)),
                           outputs=("held.dat",))
    samples = wholechip.held(folder, "held.dat")
    untrimmed, trimmed, moved = (wholechip.window_mean(samples, *segment) for segment in SEGMENTS)
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.3f}")
    print(f"offset_mv = {trimmed * 1e3:.3f}")
    print(f"offset_step_mv = {(trimmed - moved) / (offset_code - stepped) * 1e3:.4f}")


if __name__ == "__main__":
    wholechip.run_bench("offset", main)
