from ulua import trim
import wholechip

V_DC = 0.4
UNTRIMMED = (7.5e-6, 9.5e-6)
STOP = "9.7u"


def readings(clock):
    """The trim pair at the corner's own supply and temperature, and the zero-input offset at
    mid-code trims, on one bench clock."""
    trims = wholechip.trim_pins(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0))

    def pair():
        gain_pins, offset_pins = trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0)
        return trim.read_pair(wholechip.measure_pair(f"pair_{clock}", V_DC, gain_pins, offset_pins,
                                                     clock=clock), V_DC)

    def zero():
        body = wholechip.chip("vx x 0 0", STOP, trims, data=f"zero_{clock}.dat", clock=clock)
        folder = wholechip.run(f"zero_{clock}", body, outputs=(f"zero_{clock}.dat",))
        return wholechip.window_mean(wholechip.held(folder, f"zero_{clock}.dat"), *UNTRIMMED)

    return wholechip.in_parallel(pair, zero)


def main():
    digital_pair, digital_zero = readings("digital")
    pulse_pair, pulse_zero = readings("pulse")
    print(f"pair_gain_digital = {digital_pair.gain:.6f}")
    print(f"pair_gain_pulse = {pulse_pair.gain:.6f}")
    print(f"pair_offset_digital_mv = {digital_pair.offset * 1e3:.4f}")
    print(f"pair_offset_pulse_mv = {pulse_pair.offset * 1e3:.4f}")
    print(f"zero_offset_digital_mv = {digital_zero * 1e3:.4f}")
    print(f"zero_offset_pulse_mv = {pulse_zero * 1e3:.4f}")
    print(f"gain_diff_pct = {(digital_pair.gain / pulse_pair.gain - 1) * 100:.4f}")
    print(f"pair_offset_diff_mv = {(digital_pair.offset - pulse_pair.offset) * 1e3:.4f}")
    print(f"zero_offset_diff_mv = {(digital_zero - pulse_zero) * 1e3:.4f}")


if __name__ == "__main__":
    wholechip.run_bench("clocks", main)
