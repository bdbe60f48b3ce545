import numpy as np

from ulua import measure, trim
import wholechip

RAMP_END = 5e-6
SLOT = 500e-9
SLOTS_PER_PERIOD = 4
V_DC = 0.25
BAND = 0.01
LATCHED = 0.05
STOP = "20u"
SAVE = ("hold_p", "hold_n", "ov", "out_p", "out_n", "i(vdd)", "vdd", "vcm",
        "xchip.xcore.a1_p", "xchip.xcore.a1_n", "xchip.xcore.a2_p", "xchip.xcore.a2_n")

# the supply ramps from zero over 5 us and rst_n is released after the shortest reset that the
# datasheet allows, 16 clock periods once vdd, iref and clk are valid
SUPPLY = "vdd vdd 0 pwl(0 0 5u {vdd})"
RELEASE = RAMP_END + 16 * 31.25e-9
CAPACITORS_AT_VDD = """.ic v(xchip.xcore.xadb1.ta_p)={vdd} v(xchip.xcore.xadb1.ta_n)={vdd}
+ v(xchip.xcore.xadb1.tb_p)={vdd} v(xchip.xcore.xadb1.tb_n)={vdd}
+ v(xchip.xcore.xadb2.ta_p)={vdd} v(xchip.xcore.xadb2.ta_n)={vdd}
+ v(xchip.xcore.xadb2.tb_p)={vdd} v(xchip.xcore.xadb2.tb_n)={vdd}
+ v(xchip.xcore.xadb1.sum_p)={vdd} v(xchip.xcore.xadb1.sum_n)={vdd}
+ v(xchip.xcore.xadb2.sum_p)={vdd} v(xchip.xcore.xadb2.sum_n)={vdd}
+ v(xchip.xcore.xacc.sum_p)={vdd} v(xchip.xcore.xacc.sum_n)={vdd}
+ v(xchip.xcore.xacc.t5_p)={vdd} v(xchip.xcore.xacc.t5_n)={vdd}
+ v(xchip.xcore.xacc.t6_p)={vdd} v(xchip.xcore.xacc.t6_n)={vdd}"""
CASES = (("empty", ""), ("charged", CAPACITORS_AT_VDD))


def settled_after(time, value, target, band):
    """Time of the last excursion outside target +/- band, or the start of the record."""
    outside = np.abs(value - target) > band
    if outside[-1]:
        raise measure.MeasurementError(f"still {value[-1]:.4g} at the end, target {target:.4g}")
    return time[np.nonzero(outside)[0][-1] + 1] if outside.any() else time[0]


def release_error(columns, half_supply, name):
    """The vcm pin's error from vdd/2 at release; more than LATCHED fails the run."""
    time = columns["time"]
    if not time[0] <= RELEASE <= time[-1]:
        raise measure.MeasurementError(f"{name}: the record from {time[0]:.3g} to {time[-1]:.3g} s misses the release")
    error = float(np.interp(RELEASE, time, columns["vcm"])) - half_supply
    if not np.isfinite(error):
        raise measure.MeasurementError(f"{name}: no reading of vcm at release")
    if abs(error) > LATCHED:
        raise measure.MeasurementError(f"{name}: vcm is {error * 1e3:+.1f} mV from vdd/2 at release")
    return error


def furthest(values, target=0.0):
    return max(values, key=lambda value: abs(value - target))


def period_average(time, value, start, stop):
    """Average over the input period (four slots) that ends at each slot edge.

    In steady state the supply current and the delay blocks' common modes repeat every input
    period, not every slot: at ff, -40 C the slot averages of the current differ by 1.6 %."""
    edges = np.arange(start, stop - SLOT / 2, SLOT)
    fine = np.linspace(0, SLOT, 64, endpoint=False)
    slots = np.array([np.mean(np.interp(edge + fine, time, value)) for edge in edges])
    return edges[SLOTS_PER_PERIOD - 1:] + SLOT, np.convolve(slots, np.ones(SLOTS_PER_PERIOD) / SLOTS_PER_PERIOD, "valid")


def startup_time(name, initial):
    trims = wholechip.trim_pins(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0))
    body = wholechip.chip(f"vx x 0 {V_DC}", STOP, trims, save=SAVE, data=f"{name}.dat", release=RELEASE,
                          supply=SUPPLY, extra=initial, uic=True, clock="digital")
    folder = wholechip.run(name, body, outputs=(f"{name}.dat",))
    return settling(measure.read_wrdata(folder / f"{name}.dat", vectors=SAVE), name)


def settling(columns, name):
    """Latest time after the ramp at which a bias current, an OTA's output common mode, the vcm pin
    or the held output enters 1 % of its final value, the held output's final value and the vcm
    pin's error at release. A common mode that ends more than LATCHED from vdd/2 is a latched
    block."""
    time = columns["time"]
    half_supply = columns["vdd"][-1] / 2
    worst = 0.0

    # supply current
    edges, current = period_average(time, -columns["i(vdd)"], RAMP_END, time[-1])
    worst = max(worst, settled_after(edges, current, current[-1], BAND * abs(current[-1])) - RAMP_END)

    # output common mode of both delay blocks, and of the accumulator as out_valid falls
    commons = []
    for block in ("a1", "a2"):
        positive, negative = f"xchip.xcore.{block}_p", f"xchip.xcore.{block}_n"
        commons.append(period_average(time, (columns[positive] + columns[negative]) / 2, RAMP_END, time[-1]))
    fall = measure.falling_edges(time, columns["ov"], half_supply)
    if len(fall) < 8:
        raise measure.MeasurementError(f"out_valid fell {len(fall)} times in {name}")
    commons.append((fall, (np.interp(fall, time, columns["out_p"]) + np.interp(fall, time, columns["out_n"])) / 2))
    for edges, common in commons:
        if abs(common[-1] - half_supply) > LATCHED:
            raise measure.MeasurementError(f"{name}: a common mode ends at {common[-1]:.3f} V")
        worst = max(worst, settled_after(edges, common, common[-1], BAND * common[-1]) - RAMP_END)

    # vcm pin
    vcm = columns["vcm"]
    release = release_error(columns, half_supply, name)
    worst = max(worst, settled_after(time, vcm, vcm[-1], BAND * vcm[-1]) - RAMP_END)

    # the DC input through the whole signal path
    samples = measure.held_samples(columns, delay=measure.AT_FALLING_EDGE)
    final = samples.value[-1]
    worst = max(worst, settled_after(samples.edge, samples.value, final, BAND * abs(final)) - RAMP_END)
    return worst, final, release


def main():
    results = wholechip.in_parallel(*(lambda case=case: startup_time(*case) for case in CASES))
    print(f"startup_us = {max(worst for worst, _, _ in results) * 1e6:.3f}")
    print(f"dc_read_v = {furthest([read for _, read, _ in results], V_DC):.5f}")
    print(f"vcm_release_mv = {furthest([release for _, _, release in results]) * 1e3:.2f}")


if __name__ == "__main__":
    wholechip.run_bench("startup", main)
