from ulua import measure, trim
import wholechip

INPUT_AMPLITUDE = 0.5


def main():
    trims = wholechip.trim_pins(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0))
    fit_25k, (gain_5k, gain_50k) = wholechip.in_parallel(
        lambda: wholechip.tone_fit(25e3, trims, INPUT_AMPLITUDE),
        lambda: wholechip.paired_gains(trims, INPUT_AMPLITUDE))
    print(f"match_25k_db = {measure.gain_db(fit_25k.amplitude, INPUT_AMPLITUDE, 25e3):.4f}")
    print(f"match_50k_db = {gain_50k:.4f}")
    print(f"match_5k_db = {gain_5k:.4f}")


if __name__ == "__main__":
    wholechip.run_bench("tones_tt", main)
