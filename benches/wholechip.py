import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ulua import measure, trim

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


class TimeReversal(SimulationError):
    pass


def run_bench(name, main):
    """A failed simulation, measurement or trim ends the bench with its reason and a non-zero exit.

    The bench also prints the CPU time (user and system) of each ngspice run and of all of them."""
    try:
        main()
    except (SimulationError, measure.MeasurementError, trim.TrimError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    for deck, seconds in CPU_SECONDS.items():
        print(f"cpu_{deck}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(CPU_SECONDS.values()):.1f}")
    print(f"pulse_reruns = {len(PULSE_RERUNS)}")


def inline(path):
    """A deck file with its .include lines expanded and $ROOT replaced, as the sign-off tool does."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines.append(inline(match.group(1).replace("$ROOT", str(ROOT))))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def header(temp=None, vdd=None):
    """The corner's header: models, process, seed and mismatch, with temperature or supply replaced."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.MULTILINE)
    if vdd is not None:
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.MULTILINE)
    return text


def in_parallel(*calls):
    """Independent simulations side by side, each ngspice run on one thread; results in order,
    and the first failure raised."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def header_value(name):
    match = re.search(rf"^\.param {name}=(\S+)$", Path(os.environ["SIGNOFF_HEADER"]).read_text(), re.MULTILINE)
    if not match:
        raise SimulationError(f"the corner's header sets no {name}")
    return float(match.group(1))


def run(name, body, temp=None, vdd=None, outputs=()):
    """Write and run one deck in the bench's folder; fail on any ngspice error or missing output.

    A run that Icarus reports as a time reversal is run once more on the pulse clock, and its
    first log is kept beside the second."""
    try:
        return write_and_simulate(name, body, temp, vdd, outputs)
    except TimeReversal as error:
        folder = Path(os.environ["SIGNOFF_DIR"])
        (folder / f"{name}.log").rename(folder / f"{name}.reversal.log")
        PULSE_RERUNS.append(name)
        print(f"{name}: {error}; run again on the pulse clock", file=sys.stderr)
        return write_and_simulate(name, on_pulse_clock(body), temp, vdd, outputs)


def on_pulse_clock(body):
    for kind, pattern in (("digital", r"d_osc\(cntl_array=\[-1 1\] freq_array=\[(\S+) "),
                          ("edge", r"^vedge edge 0 pwl\(0 0 (\S+) 1\)")):
        match = re.search(pattern, body, re.MULTILINE)
        if match:
            tick = float(match.group(1)) if kind == "edge" else 1 / float(match.group(1))
            clock = clock_source(kind, tick)
            if clock not in body:
                raise SimulationError(f"the {kind} clock of the deck is not the one that clock_source writes")
            return body.replace(clock, clock_source("pulse", tick))
    raise SimulationError("a time reversal in a run on the pulse clock")


def sequencer_path(folder, root=ROOT):
    """The compiled RTL as d_cosim opens it, relative to the run folder.

    ngspice lowers the case of the deck, so an absolute path fails in a clone whose path has
    capitals; the relative path holds only the project's own lower-case names."""
    compiled = Path(root) / "build" / "seq" / "ulua_sequencer.vvp"
    if not compiled.exists():
        raise SimulationError(f"no compiled sequencer {compiled}, run make seq")
    relative = os.path.relpath(compiled, Path(folder).resolve())
    if relative != relative.lower():
        raise SimulationError(f"the sequencer's path from {folder} has capitals: {relative}")
    return relative


def write_and_simulate(name, body, temp, vdd, outputs):
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        header(temp, vdd),
        SOLVER,
        Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        inline(ROOT / "benches" / "ulua_bench.inc"),
        f'.param seq_vvp="{sequencer_path(folder)}"',
        body,
        ".end",
        "",
    ]))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    return simulate(folder, deck, outputs)


# KLU on the schematic cells: the same time points as Sparse 1.3 and held samples within 1 nV,
# at 29 % less CPU. With the drawn CMFB's extracted coupling capacitors it needed four times
# the Newton iterations of Sparse, so it serves the schematic netlists only
SOLVER = ".option klu"


# CPU seconds of each ngspice run of this bench, by deck, and the runs that fell back to the
# pulse clock
CPU_SECONDS = {}
PULSE_RERUNS = []


