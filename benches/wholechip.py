import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ulua import measure, trim

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def run_bench(name, main):
    """A failed simulation, measurement or trim ends the bench with its reason and a non-zero exit."""
    try:
        main()
    except (SimulationError, measure.MeasurementError, trim.TrimError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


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


def run(name, body, temp=None, vdd=None, outputs=(), shared=False):
    """Write and run one deck in the bench's folder; fail on any ngspice error or missing output.

    A shared run is one that other corners or temperatures of the same sign-off run would repeat
    exactly (the trim pair at 27 C and 1.8 V). Its deck, less comments, and the sequencer's
    compiled model make a key, and the first run under a key does the work for all."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        header(temp, vdd),
        Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        inline(ROOT / "benches" / "ulua_bench.inc"),
        body,
        ".end",
        "",
    ]))
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    if not shared:
        return simulate(folder, deck, outputs)

    text = "\n".join(line for line in deck.read_text().splitlines() if not line.startswith("*"))
    key = hashlib.sha256(text.encode() + (ROOT / SEQUENCER_MODEL).read_bytes()).hexdigest()[:20]
    store = folder.resolve().parents[2] / "shared_runs" / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (store / "done").exists():
            simulate(folder, deck, outputs)
            for output in outputs:
                shutil.copy(folder / output, store / output)
            (store / "done").write_text(f"{folder / deck.name}\n")
        else:
            for output in outputs:
                shutil.copy(store / output, folder / output)
            (folder / f"{name}.log").write_text(
                f"the same deck ran as {(store / 'done').read_text().strip()}; its outputs were copied\n")
    return folder


SEQUENCER_MODEL = "build/seq/ulua_sequencer.vvp"


def simulate(folder, deck, outputs):
    name = deck.stem
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation(s)? aborted|timestep too small",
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

# 1 ns clock edges; a 3 ns edge saves 13 % of the time points, but the step across it blurs the
# instant at which the sequencer sees the clock, which read as -74 dBc of THD
CLOCK_EDGE = 1e-9


def chip(x_source, stop, trims, save=("hold_p", "hold_n", "ov"), data="held.dat", tick=31.25e-9,
         release=RELEASE, supply=SUPPLY, extra="", uic=False, strict=False):
    """One circuit: supply, 10 uA reference, the clock, release from reset, the DAC on x, the next stage.

    ngspice lowers trtol to 1 for the co-simulated sequencer; the benches restore the default of 7
    and let the step grow to a quarter of a clock period, which moves held samples by about 0.04 %.
    A strict run (settling) keeps trtol at 1 and steps of at most 2 ns."""
    vectors = " ".join(name if name.startswith("i(") else f"v({name})" for name in save)
    high = tick / 2 - CLOCK_EDGE
    return "\n".join([
        supply,
        "iref vdd iref 10u",
        f"vclk clk_src 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {high:.6g} {tick:.6g})",
        "rclk clk_src clk 50",
        f"vrst rst_src 0 pwl(0 0 {release:.6g} 0 {release + 1e-9:.6g} {{vdd}})",
        "rrst rst_src rst_n 1k",
        "vcm_dac cm 0 {vdd/2}",
        x_source,
        "xdac x dac_load in_p in_n cm 0 bench_dac",
        trims,
        "xchip vdd 0 iref clk rst_n in_p in_n out_p out_n ov dac_load vcm",
        "+ gain_trim4 gain_trim3 gain_trim2 gain_trim1 gain_trim0",
        "+ offset_trim4 offset_trim3 offset_trim2 offset_trim1 offset_trim0 bench_chip",
        "xnext out_p out_n ov hold_p hold_n vdd 0 bench_next_stage",
        extra,
        ".control",
        f"save {vectors}",
        "" if strict else "set xtrtol=7",
        f"tran 1n {stop} 0 {(2 if strict else 8) * tick / 31.25e-9:.6g}n" + (" uic" if uic else ""),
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
PAIR_STOP = "14.2u"


def measure_pair(name, v_dc, gain_pins, offset_pins, temp=None, vdd=None):
    x_source = f"vx x 0 pwl(0 {v_dc} 7.5u {v_dc} 7.51u {-v_dc})"
    folder = run(name, chip(x_source, PAIR_STOP, trim_pins(gain_pins, offset_pins)),
                 temp=temp, vdd=vdd, outputs=("held.dat",), shared=True)
    samples = held(folder, "held.dat")
    return window_mean(samples, *PAIR_PLUS), window_mean(samples, *PAIR_MINUS)


def trim_at_test(v_dc, test_temp=27, test_vdd=1.8):
    """Gain and offset codes from one pair read at the test conditions on this corner's process
    and mismatch, as the production procedure sets them. The procedure's second reading, which
    accepts or rejects a part, is left to its unit tests, so each bench spends one pair."""
    gain_pins, offset_pins = trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0)
    reading = trim.check_reading(trim.read_pair(
        measure_pair("pair", v_dc, gain_pins, offset_pins, temp=test_temp, vdd=test_vdd), v_dc))
    gain_code = trim.gain_code_for(reading)
    offset_code = trim.offset_code_for(reading, gain_code)
    return gain_code, offset_code


# one tone a run, starting from a zero crossing 1 us after release; each window opens 6 us
# later, once the FIR holds only that tone (the residue of the first periods is gone by
# 5.5 us at tt), and covers half a period of 25 and 50 kHz and a tenth of a period of 5 kHz
# for the gain; harmonics and the image need a whole period
TONE_START = 2.5e-6
TONE_WINDOWS = {25e3: (8.5e-6, 28.5e-6), 50e3: (8.5e-6, 18.5e-6), 5e3: (8.5e-6, 28.5e-6)}
WHOLE_PERIOD_WINDOW = {25e3: (8.5e-6, 48.5e-6)}


def tone_fit(frequency, trims, amplitude=0.5, harmonics=(), image=False):
    """Run one 1 Vpp differential tone through the circuit and fit the next stage's samples."""
    start, stop = WHOLE_PERIOD_WINDOW[frequency] if harmonics else TONE_WINDOWS[frequency]
    x_source = (f"bx x 0 v = '{amplitude} * (time > {TONE_START:.6g} ? "
                f"sin(6.283185307 * {frequency:.6g} * (time - {TONE_START:.6g})) : 0)'")
    name = f"tone_{frequency / 1e3:g}k"
    folder = run(name, chip(x_source, f"{stop + 0.2e-6:.6g}", trims, data=f"{name}.dat"),
                 outputs=(f"{name}.dat",))
    samples = held(folder, f"{name}.dat")
    if samples.edge[-1] < stop - 1e-6:
        raise measure.MeasurementError(f"{name}: the record ends at {samples.edge[-1]:.3g} s")
    return measure.fit_tone(samples.edge, samples.value, frequency, harmonics=harmonics,
                            image=image, start=start, stop=stop)
