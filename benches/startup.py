import os
import sys
from pathlib import Path

import numpy as np

from ulua import measure

RAMP_END = 5e-6
SLOT = 500e-9
BAND = 0.01


def settled_after(time, value, target, band):
    """Time of the last excursion outside target +/- band, or the start of the record."""
    outside = np.abs(value - target) > band
    if outside[-1]:
        raise measure.MeasurementError(f"still {value[-1]:.4g} at the end, target {target:.4g}")
    return time[np.nonzero(outside)[0][-1] + 1] if outside.any() else time[0]


def slot_average(time, value, start, stop):
    edges = np.arange(start, stop - SLOT / 2, SLOT)
    fine = np.linspace(0, SLOT, 64, endpoint=False)
    averages = np.array([np.mean(np.interp(edge + fine, time, value)) for edge in edges])
    return edges + SLOT, averages


def main(folder):
    circuits = ("a", "b")
    names = ["vdd_a", "i(vdd_a)", "i(vdd_b)"]
    for circuit in circuits:
        names += [f"hold_{circuit}_p", f"hold_{circuit}_n", f"ov_{circuit}",
                  f"x{circuit}.xcore.a1_p", f"x{circuit}.xcore.a1_n",
                  f"x{circuit}.xcore.a2_p", f"x{circuit}.xcore.a2_n"]
    columns = measure.read_wrdata(Path(folder) / "startup.dat", vectors=names)
    time = columns["time"]
    vcm = columns["vdd_a"][-1] / 2
    worst = 0.0
    for circuit in circuits:
        # supply current, averaged over each slot, within 1 % of its final value
        edges, current = slot_average(time, -columns[f"i(vdd_{circuit})"], RAMP_END, time[-1])
        after = edges >= RAMP_END
        worst = max(worst, settled_after(edges[after], current[after], current[-1],
                                         BAND * abs(current[-1])) - RAMP_END)

        # output common mode of both delay blocks and the held output, within 1 % of vcm
        for positive, negative in ((f"x{circuit}.xcore.a1_p", f"x{circuit}.xcore.a1_n"),
                                   (f"x{circuit}.xcore.a2_p", f"x{circuit}.xcore.a2_n")):
            edges, common = slot_average(time, (columns[positive] + columns[negative]) / 2,
                                         RAMP_END, time[-1])
            worst = max(worst, settled_after(edges, common, vcm, BAND * vcm) - RAMP_END)
        fall = measure.falling_edges(time, columns[f"ov_{circuit}"], vcm)
        fall = fall[fall + measure.READ_DELAY < time[-1]]
        if len(fall) < 8:
            raise measure.MeasurementError(f"out_valid of circuit {circuit} fell {len(fall)} times")
        held = (np.interp(fall + measure.READ_DELAY, time, columns[f"hold_{circuit}_p"])
                + np.interp(fall + measure.READ_DELAY, time, columns[f"hold_{circuit}_n"])) / 2
        worst = max(worst, settled_after(fall, held, vcm, BAND * vcm) - RAMP_END)
    print(f"startup_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
