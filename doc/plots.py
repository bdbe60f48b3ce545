import re
import sys
from pathlib import Path

import numpy as np

from ulua import prototype

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "ulua" / "spec"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def measured(path, prefix):
    """The 5, 25 and 50 kHz figures PREFIX_5k_db ... from one run's log, as {frequency: dB}."""
    if not path.exists():
        raise SystemExit(f"{path}: no run to plot; run make signoff first")
    text = path.read_text()
    match = {}
    for frequency in (5e3, 25e3, 50e3):
        name = f"{prefix}_{frequency / 1e3:g}k_db"
        found = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not found:
            raise SystemExit(f"{path}: no {name}")
        match[frequency] = float(found.group(1))
    return match


def yield_histogram(path):
    """The model's 500 draws at ss_hot: trimmed 25 kHz gain error and worst shape of each."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    if not path.exists():
        raise SystemExit(f"{path}: no model run at ss_hot to plot; run make signoff first")
    rows = [line.split() for line in path.read_text().splitlines()[1:]]
    accepted = [row for row in rows if row[1] == "1"]
    if not accepted:
        raise SystemExit(f"{path}: no accepted draw")
    gain_err = np.array([float(row[6]) for row in accepted])
    shape = np.array([max((float(value) for value in row[5:8]), key=abs) for row in accepted])
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    low, high = min(shape.min(), gain_err.min()), max(shape.max(), gain_err.max())
    bins = np.linspace(low - 0.1 * (high - low), high + 0.1 * (high - low), 41)
    axes.hist(shape, bins=bins, alpha=0.6, label="worst of the 5, 25 and 50 kHz shapes")
    axes.hist(gain_err, bins=bins, alpha=0.6, label="25 kHz gain error")
    axes.set_xlabel(f"dB after trim ({len(accepted)} of {len(rows)} draws accepted)")
    axes.set_ylabel("draws")
    axes.legend(loc="upper left", fontsize="small")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "yield_ss_hot.png", dpi=90)


def main(spec=SPEC, model_spec=None):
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

    spec = Path(spec)
    passband = np.linspace(1, 60e3, 601)
    figure, axes = pyplot.subplots(figsize=(6, 3.4))
    axes.plot(passband / 1e3, prototype.normalised_gain_db(passband), color="black", label="prototype")
    match = measured(spec / "tones_tt" / "tt" / "command.log", "match")
    tones = np.array(sorted(match))
    axes.plot(tones / 1e3, prototype.normalised_gain_db(tones) + np.array([match[f] for f in tones]),
              "o", fillstyle="none", label="tt, mid-code trims")
    for corner in CORNERS:
        runs = sorted(spec.glob(f"trimmed/{corner}_sample_*/command.log"))
        if not runs:
            raise SystemExit(f"{spec}: no trimmed run at {corner}")
        for n, run in enumerate(runs):
            shape = measured(run, "shape")
            axes.plot(tones / 1e3, prototype.normalised_gain_db(tones) + np.array([shape[f] for f in tones]),
                      ".", color=f"C{CORNERS.index(corner) + 1}", label=f"{corner}, trimmed" if n == 0 else None)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower left", fontsize="small")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "passband_tt.png", dpi=90)

    yield_histogram(Path(model_spec or spec) / "model" / "ss_hot" / "yield_draws.txt")


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
