import os
from pathlib import Path

import numpy as np

from ulua import measure, prototype
import wholechip

INPUT_AMPLITUDE = 0.5
TONE = "bx x 0 v = '0.5 * (time > 2.5u ? sin(6.283185307 * 25k * (time - 2.5u)) : 0)'"
WINDOW = (8.5e-6, 48.5e-6)
STOP = 48.7e-6
# measured on the typical corner, one ngspice run on an otherwise idle core
CPU_SECONDS_PER_MICROSECOND = 15
FOLDER = wholechip.ROOT / "build" / "demo"

# the netlist that the sign-off simulates: the drawn cells from the project's extraction
# (make pex), the bias, which is not drawn yet, from its schematic
NETLISTS = [wholechip.ROOT / "build" / "pex" / f"{cell}.spice"
            for cell in ("ulua_tg", "ulua_acc_array", "ulua_ota", "ulua_cmfb")]
NETLISTS.append(wholechip.ROOT / "build" / "xschem" / "ulua_bias.spice")
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A"

# the typical corner as plain ngspice sees it, without the sign-off tool
HEADER = f""".lib {KIT}/libs.tech/combined/sky130.lib.spice tt
.option seed=1 reltol=1e-3 klu
.temp 27
.param vdd=1.8
"""


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    (FOLDER / "header.spice").write_text(HEADER)
    cells = [netlist.read_text() for netlist in NETLISTS]
    cells.append(f".include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    (FOLDER / "cells.spice").write_text("\n".join(cells))
    os.environ.update(SIGNOFF_DIR=str(FOLDER), SIGNOFF_HEADER=str(FOLDER / "header.spice"),
                      SIGNOFF_NETLIST=str(FOLDER / "cells.spice"))

    minutes = STOP * 1e6 * CPU_SECONDS_PER_MICROSECOND / 60
    print(f"simulating {STOP * 1e6:.1f} us of the whole circuit on transistors at tt, the drawn cells "
          f"extracted as the sign-off simulates them, one ngspice run of about {minutes:.0f} minutes on "
          f"one core; log in {FOLDER / 'demo.log'}", flush=True)
    body = wholechip.chip(TONE, f"{STOP:.6g}", wholechip.trim_pins(0b10000, 0))
    samples = wholechip.held(wholechip.run("demo", body, outputs=("held.dat",)), "held.dat")
    fit = measure.fit_tone(samples.edge, samples.value, 25e3, start=WINDOW[0], stop=WINDOW[1])
    print(f"gain against the prototype = {measure.gain_db(fit.amplitude, INPUT_AMPLITUDE, 25e3):.3f} dB")
    print(f"image at 475 kHz = {measure.image_dbc(fit):.1f} dBc")
    print(f"THD = {measure.thd_dbc(fit):.1f} dBc")
    plot(samples, fit, FOLDER / "tone_25k.png")


def plot(samples, fit, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    inside = (samples.edge >= WINDOW[0]) & (samples.edge <= WINDOW[1])
    time = samples.edge[inside]
    ideal = fit.dc + INPUT_AMPLITUDE * prototype.normalised_gain(25e3) * np.cos(
        2 * np.pi * 25e3 * time + fit.phase)
    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.step(time * 1e6, samples.value[inside], where="post", label="held output")
    axes.plot(time * 1e6, ideal, ":", label="prototype")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("out_p - out_n (V)")
    axes.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"plot written to {path}")


if __name__ == "__main__":
    wholechip.run_bench("demo", main)