def simulate(folder, deck, outputs):
    name = deck.stem
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = CPU_SECONDS.get(name, 0) + usage.ru_utime + usage.ru_stime
    text = log.read_text()
    if process.returncode == 0 and re.search(r"^Error: time reversal", text, re.MULTILINE):
        raise TimeReversal(f"Icarus saw time step back in {deck}, see {log}")
    if process.returncode != 0 or re.search(r"^\s*Error|simulation(s)? aborted|timestep too small",
                                           text, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed on {deck}, see {log}")
    for output in outputs:
        if not (folder / output).exists():
            raise SimulationError(f"{deck} wrote no {output}, see {log}")
    return folder


def trim_pins(gain_pins, offset_pins):
    """Voltage sources for the ten trim pins, through 1 k like any logic input."""
    lines = []
    for prefix, pins in (("gain_trim", gain_pins), ("offset_trim", offset_pins)):
        for bit in range(4, -1, -1):
            level = "{vdd}" if pins >> bit & 1 else "0"
            lines.append(f"v{prefix}{bit} {prefix}{bit}_src 0 {level}")
            lines.append(f"r{prefix}{bit} {prefix}{bit}_src {prefix}{bit} 1k")
    return "\n".join(lines)


def held(folder, name):
    return measure.held_samples(measure.read_wrdata(Path(folder) / name), delay=measure.AT_FALLING_EDGE)


# the supply ramps up over 1 us and the circuit leaves reset after the datasheet's shortest
# reset, 16 clock periods
RELEASE = 1.5e-6
SUPPLY = "vdd vdd 0 pwl(0 0 1u {vdd})"

# 1 ns edges on the pulse clock; a 3 ns edge saves 13 % of the time points, but the step across
# it blurs the instant at which the sequencer sees the clock, which read as -74 dBc of THD
CLOCK_EDGE = 1e-9

# the instant in each period at which the clock crosses half the supply going up
RISING_AT = 0.5e-9


def clock_source(kind, tick):
    """The bench clock: a pulse or an edge clock through 50 ohm into the sequencer's clock input,
    or a digital clock that only the sequencer sees.

    The pulse clock sets four breakpoints a period, each of which restarts the time step small.
    The edge clock rises as a step exactly at a breakpoint that a sawtooth sets once a period,
    and falls mid-period with no breakpoint, because the sequencer samples on rising edges
    only; it takes three quarters of the pulse clock's Newton iterations and serves the 25 kHz
    tones. The digital clock and its pacing source set two breakpoints a tick and serve the DC
    readings, start-up and the 5 and 50 kHz gains, where the edge clock read the 5 kHz gain
    0.057 dB off the converged setting (design notes, "The cost of a simulated microsecond").
    It starts high (init_phase 180), so every clock rises 0.5 ns after its period begins."""
    if kind == "pulse":
        high = tick / 2 - CLOCK_EDGE
        source = f"vclk clk_src 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {high:.6g} {tick:.6g})"
    elif kind == "edge":
        # the step sits 10 ps before the breakpoint, so the time point on the breakpoint is high
        phase = f"(time - {RISING_AT - 10e-12:.6g}) / {tick:.6g}"
        source = "\n".join([
            f"bclk clk_src 0 v = '{{vdd}} * ({phase} - floor({phase}) < 0.5 ? 1 : 0)'",
            f"vedge edge 0 pwl(0 0 {tick:.6g} 1) r=0 td={RISING_AT:.6g}",
            "redge edge 0 1k",
        ])
    elif kind == "digital":
        frequency = 1 / tick
        return "\n".join([
            "vclk_rate clk_rate 0 0",
            "aclk clk_rate clk_d bench_clock",
            f".model bench_clock d_osc(cntl_array=[-1 1] freq_array=[{frequency:.9g} {frequency:.9g}]",
            "+ duty_cycle=0.5 init_phase=180 rise_delay=0.5n fall_delay=0.5n)",
            "* Icarus cannot step back: a time step that ends on a clock edge and is then rejected",
            "* leaves it ahead of the analog time (a time reversal). This sawtooth puts a breakpoint",
            "* 0.4 ns before every rising edge, so the step that ends on the edge stays short.",
            f"vpace pace 0 pwl(0 1 0.1n 0 {tick:.6g} 1) r=0",
            "rpace pace 0 1k",
        ])
    else:
        raise ValueError(f"no clock of kind {kind}")
    return "\n".join([source, "rclk clk_src clk 50", "xclk_in clk clk_d vdd 0 bench_logic_input"])


# step control: (lines before tran, largest step at the 32 MHz clock in ns). ngspice lowers trtol
# to 1 for the co-simulated sequencer. The screening setting takes it back up and lets the step
# grow to a quarter of a clock period: to 7 on the pulse clock, whose breakpoints keep the
# steps short, and to 4 on the edge clock, which reads held samples 0.2 mV off at 7 and
# within 0.05 mV of the converged setting at 4. The strict setting (settling) keeps trtol at 1
# with 2 ns steps, and the converged setting, which a further tightening no longer moves, adds
# reltol 1e-4 with 1 ns steps.
STEP_CONTROL = {
    ("screen", "edge"): (["set xtrtol=4"], 8),
    ("screen", "pulse"): (["set xtrtol=7"], 8),
    ("screen", "digital"): (["set xtrtol=7"], 8),
    ("strict", "edge"): ([], 2),
    ("strict", "pulse"): ([], 2),
    ("strict", "digital"): ([], 2),
    ("converged", "edge"): (["option reltol=1e-4"], 1),
    ("converged", "pulse"): (["option reltol=1e-4"], 1),
    ("converged", "digital"): (["option reltol=1e-4"], 1),
}


def chip(x_source, stop, trims, save=("hold_p", "hold_n", "ov"), data="held.dat", tick=31.25e-9,
         release=RELEASE, supply=SUPPLY, extra="", uic=False, accuracy="screen", clock="edge"):
    """One circuit: supply, 10 uA reference, the clock, release from reset, the DAC on x, the next stage."""
    vectors = " ".join(name if name.startswith("i(") else f"v({name})" for name in save)

    # rst_n rises half a clock period after the release time, so that it never races the
    # clock edge that would otherwise fall on the same instant
    rise = release + tick / 2
    settings, largest_step = STEP_CONTROL[accuracy, clock]
    return "\n".join([
        supply,
        "iref vdd iref 10u",
        clock_source(clock, tick),
        f"vrst rst_src 0 pwl(0 0 {rise:.6g} 0 {rise + 1e-9:.6g} {{vdd}})",
        "rrst rst_src rst_n 1k",
        "xrst_in rst_n rst_n_d vdd 0 bench_logic_input",
        "vcm_dac cm 0 {vdd/2}",
        x_source,
        "xdac x dac_load in_p in_n cm 0 bench_dac",
        trims,
        "xchip vdd 0 iref clk_d rst_n_d in_p in_n out_p out_n ov dac_load vcm",
        "+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0",
        "+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0 bench_chip",
        "xnext out_p out_n ov hold_p hold_n vdd 0 bench_next_stage",
        extra,
        ".control",
        f"save {vectors}",
        *settings,
        f"tran 1n {stop} 0 {largest_step * tick / 31.25e-9:.6g}n" + (" uic" if uic else ""),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data} {vectors}",
        ".endc",
    ])


