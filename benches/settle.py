import numpy as np

from ulua import measure, trim
import wholechip

FULL_SCALE_STEP = 1.0
FAST_TICK = 31.25e-9
SLOW = 4
SLOTS = 28
# slots before this one carry the release transient, which startup judges, not settling; the
# slow run's bias and common-mode loops settle in fewer of its slots, which read as up to
# 0.05 % in slots 7 and 11 at tt, where no block steps
FIRST_SLOT = 12
SAVE = ("hold_p", "hold_n", "ov", "xchip.xcore.a1_p", "xchip.xcore.a1_n",
        "xchip.xcore.a2_p", "xchip.xcore.a2_n")


def run(name, tick):
    """Three periods at +0.5 V, three at -0.5 V, then +0.5 V, scaled with the clock from release.

    The first delay block steps down in slot 15 and up in slot 27, the second steps down in
    slot 21."""
    scale = tick / FAST_TICK
    times = [wholechip.RELEASE + t * scale for t in (6e-6, 12e-6)]
    x_source = (f"vx x 0 pwl(0 0.5 {times[0]:.6g} 0.5 {times[0] + 10e-9:.6g} -0.5 "
                f"{times[1]:.6g} -0.5 {times[1] + 10e-9:.6g} 0.5)")
    trims = wholechip.trim_pins(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0))
    # the pulse clock: on the edge clock settle_adb1 at ss_cold moved by 0.0028 % of its step
    body = wholechip.chip(x_source, f"{wholechip.RELEASE + 14.6e-6 * scale:.6g}", trims, save=SAVE,
                          data=f"{name}.dat", tick=tick, accuracy="strict", clock="pulse")
    folder = wholechip.run(name, body, outputs=(f"{name}.dat",))
    columns = measure.read_wrdata(folder / f"{name}.dat", vectors=SAVE)
    edges = measure.falling_edges(columns["time"], columns["ov"], measure.logic_high(columns["ov"]) / 2)
    if len(edges) < SLOTS:
        raise measure.MeasurementError(f"out_valid fell {len(edges)} times in {name}, {SLOTS} slots are needed")
    return columns, edges[:SLOTS]


def at(columns, times, positive, negative):
    return np.interp(times, columns["time"], columns[positive] - columns[negative])


def main():
    (fast, fast_edges), (slow, slow_edges) = wholechip.in_parallel(
        lambda: run("fast", FAST_TICK), lambda: run("slow", SLOW * FAST_TICK))

    # accumulator: the next stage's sample at the end of the transfer, on slots of at least half scale
    end = at(fast, fast_edges[FIRST_SLOT:] + measure.AT_FALLING_EDGE, "hold_p", "hold_n")
    final = at(slow, slow_edges[FIRST_SLOT:] + measure.AT_FALLING_EDGE, "hold_p", "hold_n")
    large = np.abs(final) >= 0.25
    print(f"settle_acc_pct = {measure.worst_settling_pct(end[large], final[large], final[large]):.4f}")

    # delay blocks: output when the taps' summing-side switches open, end of tick 13 of every slot
    for block in ("adb1", "adb2"):
        index = block[-1]
        positive, negative = f"xchip.xcore.a{index}_p", f"xchip.xcore.a{index}_n"
        end = at(fast, fast_edges[FIRST_SLOT:] - FAST_TICK, positive, negative)
        final = at(slow, slow_edges[FIRST_SLOT:] - SLOW * FAST_TICK, positive, negative)
        step = np.full(len(final), FULL_SCALE_STEP)
        print(f"settle_{block}_pct = {measure.worst_settling_pct(end, final, step):.4f}")


if __name__ == "__main__":
    wholechip.run_bench("settle", main)
