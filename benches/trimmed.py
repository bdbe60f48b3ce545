import sys

from ulua import measure, trim
import wholechip

V_DC = 0.4
INPUT_AMPLITUDE = 0.5
TEST_TEMP = 27
TEST_VDD = 1.8


def main(converged=False):
    gain_code, offset_code = wholechip.trim_at_test(V_DC, TEST_TEMP, TEST_VDD)
    print(f"trim_gain_code = {gain_code}")
    print(f"trim_offset_code = {offset_code}")

    # held from here on, at the corner's own supply and temperature
    trims = wholechip.trim_pins(trim.encode_gain_code(gain_code), trim.encode_offset_code(offset_code))
    if converged:
        tone = wholechip.tone_fit(25e3, trims, INPUT_AMPLITUDE, harmonics=measure.HARMONICS, image=True,
                                  accuracy="converged")
        print(f"gain_err_25k_db = {measure.gain_db(tone.amplitude, INPUT_AMPLITUDE, 25e3):.4f}")
        print(f"image_475k_dbc = {measure.image_dbc(tone):.2f}")
        print(f"thd_25k_dbc = {measure.thd_dbc(tone):.2f}")
        return

    main_tone, (gain_5k, gain_50k) = wholechip.in_parallel(
        lambda: wholechip.tone_fit(25e3, trims, INPUT_AMPLITUDE, harmonics=measure.HARMONICS, image=True),
        lambda: wholechip.paired_gains(trims, INPUT_AMPLITUDE))
    gain_25k = measure.gain_db(main_tone.amplitude, INPUT_AMPLITUDE, 25e3)
    print(f"shape_5k_db = {gain_5k:.4f}")
    print(f"shape_50k_db = {gain_50k:.4f}")
    print(f"shape_25k_db = {gain_25k:.4f}")
    print(f"gain_err_25k_db = {gain_25k:.4f}")
    print(f"image_475k_dbc = {measure.image_dbc(main_tone):.2f}")
    print(f"thd_25k_dbc = {measure.thd_dbc(main_tone):.2f}")


# --converged: the trim pair, then the 25 kHz run alone with the step control that a further
# tightening no longer moves, for the THD that the screening setting of the sign-off run is
# compared against
if __name__ == "__main__":
    wholechip.run_bench("trimmed", lambda: main(converged="--converged" in sys.argv[1:]))
