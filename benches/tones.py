import os
import sys
from pathlib import Path

from ulua import measure

INPUT_AMPLITUDE = 0.5

# frequency, figure and fitting window; the deck changes tone at 31.5 and 49.5 us, and the
# FIR forgets the previous tone within 8 us
PLAN = (
    (25e3, "match_25k_db", 11.5e-6, 31.5e-6),
    (50e3, "match_50k_db", 39.5e-6, 49.5e-6),
    (5e3, "match_5k_db", 57.5e-6, 77.5e-6),
)


def main(folder):
    columns = measure.read_wrdata(Path(folder) / "tones.dat")
    held = measure.held_samples(columns, delay=measure.AT_FALLING_EDGE)
    for frequency, figure, start, stop in PLAN:
        if held.edge[-1] < stop - 1e-6:
            raise measure.MeasurementError(f"the record ends at {held.edge[-1]:.3g} s, before {stop:.3g} s")
        fit = measure.fit_tone(held.edge, held.value, frequency, harmonics=(), image=False,
                               start=start, stop=stop)
        print(f"{figure} = {measure.gain_db(fit.amplitude, INPUT_AMPLITUDE, frequency):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
