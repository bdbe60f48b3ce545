from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ulua import measure, trim
import power
import settle
import wholechip

TICK = 15.625e-9
SCALE = TICK / 31.25e-9
OUTPUT_RATE = 4e6
V_DC = 0.4
INPUT_AMPLITUDE = 0.5
TEST_TEMP = 27
TEST_VDD = 1.8
RUNS_AT_ONCE = 2


def after_release(time):
    """A time of the 32 MHz benches at this clock: release stays, the time after it halves."""
    return wholechip.RELEASE + (time - wholechip.RELEASE) * SCALE


# a tone starts 0.5 us after release and its window opens three input periods later. The
# window is built from pieces of ten input periods, after which the sequencer's pattern
# repeats, each run on the tone advanced by a whole number of pieces, so that no run exceeds
# 15 CPU minutes at twice the clock: four pieces make a whole 25 kHz period, and two make the
# 20 us over which the 5 and 50 kHz gains are fitted at 2 MS/s
TONE_START = after_release(wholechip.TONE_START)
WINDOW_START = after_release(wholechip.GAIN_WINDOW[0])
PIECE = 10e-6
SAMPLES_PER_PIECE = round(PIECE * OUTPUT_RATE)
TONE_PIECES = 4
PAIRED_PIECES = 2

ANALOG_WINDOW = (WINDOW_START, WINDOW_START + 1e-6)


def tone_piece(name, tones, trims, piece, clock, save=measure.HOLD_VECTORS):
    """The circuit on a sum of (frequency, amplitude) sines advanced by `piece` pieces, and the
    next stage's samples of its window, placed where they fall in one continuous tone."""
    shift = piece * PIECE
    terms = " + ".join(f"{amplitude:.6g} * sin(6.283185307 * {frequency:.6g} * (time - {TONE_START:.6g})"
                       f" + {2 * np.pi * frequency * shift % (2 * np.pi):.9g})"
                       for frequency, amplitude in tones)
    x_source = f"bx x 0 v = '(time > {TONE_START:.6g} ? {terms} : 0)'"
    stop = WINDOW_START + PIECE
    body = wholechip.chip(x_source, f"{stop + 0.1e-6:.6g}", trims, save=save, data=f"{name}.dat",
                          tick=TICK, clock=clock)
    folder = wholechip.run(name, body, outputs=(f"{name}.dat",))
    samples = wholechip.held(folder, f"{name}.dat")
    inside = (samples.edge >= WINDOW_START) & (samples.edge < stop)
    if inside.sum() != SAMPLES_PER_PIECE:
        raise measure.MeasurementError(f"{name}: {inside.sum()} held samples in its window, "
                                       f"{SAMPLES_PER_PIECE} expected")
    return measure.HeldSamples(samples.edge[inside] + shift, samples.value[inside]), folder


def joined(pieces):
    return (np.concatenate([samples.edge for samples, _ in pieces]),
            np.concatenate([samples.value for samples, _ in pieces]))


def settling_pct(fast_run, slow_run):
    """settle.py's readings at this clock: the accumulator's held sample on slots of at least
    half scale, and each delay block's output at the end of tick 13 of every slot."""
    (fast, fast_edges), (slow, slow_edges) = fast_run, slow_run
    slow_tick = settle.SLOW * TICK
    fast_edges, slow_edges = fast_edges[settle.FIRST_SLOT:], slow_edges[settle.FIRST_SLOT:]

    end = settle.at(fast, fast_edges + measure.AT_FALLING_EDGE, "hold_p", "hold_n")
    final = settle.at(slow, slow_edges + measure.AT_FALLING_EDGE, "hold_p", "hold_n")
    large = np.abs(final) >= 0.25
    errors = {"acc": measure.worst_settling_pct(end[large], final[large], final[large])}

    for index in (1, 2):
        positive, negative = f"xchip.xcore.a{index}_p", f"xchip.xcore.a{index}_n"
        end = settle.at(fast, fast_edges - TICK, positive, negative)
        final = settle.at(slow, slow_edges - slow_tick, positive, negative)
        step = np.full(len(final), settle.FULL_SCALE_STEP)
        errors[f"adb{index}"] = measure.worst_settling_pct(end, final, step)
    return errors


FAILURES = (wholechip.SimulationError, measure.MeasurementError)


