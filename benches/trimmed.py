import sys

from ulua import measure, trim
import wholechip

V_DC = 0.4
INPUT_AMPLITUDE = 0.5
TEST_TEMP = 27
TEST_VDD = 1.8

# 25 kHz from 3.5 us, 50 kHz from 31.5 us, 5 kHz from 49.5 us, each from a zero crossing;
# a window opens 8 us after its tone starts, once the FIR holds only that tone
TONES = ("bx x 0 v = '0.5 * (time < 31.5u ? (time > 3.5u ? sin(6.283185307 * 25k * (time - 3.5u)) : 0)\n"
         "+ : (time < 49.5u ? sin(6.283185307 * 50k * (time - 31.5u)) : sin(6.283185307 * 5k * (time - 49.5u))))'")
TONES_STOP = "81.7u"
WINDOWS = {25e3: (11.5e-6, 31.5e-6), 50e3: (39.5e-6, 49.5e-6), 5e3: (57.5e-6, 81.5e-6)}


def main():
    gain_code, offset_code = wholechip.trim_at_test(V_DC, TEST_TEMP, TEST_VDD)
    print(f"trim_gain_code = {gain_code}")
    print(f"trim_offset_code = {offset_code}")

    trims = wholechip.trim_pins(trim.encode_gain_code(gain_code), trim.encode_offset_code(offset_code))
    folder = wholechip.run("tones", wholechip.chip(TONES, TONES_STOP, trims), outputs=("held.dat",))
    samples = wholechip.held(folder, "held.dat")
    fits = {}
    for frequency, (start, stop) in WINDOWS.items():
        if samples.edge[-1] < stop - 1e-6:
            raise measure.MeasurementError(f"the record ends before {stop:.3g} s")
        main_tone = frequency == 25e3
        fits[frequency] = measure.fit_tone(samples.edge, samples.value, frequency,
                                           harmonics=measure.HARMONICS if main_tone else (),
                                           image=main_tone, start=start, stop=stop)

    gain_25k = measure.gain_db(fits[25e3].amplitude, INPUT_AMPLITUDE, 25e3)
    print(f"shape_5k_db = {measure.gain_db(fits[5e3].amplitude, INPUT_AMPLITUDE, 5e3):.4f}")
    print(f"shape_25k_db = {gain_25k:.4f}")
    print(f"shape_50k_db = {measure.gain_db(fits[50e3].amplitude, INPUT_AMPLITUDE, 50e3):.4f}")
    print(f"gain_err_25k_db = {gain_25k:.4f}")
    print(f"image_475k_dbc = {measure.image_dbc(fits[25e3]):.2f}")
    print(f"thd_25k_dbc = {measure.thd_dbc(fits[25e3]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (wholechip.SimulationError, measure.MeasurementError, trim.TrimError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        sys.exit(1)
