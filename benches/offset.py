from ulua import trim
import wholechip

V_DC = 0.4
TEST_TEMP = 27
TEST_VDD = 1.8
STEP_CODES = 4

# zero input; the trim pins change at 3.5 and 5.5 us, and each setting is read over its last
# three samples, from the slot after the change
SEGMENTS = ((2.0e-6, 3.5e-6), (4.0e-6, 5.5e-6), (6.0e-6, 7.5e-6))
STOP = "7.7u"


def pins_over_time(settings):
    """Trim pin sources that step through (gain_pins, offset_pins) settings at 3.5 and 5.5 us."""
    lines = []
    for prefix, index in (("gain_trim", 0), ("offset_trim", 1)):
        for bit in range(4, -1, -1):
            levels = ["{vdd}" if setting[index] >> bit & 1 else "0" for setting in settings]
            points = [f"0 {levels[0]}", f"3.5u {levels[0]}", f"3.51u {levels[1]}",
                      f"5.5u {levels[1]}", f"5.51u {levels[2]}"]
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
    untrimmed, trimmed, moved = (wholechip.window_mean(samples, *segment, least=3) for segment in SEGMENTS)
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.3f}")
    print(f"offset_mv = {trimmed * 1e3:.3f}")
    print(f"offset_step_mv = {(trimmed - moved) / (offset_code - stepped) * 1e3:.4f}")


if __name__ == "__main__":
    wholechip.run_bench("offset", main)