def window_mean(samples, start, stop, least=4):
    inside = (samples.edge >= start) & (samples.edge <= stop)
    if inside.sum() < least:
        raise measure.MeasurementError(f"{inside.sum()} held samples from {start:.3g} to {stop:.3g} s")
    return float(samples.value[inside].mean())


# one pair of swapped-sign DC inputs: +v_dc for periods 0 to 2 after release, then -v_dc;
# each window holds the four samples that the FIR makes from one level alone
PAIR_PLUS = (6.5e-6, 8.1e-6)
PAIR_MINUS = (12.5e-6, 14.1e-6)
PAIR_STOP = 14.2e-6


# DC readings (the trim pair, the zero-input offset) run on the pulse clock: on the digital clock
# the pair's gain read up to 0.037 % and its offset up to 0.15 mV away from it, more than a
# tenth of an offset step (make clocks, design notes)
DC_CLOCK = "pulse"


def measure_pair(name, v_dc, gain_pins, offset_pins, temp=None, vdd=None, tick=31.25e-9, clock=DC_CLOCK):
    # the swap, the windows and the stop scale with the clock from release
    at = lambda time: time + (time - RELEASE) * (tick / 31.25e-9 - 1)
    x_source = f"vx x 0 pwl(0 {v_dc} {at(7.5e-6) * 1e6:.6g}u {v_dc} {at(7.51e-6) * 1e6:.6g}u {-v_dc})"
    body = chip(x_source, f"{at(PAIR_STOP) * 1e6:.6g}u", trim_pins(gain_pins, offset_pins), data=f"{name}.dat",
                tick=tick, clock=clock)
    folder = run(name, body, temp=temp, vdd=vdd, outputs=(f"{name}.dat",))
    samples = held(folder, f"{name}.dat")
    return window_mean(samples, *map(at, PAIR_PLUS)), window_mean(samples, *map(at, PAIR_MINUS))


