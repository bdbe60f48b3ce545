import csv
import sys
from pathlib import Path

import numpy as np

from ulua import prototype

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build" / "signoff" / "ulua" / "spec" / "values.csv"


def measured_match(path=VALUES):
    """tones_tt's three figures from the last sign-off run, as {frequency: dB}."""
    if not path.exists():
        raise SystemExit(f"{path}: no sign-off run to plot; run make signoff first")
    with open(path) as stream:
        rows = {row["row"]: row for row in csv.DictReader(stream)}
    match = {}
    for frequency, name in ((5e3, "match_5k"), (25e3, "match_25k"), (50e3, "match_50k")):
        if name not in rows:
            raise SystemExit(f"{path}: no row {name}")
        match[frequency] = float(rows[name]["value"])
    return match


def main():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = np.linspace(1, 1e6, 4001)
    response = prototype.normalised_gain_db(frequency)
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot(frequency / 1e3, response)
    axes.axhline(-prototype.ATTENUATION_LIMIT_DB, color="grey", linestyle=":")
    axes.axvspan(prototype.STOPBAND_EDGE / 1e3, 1000, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("|H(f)| / 4 (dB)")
    axes.set_ylim(-80, 5)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "prototype_response.png", dpi=90)

    match = measured_match()
    passband = np.linspace(1, 60e3, 601)
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.plot(passband / 1e3, prototype.normalised_gain_db(passband), label="prototype")
    tones = np.array(sorted(match))
    axes.plot(tones / 1e3, prototype.normalised_gain_db(tones) + np.array([match[f] for f in tones]),
              "o", label="schematic, tt, mid-code trims")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "passband_tt.png", dpi=90)


if __name__ == "__main__":
    sys.exit(main())
