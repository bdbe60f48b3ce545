import sys

from ulua import measure, trim
import wholechip

V_DC = 0.4
INPUT_AMPLITUDE = 0.5
TEST_TEMP = 27
TEST_VDD = 1.8


def main():
    gain_code, offset_code = wholechip.trim_at_test(V_DC, TEST_TEMP, TEST_VDD)
    print(f"trim_gain_code = {gain_code}")
    print(f"trim_offset_code = {offset_code}")

    # held from here on, at the corner's own supply and temperature
    trims = wholechip.trim_pins(trim.encode_gain_code(gain_code), trim.encode_offset_code(offset_code))
    main_tone = wholechip.tone_fit(25e3, trims, INPUT_AMPLITUDE, harmonics=measure.HARMONICS, image=True)
    gain_25k = measure.gain_db(main_tone.amplitude, INPUT_AMPLITUDE, 25e3)
    for frequency, figure in ((5e3, "shape_5k_db"), (50e3, "shape_50k_db")):
        fit = wholechip.tone_fit(frequency, trims, INPUT_AMPLITUDE)
        print(f"{figure} = {measure.gain_db(fit.amplitude, INPUT_AMPLITUDE, frequency):.4f}")
    print(f"shape_25k_db = {gain_25k:.4f}")
    print(f"gain_err_25k_db = {gain_25k:.4f}")
    print(f"image_475k_dbc = {measure.image_dbc(main_tone):.2f}")
    print(f"thd_25k_dbc = {measure.thd_dbc(main_tone):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (wholechip.SimulationError, measure.MeasurementError, trim.TrimError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        sys.exit(1)
