from ulua import measure, trim
import wholechip

INPUT_AMPLITUDE = 0.5


def main():
    trims = wholechip.trim_pins(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0))
    tones = ((25e3, "match_25k_db"), (50e3, "match_50k_db"), (5e3, "match_5k_db"))
    fits = wholechip.in_parallel(*(lambda frequency=frequency: wholechip.tone_fit(frequency, trims, INPUT_AMPLITUDE)
                                   for frequency, _ in tones))
    for (frequency, figure), fit in zip(tones, fits):
        print(f"{figure} = {measure.gain_db(fit.amplitude, INPUT_AMPLITUDE, frequency):.4f}")


if __name__ == "__main__":
    wholechip.run_bench("tones_tt", main)
