import os
import sys
from pathlib import Path

import numpy as np

from ulua import measure

FULL_SCALE_STEP = 1.0
FAST_TICK = 31.25e-9
SLOW_TICK = 250e-9
SLOTS = 26

DELAY_VECTORS = {
    "adb1": ("xfast.xcore.a1_p", "xfast.xcore.a1_n", "xslow.xcore.a1_p", "xslow.xcore.a1_n"),
    "adb2": ("xfast.xcore.a2_p", "xfast.xcore.a2_n", "xslow.xcore.a2_p", "xslow.xcore.a2_n"),
}


def slot_edges(columns, valid):
    edges = measure.falling_edges(columns["time"], columns[valid], measure.logic_high(columns[valid]) / 2)
    if len(edges) < SLOTS:
        raise measure.MeasurementError(f"{valid} fell {len(edges)} times, {SLOTS} slots are needed")
    return edges[:SLOTS]


def main(folder):
    names = ("hold_f_p", "hold_f_n", "ov_f", "hold_s_p", "hold_s_n", "ov_s",
             *DELAY_VECTORS["adb1"], *DELAY_VECTORS["adb2"])
    columns = measure.read_wrdata(Path(folder) / "settle.dat", vectors=names)
    time = columns["time"]
    fast_edges = slot_edges(columns, "ov_f")
    slow_edges = slot_edges(columns, "ov_s")

    # accumulator: held output at the end of its transfer, on slots that carry at least half scale
    fast = np.interp(fast_edges + measure.READ_DELAY, time, columns["hold_f_p"] - columns["hold_f_n"])
    slow = np.interp(slow_edges + 8 * measure.READ_DELAY, time, columns["hold_s_p"] - columns["hold_s_n"])
    large = np.abs(slow) >= 0.25
    print(f"settle_acc_pct = {measure.worst_settling_pct(fast[large], slow[large], slow[large]):.4f}")

    # delay blocks: output when the taps' summing-side switches open, end of tick 13 of every slot
    for block, (fast_p, fast_n, slow_p, slow_n) in DELAY_VECTORS.items():
        fast = np.interp(fast_edges - FAST_TICK, time, columns[fast_p] - columns[fast_n])
        slow = np.interp(slow_edges - SLOW_TICK, time, columns[slow_p] - columns[slow_n])
        step = np.full(len(slow), FULL_SCALE_STEP)
        print(f"settle_{block}_pct = {measure.worst_settling_pct(fast, slow, step):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