def trim_at_test(v_dc, test_temp=27, test_vdd=1.8, tick=31.25e-9):
    """Gain and offset codes from one pair read at the test conditions on this corner's process
    and mismatch, as the production procedure sets them. The procedure's second reading, which
    accepts or rejects a part, is left to its unit tests, so each bench spends one pair."""
    gain_pins, offset_pins = trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0)
    reading = trim.check_reading(trim.read_pair(
        measure_pair("pair", v_dc, gain_pins, offset_pins, temp=test_temp, vdd=test_vdd, tick=tick), v_dc))
    print(f"test_gain = {reading.gain:.5f}")
    print(f"test_offset_mv = {reading.offset * 1e3:.3f}")
    gain_code = trim.gain_code_for(reading)
    offset_code = trim.offset_code_for(reading, gain_code)
    return gain_code, offset_code


# tones start from a zero crossing 1 us after release; each window opens 6 us later, once the
# FIR holds only the tones (the residue of the first periods is gone by 5.5 us at tt), and
# covers half a period of 25 kHz, a whole period of 50 kHz and a tenth of a period of 5 kHz
# for the gains; harmonics and the image need a whole period
TONE_START = 2.5e-6
GAIN_WINDOW = (8.5e-6, 28.5e-6)

# the 5 and 50 kHz gains share one run at half amplitude each, so the sum keeps the full-scale
# peak; neither tone's harmonics nor their intermodulation fall on the other tone
PAIRED_TONES = (5e3, 50e3)


def tone_run(name, tones, trims, stop, clock, accuracy="screen"):
    """Run the circuit on a sum of (frequency, amplitude) sines and return the next stage's samples."""
    terms = " + ".join(f"{amplitude:.6g} * sin(6.283185307 * {frequency:.6g} * (time - {TONE_START:.6g}))"
                       for frequency, amplitude in tones)
    x_source = f"bx x 0 v = '(time > {TONE_START:.6g} ? {terms} : 0)'"
    body = chip(x_source, f"{stop + 0.2e-6:.6g}", trims, data=f"{name}.dat", clock=clock, accuracy=accuracy)
    folder = run(name, body, outputs=(f"{name}.dat",))
    samples = held(folder, f"{name}.dat")
    if samples.edge[-1] < stop - 1e-6:
        raise measure.MeasurementError(f"{name}: the record ends at {samples.edge[-1]:.3g} s")
    return samples


def tone_fit(frequency, trims, amplitude=0.5, harmonics=(), image=False, clock="edge", accuracy="screen"):
    """One 1 Vpp differential tone through the circuit, fitted on the next stage's samples.

    Harmonics and the image need a whole period of the tone in the window, the gain alone half
    a period."""
    name = f"tone_{frequency / 1e3:g}k"
    stop = GAIN_WINDOW[0] + (1 / frequency if harmonics or image else 0.5 / frequency)
    samples = tone_run(name, [(frequency, amplitude)], trims, stop, clock, accuracy)
    return measure.fit_tone(samples.edge, samples.value, frequency, harmonics=harmonics, image=image,
                            start=GAIN_WINDOW[0], stop=stop)


def paired_gains(trims, amplitude=0.5, clock="digital"):
    """Gains against the prototype at 5 and 50 kHz, in dB, from one run of both tones."""
    tones = [(frequency, amplitude / 2) for frequency in PAIRED_TONES]
    samples = tone_run("tones_5k_50k", tones, trims, GAIN_WINDOW[1], clock)
    fitted = measure.fit_tones(samples.edge, samples.value, PAIRED_TONES, *GAIN_WINDOW)
    return [measure.gain_db(out, amplitude / 2, frequency) for out, frequency in zip(fitted, PAIRED_TONES)]
