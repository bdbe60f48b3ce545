import math
import os
import re
from pathlib import Path

import numpy as np

from ulua import measure, model, trim
import wholechip

V_DC = 0.4
INPUT_AMPLITUDE = 0.5
TEST_TEMP = 27
TEST_VDD = 1.8
DRAWS = 500
DRAW_SEED = 1

# mismatch runs: each seed is one deck of 16 OTA offset cells and 64 unit capacitors
MISMATCH_SEEDS = (1, 2, 3, 4)
OFFSET_CELLS = 16
UNIT_CELLS = 64

MIM = "sky130_fd_pr__cap_mim_m3_1"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ADB_KEYS = ("wc", "nc", "ms", "mf", "cadd")

# instances of model_places.inc whose share of a place's noise the bench reads apart
CMFB = {"acc": "xca", "adb1": "xc1", "adb2": "xc2"}
BIAS = {"acc": "xba", "adb1": "xb1", "adb2": "xb2"}
SAMPLERS = {"adb1": ("xl1p", "xl1n"), "adb2": ("xl2p", "xl2n")}
TRIM_SWITCHES = ("xstp", "xstn", "xsap", "xsan", "xsbn", "xsbp", "xbrp", "xbxp", "xbrn", "xbxn")


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def netlist():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()


# netlist reading

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_lines(text, name):
    inside, body = False, []
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == name
        elif head.startswith(".ends"):
            inside = False
        elif inside:
            body.append(words)
    if not body:
        raise wholechip.SimulationError(f"the simulated netlist has no subcircuit {name}")
    return body


def instance_parameters(text, subckt, instance):
    """Parameters of one instance as the simulated netlist writes it, with the cell it places."""
    for words in subckt_lines(text, subckt):
        if words[0].lower() == instance:
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            return cell, values
    raise wholechip.SimulationError(f"{subckt} has no instance {instance}")


def delay_blocks():
    """Sizes of xadb1 and xadb2 as the whole circuit includes them."""
    text = wholechip.inline(wholechip.ROOT / "benches" / "ulua_bench.inc")
    blocks = {}
    for place in ("adb1", "adb2"):
        cell, values = instance_parameters(text, "ulua_core", f"x{place}")
        if cell != "ulua_adb" or sorted(values) != sorted(ADB_KEYS):
            raise wholechip.SimulationError(f"x{place} of ulua_core is {cell} with {values}, "
                                            f"ulua_adb with {', '.join(ADB_KEYS)} is expected")
        try:
            blocks[place] = {key: float(values[key]) for key in ADB_KEYS}
        except ValueError:
            raise wholechip.SimulationError(f"x{place} of ulua_core has a size that is not a number: {values}")
    return blocks


def tap_switches():
    """Switch multiple of each tap on the p side of the accumulator."""
    text = wholechip.inline(wholechip.ROOT / "benches" / "ulua_bench.inc")
    return [float(instance_parameters(text, "ulua_accumulator", f"xh{n}_p")[1].get("ms", 1)) for n in range(12)]


def array_units():
    """Areas of the MIMs between each pair of array nets, in units of the commonest MIM."""
    groups = {}
    for words in subckt_lines(netlist(), "ulua_acc_array"):
        lowered = [word.lower() for word in words]
        if MIM not in lowered:
            continue
        index = lowered.index(MIM)
        nets = frozenset(lowered[1:index])
        values = dict(word.split("=", 1) for word in lowered[index + 1:] if "=" in word)
        try:
            area = float(values["w"]) * float(values["l"]) * float(values.get("m", 1))
        except (KeyError, ValueError):
            raise wholechip.SimulationError(f"array MIM {words[0]} has no readable size") from None
        groups.setdefault(nets, []).append(area)
    if not groups:
        raise wholechip.SimulationError("the simulated array has no MIM")
    areas = [area for group in groups.values() for area in group]
    unit = max(set(areas), key=areas.count)
    return {nets: [area / unit for area in group] for nets, group in groups.items()}, math.sqrt(unit)


