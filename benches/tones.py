import os
import sys
from pathlib import Path

from ulua import measure

INPUT_AMPLITUDE = 0.5

# frequency, figure and fitting window; the deck changes tone at 42 and 90 us, and the
# FIR forgets the previous tone in 6 us
PLAN = (
    (50e3, "match_50k_db", 12e-6, 32e-6),
    (25e3, "match_25k_db", 50e-6, 90e-6),
    (5e3, "match_5k_db", 98e-6, 138e-6),
)


def main(folder):
    columns = measure.read_wrdata(Path(folder) / "tones.dat")
    held = measure.held_samples(columns)
    for frequency, figure, start, stop in PLAN:
        if held.edge[-1] < stop - 1e-6:
            raise measure.MeasurementError(f"the record ends at {held.edge[-1]:.3g} s, before {stop:.3g} s")
        fit = measure.fit_tone(held.edge, held.value, frequency, harmonics=(), image=False,
                               start=start, stop=stop)
        print(f"{figure} = {measure.gain_db(fit.amplitude, INPUT_AMPLITUDE, frequency):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
