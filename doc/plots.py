import re
import sys
from pathlib import Path

import numpy as np

from ulua import prototype

ROOT = Path(__file__).resolve().parent.parent
TONES_LOG = ROOT / "build" / "signoff" / "ulua" / "spec" / "tones_tt" / "tt" / "command.log"


def measured_match(path):
    """tones_tt's three figures from a sign-off run's log, as {frequency: dB}."""
    if not path.exists():
        raise SystemExit(f"{path}: no tones_tt run to plot; run make signoff first")
    text = path.read_text()
    match = {}
    for frequency, name in ((5e3, "match_5k_db"), (25e3, "match_25k_db"), (50e3, "match_50k_db")):
        found = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not found:
            raise SystemExit(f"{path}: no {name}")
        match[frequency] = float(found.group(1))
    return match


def main(tones_log=TONES_LOG):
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

    match = measured_match(Path(tones_log))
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
    sys.exit(main(*sys.argv[1:]))