def group(units, first, second):
    key = frozenset((first, second))
    if key not in units:
        raise wholechip.SimulationError(f"the simulated array has no MIM between {first} and {second}")
    return units[key]


# block runs

def set_parameters(text, values):
    for name, value in values.items():
        pattern = re.compile(rf"(?<![\w{{]){name}=\S+")
        if len(pattern.findall(text)) != 1:
            raise wholechip.SimulationError(f"the deck does not define {name} exactly once")
        text = pattern.sub(f"{name}={value:.6g}", text)
    return text


def figures(log):
    values = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def need(values, names, deck):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise wholechip.SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def block_run(name, deck, values=None, header=None, outputs=()):
    text = set_parameters(wholechip.inline(wholechip.ROOT / "benches" / deck), values or {})
    path = folder() / f"{name}.sp"
    path.write_text("\n".join([f"* {name}", wholechip.header() if header is None else header,
                               netlist(), text, ""]))
    for output in outputs:
        (folder() / output).unlink(missing_ok=True)
    wholechip.simulate(folder(), path, outputs)
    return figures(folder() / f"{name}.log")


def noise_shares(path):
    """Integrated output noise of one .noise run in V^2 by the top-level instance that makes it.

    ngspice's ascii raw file of the integrated-noise plot lists every generator's share in Vrms
    beside each device's total, and the generators add in power."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        words = [word for line in lines[lines.index("Values:") + 1:] for word in line.split()]
        values = [float(word) for word in words[1:]]
    except (StopIteration, ValueError, IndexError):
        raise wholechip.SimulationError(f"{path} is not an ngspice raw file of one noise point") from None
    if len(values) != count or "v(onoise_total)" not in names:
        raise wholechip.SimulationError(f"{path} does not hold one integrated noise of {count} vectors")
    table = dict(zip(names, values))
    total = table.pop("v(onoise_total)")
    generators = {name[2:-1]: value for name, value in table.items() if name.startswith("v(onoise_total")}
    devices = {name[:k] for name in generators for k, letter in enumerate(name)
               if letter in "._" and name[:k] in generators}
    shares = {}
    for name, value in generators.items():
        if name in devices:
            continue
        match = re.match(r"onoise_total[._]\w\.([^.]+)", name)
        if not match:
            raise wholechip.SimulationError(f"{path}: cannot tell the instance of {name}")
        shares[match.group(1)] = shares.get(match.group(1), 0.0) + value ** 2
    if not math.isclose(sum(shares.values()), total ** 2, rel_tol=1e-6):
        raise wholechip.SimulationError(f"{path}: the generators' shares do not add up to the total")
    return shares


def share(shares, instances, run):
    missing = [name for name in instances if name not in shares]
    if missing:
        raise wholechip.SimulationError(f"{run} has no noise from {', '.join(missing)}")
    return sum(shares[name] for name in instances)


def mismatch_header(seed):
    text = wholechip.header()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=\S+$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise wholechip.SimulationError("the corner's header sets no mismatch switch or seed")
    return text


def header_temperature(text):
    match = re.search(r"^\.temp (\S+)$", text, re.MULTILINE)
    if not match:
        raise wholechip.SimulationError("the corner's header sets no temperature")
    return float(match.group(1))


# the pieces of the parameter file

def measured_sides(caps, units):
    sides = {}
    for side in model.SIDES:
        sides[side] = {
            "taps": need(caps, [f"c_tap_{side}{n}" for n in range(12)], "model_caps"),
            "feedback": need(caps, [f"c_feedback_{side}"], "model_caps")[0],
            "gain_trim": need(caps, [f"c_gain_trim_{side}{k}" for k in range(5)], "model_caps"),
            "offset_trim": need(caps, [f"c_offset_trim_{side}{k}" for k in range(4)], "model_caps"),
            "tap_units": [group(units, f"t{n}_{side}", f"b{n}_{side}") for n in range(12)],
            "feedback_units": group(units, f"sum_{side}", f"out_{side}"),
            "gain_trim_units": [group(units, f"sum_{side}", f"g{k}_{side}") for k in range(5)],
            "offset_trim_units": [group(units, f"sum_{side}", f"o{k}_{side}") for k in range(4)],
        }
    return sides


def loop_loads(caps, blocks, switches):
    """Loads of the three places in fF a side: the accumulator in its heaviest slot at mid-code,
    each delay block with the capacitors that sample it in its heaviest slot."""
    def both(name):
        return float(np.mean(need(caps, [name.format(side=side) for side in model.SIDES], "model_caps")))

    tap = [both("c_tap_{side}" + str(n)) for n in range(12)]
    bottom = [both("c_bottom_{side}" + str(n)) for n in range(12)]
    feedback = both("c_feedback_{side}")
    gain_trim = [both("c_gain_trim_{side}" + str(k)) for k in range(5)]
    offset_trim = [both("c_offset_trim_{side}" + str(k)) for k in range(4)]
    adb1, adb1_in, adb2, adb2_in = need(caps, ["c_adb1", "c_adb1_in", "c_adb2", "c_adb2_in"], "model_caps")

    dumped = max(([n for n in range(12) if model.DUMP_SLOT[n] == slot] for slot in range(4)),
                  key=lambda taps: sum(tap[n] for n in taps))
    trim_set = sum(c for k, c in enumerate(gain_trim) if trim.GAIN_CODE_NOMINAL >> k & 1)
    sum_wire = both("c_sum_total_{side}") - feedback - sum(gain_trim) - sum(offset_trim)
    out_wire = both("c_out_total_{side}") - feedback
    if sum_wire < 0 or out_wire < 0:
        raise wholechip.SimulationError("the array's summing or output node reads less than its capacitors")

    def sampling(place, slot):
        taps = [n for n, sample in model.SAMPLE_SLOT.items()
                if model.SOURCE[n] == place and sample == slot]
        load = [(tap[n], bottom[n], switches[n]) for n in taps]
        if place == "adb1" and slot == model.ADB2_SAMPLE_SLOT:
            load.append((adb2, adb2_in - adb2, blocks["adb2"]["ms"]))
        return load

    def heaviest(place):
        load = max((sampling(place, slot) for slot in range(4)), key=lambda items: sum(c for c, _, _ in items))
        return [sum(item[k] for item in load) for k in range(3)]

    femto = 1e15
    values = {
        "acc_feedback": feedback * femto,
        "acc_trim_set": trim_set * femto,
        "acc_trim_parked": (sum(gain_trim) - trim_set) * femto,
        "acc_taps": sum(tap[n] for n in dumped) * femto,
        "acc_tap_switches": sum(switches[n] for n in dumped),
        "acc_tap_bottom": sum(bottom[n] for n in dumped) * femto,
        "acc_offset": sum(offset_trim) * femto,
        "acc_sum_wire": sum_wire * femto,
        "acc_out_wire": out_wire * femto,
    }
    for place, capacitance, side_in in (("adb1", adb1, adb1_in), ("adb2", adb2, adb2_in)):
        load, load_bottom, load_switches = heaviest(place)
        values |= {
            f"{place}_flip": capacitance * femto,
            f"{place}_flip_bottom": (side_in - capacitance) * femto,
            f"{place}_flip_switches": blocks[place]["mf"],
            f"{place}_cadd": blocks[place]["cadd"],
            f"{place}_load": load * femto,
            f"{place}_load_bottom": load_bottom * femto,
            f"{place}_load_switches": load_switches,
        }
    return values


def loops(values, deck):
    result = {}
    for place in model.PLACES:
        gain, loop_gain, crossover = need(values, [f"gain_{place}", f"loop_gain_{place}", f"crossover_{place}"], deck)
        beta = loop_gain / gain
        result[place] = {"gain": gain, "beta": beta, "omega_u": 2 * math.pi * crossover / beta}
    return result


def mismatch(unit_side):
    offsets, units = [], []
    for seed in MISMATCH_SEEDS:
        name = f"model_mismatch_{seed}"
        values = block_run(name, "model_mismatch.sp", {"unit_w": unit_side, "unit_l": unit_side},
                           header=mismatch_header(seed))
        offsets += need(values, [f"offset_mv_{k}" for k in range(1, OFFSET_CELLS + 1)], name)
        units += need(values, [f"unit_ff_{k}" for k in range(1, UNIT_CELLS + 1)], name)
    offsets, units = np.array(offsets) * 1e-3, np.array(units) * 1e-15
    return float(offsets.std(ddof=1)), float(units.mean()), float(units.std(ddof=1) / units.mean())


def block_parameters():
    blocks = delay_blocks()
    units, unit_side = array_units()
    caps = block_run("model_caps", "model_caps.sp",
                     {f"{place}_{key}": value for place, sizes in blocks.items() for key, value in sizes.items()})
    loads = loop_loads(caps, blocks, tap_switches())

    corner_loop = block_run("model_loop", "model_loop.sp", loads)
    test_loop = block_run("model_loop_test", "model_loop.sp", loads, header=wholechip.header(TEST_TEMP, TEST_VDD))
    # every offset-trim bit set, the code at which the trim references reach the output most
    noise = block_run("model_noise", "model_noise.sp", loads | {"acc_offset_set": 1},
                      outputs=[f"model_noise_{place}.raw" for place in model.PLACES])
    shares = {place: noise_shares(folder() / f"model_noise_{place}.raw") for place in model.PLACES}
    offset_sigma, unit_capacitance, unit_sigma = mismatch(unit_side)

    return {
        "temperature_c": header_temperature(wholechip.header()),
        "unit_capacitance": unit_capacitance,
        "unit_sigma": unit_sigma,
        "offset_sigma": offset_sigma,
        "sides": measured_sides(caps, units),
        "adb1_capacitance": need(caps, ["c_adb1"], "model_caps")[0],
        "adb2_capacitance": need(caps, ["c_adb2"], "model_caps")[0],
        "loops": {"corner": loops(corner_loop, "model_loop"), "test": loops(test_loop, "model_loop_test")},
        "loop_taps": loads["acc_taps"] * 1e-15,
        "trim_reference": {"corner": need(corner_loop, ["trim_reference_v"], "model_loop")[0],
                           "test": need(test_loop, ["trim_reference_v"], "model_loop_test")[0]},
        "noise": {place: need(noise, [f"noise_{place}_v"], "model_noise")[0] ** 2 for place in model.PLACES},
        "sampler_noise": {place: share(shares[place], SAMPLERS[place], f"model_noise {place}")
                          for place in model.DELAY_PLACES},
        "reference_noise": {name: need(noise, [f"noise_{name}_v"], "model_noise")[0] ** 2
                            for name in model.REFERENCES},
        "cmfb_capacitance": need(caps, ["c_cmfb"], "model_caps")[0],
    }, shares


def transistor_gain_db():
    trims = wholechip.trim_pins(trim.encode_gain_code(trim.GAIN_CODE_NOMINAL), trim.encode_offset_code(0))
    fit = wholechip.tone_fit(model.GAIN_FREQUENCY, trims, INPUT_AMPLITUDE, clock="digital")
    return measure.gain_db(fit.amplitude, INPUT_AMPLITUDE, model.GAIN_FREQUENCY)


def write_draws(judgements):
    """Each draw's trim and its shape after trim, for the datasheet's histogram."""
    lines = ["draw accepted passed gain_code offset_code shape_5k_db shape_25k_db shape_50k_db"]
    for n, j in enumerate(judgements):
        shape = j.shape_db or (math.nan,) * 3
        lines.append(f"{n} {int(j.accepted)} {int(j.passed)} {j.gain_code} {j.offset_code} "
                     + " ".join(f"{value:.5f}" for value in shape))
    (folder() / "yield_draws.txt").write_text("\n".join(lines) + "\n")


def main():
    transistors, (table, shares) = wholechip.in_parallel(transistor_gain_db, block_parameters)
    path = folder() / "model_parameters.json"
    path.write_text(model.dumps(table))
    try:
        parameters = model.load_parameters(path)
        gains = model.tap_gains(parameters, model.nominal(parameters))
        model_gain = model.gain_db(model.GAIN_FREQUENCY, gains)
        variance = model.noise_by_slot(parameters)
        terms = model.noise_terms(parameters)
        rng = np.random.default_rng(DRAW_SEED)
        sides = [model.noise_terms(parameters, part=model.draw(parameters, rng))["sides"].mean() for _ in range(DRAWS)]
        judgements = model.yield_draws(parameters, DRAWS, DRAW_SEED, V_DC)
        write_draws(judgements)
        passed = [j for j in judgements if j.accepted]
        print(f"adb1_pf = {parameters.adb1_capacitance * 1e12:.4f}")
        print(f"offset_sigma_mv = {parameters.offset_sigma * 1e3:.4f}")
        print(f"unit_sigma_pct = {parameters.unit_sigma * 100:.4f}")
        for place in model.PLACES:
            loop = parameters.loops["corner"][place]
            print(f"gain_{place}_db = {20 * math.log10(loop.gain):.2f}")
            print(f"beta_{place} = {loop.beta:.4f}")
            print(f"noise_{place}_ota_uvrms = {math.sqrt(parameters.noise[place]) * 1e6:.1f}")
            print(f"noise_{place}_cmfb_uvrms = {math.sqrt(share(shares[place], [CMFB[place]], place)) * 1e6:.2f}")
            print(f"noise_{place}_bias_uvrms = {math.sqrt(share(shares[place], [BIAS[place]], place)) * 1e6:.2f}")
        for place in model.DELAY_PLACES:
            print(f"noise_{place}_samplers_uvrms = {math.sqrt(parameters.sampler_noise[place]) * 1e6:.1f}")
        trim_path = share(shares["acc"], [BIAS["acc"], *TRIM_SWITCHES], "acc")
        print(f"noise_acc_trim_uvrms = {math.sqrt(trim_path) * 1e6:.2f}")
        print(f"cmfb_pf = {parameters.cmfb_capacitance * 1e12:.4f}")
        for name, values in terms.items():
            print(f"noise_from_{name}_uvrms = {math.sqrt(values.mean()) * 1e6:.3g}")
        print(f"noise_from_sides_worst_uvrms = {math.sqrt(max(sides)) * 1e6:.3g}")
        print(f"noise_worst_slot_uvrms = {math.sqrt(variance.max()) * 1e6:.1f}")
        print(f"noise_uvrms = {model.noise_uvrms(parameters):.1f}")
        print(f"yield_rejected = {len(judgements) - len(passed)}")
        if passed:
            print(f"yield_worst_shape_db = {model.worst(s for j in passed for s in j.shape_db):.4f}")
            print(f"yield_worst_gain_err_db = {model.worst(j.gain_err_db for j in passed):.4f}")
        print(f"yield_pct = {model.yield_pct(judgements):.1f}")
        print(f"model_gain_25k_db = {model_gain:.4f}")
        print(f"transistor_gain_25k_db = {transistors:.4f}")
        print(f"model_gain_diff_db = {model_gain - transistors:.4f}")
    except model.ModelError as error:
        raise wholechip.SimulationError(f"model: {error}") from None


if __name__ == "__main__":
    wholechip.run_bench("model", main)