def main():
    pool = ThreadPoolExecutor(max_workers=RUNS_AT_ONCE)
    try:
        trimming = pool.submit(wholechip.trim_at_test, V_DC, TEST_TEMP, TEST_VDD, TICK)
        logic = pool.submit(power.logic_current, TICK)
        gain_code, offset_code = trimming.result()
        print(f"trim_gain_code = {gain_code}")
        print(f"trim_offset_code = {offset_code}")

        # held from here on
        trims = wholechip.trim_pins(trim.encode_gain_code(gain_code), trim.encode_offset_code(offset_code))
        tone = [(25e3, INPUT_AMPLITUDE)]
        paired = [(frequency, INPUT_AMPLITUDE / 2) for frequency in wholechip.PAIRED_TONES]
        tone_runs = [pool.submit(tone_piece, f"tone_25k_{piece}", tone, trims, piece, "edge",
                                 measure.HOLD_VECTORS + (("i(vdd)",) if piece == 0 else ()))
                     for piece in range(TONE_PIECES)]
        settle_fast = pool.submit(settle.run, "settle_fast", TICK)
        settle_slow = pool.submit(settle.run, "settle_slow", settle.SLOW * TICK)
        paired_runs = [pool.submit(tone_piece, f"tones_5k_50k_{piece}", paired, trims, piece, "digital")
                       for piece in range(PAIRED_PIECES)]
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise

    # every figure that can be read is printed before a failed one ends the bench
    lines, failures = [], []
    vdd = wholechip.header_value("vdd")
    analog = None
    try:
        pieces = [run.result() for run in tone_runs]
        edge, value = joined(pieces)
        fit = measure.fit_tone(edge, value, 25e3, harmonics=measure.HARMONICS, image=True,
                               start=WINDOW_START, stop=WINDOW_START + TONE_PIECES * PIECE,
                               output_rate=OUTPUT_RATE)
        gain_25k = measure.gain_db(fit.amplitude, INPUT_AMPLITUDE, 25e3, output_rate=OUTPUT_RATE)
        lines += [f"shape_25k_db = {gain_25k:.4f}", f"gain_err_25k_db = {gain_25k:.4f}",
                  f"image_dbc = {measure.image_dbc(fit):.2f}", f"thd_25k_dbc = {measure.thd_dbc(fit):.2f}"]
        analog = power.supply_current(pieces[0][1] / "tone_25k_0.dat", "i(vdd)", "ov", ANALOG_WINDOW, TICK)
        lines.append(f"power_analog_mw = {analog * vdd * 1e3:.4f}")
    except FAILURES as error:
        failures.append(str(error))

    try:
        edge, value = joined([run.result() for run in paired_runs])
        amplitudes = measure.fit_tones(edge, value, wholechip.PAIRED_TONES, WINDOW_START,
                                       WINDOW_START + PAIRED_PIECES * PIECE, output_rate=OUTPUT_RATE)
        for amplitude, frequency in zip(amplitudes, wholechip.PAIRED_TONES):
            gain = measure.gain_db(amplitude, INPUT_AMPLITUDE / 2, frequency, output_rate=OUTPUT_RATE)
            lines.append(f"shape_{frequency / 1e3:g}k_db = {gain:.4f}")
    except FAILURES as error:
        failures.append(str(error))

    try:
        errors = settling_pct(settle_fast.result(), settle_slow.result())
        lines += [f"settle_{block}_pct = {errors[block]:.4f}" for block in ("adb1", "adb2", "acc")]
        lines.append(f"settle_worst_pct = {max(errors.values()):.4f}")
    except FAILURES as error:
        failures.append(str(error))

    try:
        current = logic.result()
        lines.append(f"power_logic_mw = {current * vdd * 1e3:.4f}")
        if analog is not None:
            lines.append(f"power_mw = {(analog + current) * vdd * 1e3:.4f}")
    except FAILURES as error:
        failures.append(str(error))
    pool.shutdown()

    print("\n".join(lines))
    if failures:
        # run_bench prints the CPU only after a bench that passes
        for deck, seconds in wholechip.CPU_SECONDS.items():
            print(f"cpu_{deck}_s = {seconds:.1f}")
        print(f"cpu_s = {sum(wholechip.CPU_SECONDS.values()):.1f}")
        raise wholechip.SimulationError("; ".join(failures))


if __name__ == "__main__":
    wholechip.run_bench("fast", main)
