import json
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ulua import prototype, schedule, trim

BOLTZMANN = 1.380649e-23
TICK = 1 / schedule.CLOCK_RATE
SIDES = ("p", "n")
PLACES = ("acc", "adb1", "adb2")
DELAY_PLACES = ("adb1", "adb2")
REFERENCES = ("vcm", "vcmi")
CONDITIONS = ("corner", "test")

# where each tap reads and when: tap n is polyphase m = n mod 4 and dumps in slot m + 1
SOURCE = ("input",) * 3 + ("adb1",) * 6 + ("adb2",) * 3
DUMP_SLOT = tuple((n % prototype.INTERPOLATION + 1) % prototype.INTERPOLATION for n in range(12))
SAMPLE_SLOT = {3: 3, 4: 3, 5: 0, 6: 1, 7: 2, 8: 2, 9: 1, 10: 2, 11: 3}
FLIP_SLOT = {"adb1": 3, "adb2": 1}
ADB2_SAMPLE_SLOT = 2
SIGN = tuple(int(np.sign(tap)) for tap in prototype.TAPS)
UNITS = tuple(int(abs(tap)) for tap in prototype.TAPS)


def _span_ticks(name):
    first, last = schedule.SPANS[name][0]
    return last - first + 1


# settling windows: the accumulator while out_valid is high, a delay block from the first
# tick of its flip to the instant at which a sampling top plate opens
ACC_WINDOW = _span_ticks("out_valid") * TICK
FLIP_START_TICK = schedule.SPANS["adb1_flip_a"][0][0] % schedule.TICKS_PER_SLOT
TOP_OPEN_TICK = schedule.SPANS["top_s[0]"][0][1] + 1


def adb_window(place, sample_slot):
    slots = (sample_slot - FLIP_SLOT[place]) % schedule.SLOTS_PER_PERIOD
    return (slots * schedule.TICKS_PER_SLOT + TOP_OPEN_TICK - FLIP_START_TICK) * TICK


SHAPE_FREQUENCIES = (5e3, 25e3, 50e3)
SHAPE_LIMIT_DB = 0.25
GAIN_LIMIT_DB = 0.2
GAIN_FREQUENCY = 25e3


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    gain: float
    beta: float
    omega_u: float

    def closed(self):
        """Charge-transfer gain of the loop at DC, 1/(1 + 1/(A beta))."""
        return 1 / (1 + 1 / (self.gain * self.beta))

    def held(self):
        """DC gain of a flip-around delay, 1/(1 + 1/A). Its summing node is never reset, so the
        parasitic charge carries over from period to period and only the capacitor's own share
        of the error stays at DC."""
        return 1 / (1 + 1 / self.gain)

    def settled(self, window):
        """Share of the step reached after window, 1 - exp(-t beta omega_u)."""
        return 1 - math.exp(-window * self.beta * self.omega_u)


@dataclass(frozen=True)
class Side:
    """Capacitances of one side of the array in farads, each with the areas of the units
    that it is made of (1 for a whole unit)."""
    taps: tuple
    feedback: float
    gain_trim: tuple
    offset_trim: tuple
    tap_units: tuple
    feedback_units: tuple
    gain_trim_units: tuple
    offset_trim_units: tuple

    def feedback_at(self, gain_code):
        return self.feedback + sum(c for bit, c in enumerate(self.gain_trim) if gain_code >> bit & 1)

    def offset_trim_at(self, magnitude):
        return sum(c for bit, c in enumerate(self.offset_trim) if magnitude >> bit & 1)


@dataclass(frozen=True)
class Parameters:
    temperature_c: float
    unit_capacitance: float
    unit_sigma: float
    offset_sigma: float
    sides: dict
    adb1_capacitance: float
    adb2_capacitance: float
    loops: dict
    loop_taps: float
    trim_reference: dict
    noise: dict
    sampler_noise: dict
    reference_noise: dict
    cmfb_capacitance: float

    @property
    def kt(self):
        return BOLTZMANN * (self.temperature_c + 273.15)


@dataclass(frozen=True)
class Draw:
    sides: dict
    offsets: dict


# parameter file

def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ModelError(f"{where}: {value} is not finite")
    if positive and value <= 0:
        raise ModelError(f"{where}: {value} is not positive")
    if not positive and value < 0:
        raise ModelError(f"{where}: {value} is negative")
    return float(value)


def _temperature(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a temperature")
    if value <= -273.15:
        raise ModelError(f"{where}: {value} C is below absolute zero")
    return float(value)


def _field(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where}: not a table")
    if key not in table:
        raise ModelError(f"{where}: no {key}")
    return table[key]


def _list(table, key, where, length, read, what):
    values = _field(table, key, where)
    if not isinstance(values, list) or len(values) != length:
        raise ModelError(f"{where}.{key}: {length} {what} are needed")
    return tuple(read(value, f"{where}.{key}[{i}]") for i, value in enumerate(values))


def _numbers(table, key, where, length):
    return _list(table, key, where, length, _number, "numbers")


def _unit_areas(group, where):
    if not isinstance(group, list) or not group:
        raise ModelError(f"{where}: not a list of unit areas")
    return tuple(_number(area, where) for area in group)


def _units(table, key, where, length):
    return _list(table, key, where, length, _unit_areas, "lists of unit areas")


def _side(table, where):
    return Side(
        taps=_numbers(table, "taps", where, 12),
        feedback=_number(_field(table, "feedback", where), f"{where}.feedback"),
        gain_trim=_numbers(table, "gain_trim", where, 5),
        offset_trim=_numbers(table, "offset_trim", where, 4),
        tap_units=_units(table, "tap_units", where, 12),
        feedback_units=_unit_areas(_field(table, "feedback_units", where), f"{where}.feedback_units"),
        gain_trim_units=_units(table, "gain_trim_units", where, 5),
        offset_trim_units=_units(table, "offset_trim_units", where, 4),
    )


def _loop(table, where):
    return Loop(*(_number(_field(table, key, where), f"{where}.{key}") for key in ("gain", "beta", "omega_u")))


def parameters_from_dict(table, where="parameters"):
    loops = _field(table, "loops", where)
    noise = _field(table, "noise", where)
    samplers = _field(table, "sampler_noise", where)
    references = _field(table, "reference_noise", where)
    reference = _field(table, "trim_reference", where)
    parameters = Parameters(
        temperature_c=_temperature(_field(table, "temperature_c", where), f"{where}.temperature_c"),
        unit_capacitance=_number(_field(table, "unit_capacitance", where), f"{where}.unit_capacitance"),
        unit_sigma=_number(_field(table, "unit_sigma", where), f"{where}.unit_sigma", positive=False),
        offset_sigma=_number(_field(table, "offset_sigma", where), f"{where}.offset_sigma", positive=False),
        sides={side: _side(_field(_field(table, "sides", where), side, f"{where}.sides"), f"{where}.sides.{side}")
               for side in SIDES},
        adb1_capacitance=_number(_field(table, "adb1_capacitance", where), f"{where}.adb1_capacitance"),
        adb2_capacitance=_number(_field(table, "adb2_capacitance", where), f"{where}.adb2_capacitance"),
        loops={condition: {place: _loop(_field(_field(loops, condition, f"{where}.loops"), place,
                                               f"{where}.loops.{condition}"),
                                        f"{where}.loops.{condition}.{place}")
                           for place in PLACES}
               for condition in CONDITIONS},
        loop_taps=_number(_field(table, "loop_taps", where), f"{where}.loop_taps"),
        trim_reference={condition: _number(_field(reference, condition, f"{where}.trim_reference"),
                                           f"{where}.trim_reference.{condition}")
                        for condition in CONDITIONS},
        noise={place: _number(_field(noise, place, f"{where}.noise"), f"{where}.noise.{place}", positive=False)
               for place in PLACES},
        sampler_noise={place: _number(_field(samplers, place, f"{where}.sampler_noise"),
                                      f"{where}.sampler_noise.{place}", positive=False)
                       for place in DELAY_PLACES},
        reference_noise={name: _number(_field(references, name, f"{where}.reference_noise"),
                                       f"{where}.reference_noise.{name}", positive=False)
                         for name in REFERENCES},
        cmfb_capacitance=_number(_field(table, "cmfb_capacitance", where), f"{where}.cmfb_capacitance"),
    )
    for place in DELAY_PLACES:
        if parameters.sampler_noise[place] > parameters.noise[place]:
            raise ModelError(f"{where}.sampler_noise.{place}: {parameters.sampler_noise[place]:.4g} V^2 "
                             f"is more than the place's own {parameters.noise[place]:.4g} V^2")
    return parameters


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a JSON parameter file ({error})") from None
    return parameters_from_dict(table, where=str(path))


def parameters_to_dict(parameters):
    def side(values):
        return {
            "taps": list(values.taps), "feedback": values.feedback,
            "gain_trim": list(values.gain_trim), "offset_trim": list(values.offset_trim),
            "tap_units": [list(group) for group in values.tap_units],
            "feedback_units": list(values.feedback_units),
            "gain_trim_units": [list(group) for group in values.gain_trim_units],
            "offset_trim_units": [list(group) for group in values.offset_trim_units],
        }

    return {
        "temperature_c": parameters.temperature_c,
        "unit_capacitance": parameters.unit_capacitance,
        "unit_sigma": parameters.unit_sigma,
        "offset_sigma": parameters.offset_sigma,
        "sides": {name: side(values) for name, values in parameters.sides.items()},
        "adb1_capacitance": parameters.adb1_capacitance,
        "adb2_capacitance": parameters.adb2_capacitance,
        "loops": {condition: {place: {"gain": loop.gain, "beta": loop.beta, "omega_u": loop.omega_u}
                              for place, loop in loops.items()}
                  for condition, loops in parameters.loops.items()},
        "loop_taps": parameters.loop_taps,
        "trim_reference": dict(parameters.trim_reference),
        "noise": dict(parameters.noise),
        "sampler_noise": dict(parameters.sampler_noise),
        "reference_noise": dict(parameters.reference_noise),
        "cmfb_capacitance": parameters.cmfb_capacitance,
    }


def dumps(table):
    """JSON with every list of numbers on one line."""
    text = json.dumps(table, indent=1)
    return re.sub(r"\[[^\[\]{}]*\]", lambda match: json.dumps(json.loads(match.group(0))), text) + "\n"


def write_parameters(parameters, path):
    Path(path).write_text(dumps(parameters_to_dict(parameters)))


# mismatch draws

def nominal(parameters):
    return Draw(sides=dict(parameters.sides), offsets={place: 0.0 for place in PLACES})


def _drawn(capacitance, units, parameters, rng):
    # each unit its own draw, relative sigma scaling with one over the root of its area
    areas = np.asarray(units, dtype=float)
    spread = parameters.unit_sigma * parameters.unit_capacitance * np.sqrt(areas)
    return float(capacitance + spread @ rng.standard_normal(len(areas)))


def draw(parameters, rng):
    sides = {}
    for name, side in parameters.sides.items():
        sides[name] = replace(
            side,
            taps=tuple(_drawn(c, u, parameters, rng) for c, u in zip(side.taps, side.tap_units)),
            feedback=_drawn(side.feedback, side.feedback_units, parameters, rng),
            gain_trim=tuple(_drawn(c, u, parameters, rng) for c, u in zip(side.gain_trim, side.gain_trim_units)),
            offset_trim=tuple(_drawn(c, u, parameters, rng)
                              for c, u in zip(side.offset_trim, side.offset_trim_units)),
        )
    offsets = {place: float(parameters.offset_sigma * rng.standard_normal()) for place in PLACES}
    return Draw(sides=sides, offsets=offsets)


# transfer

def source_gains(loops):
    """Gain of the path from the input to the capacitor of each tap as it samples."""
    adb1 = {slot: loops["adb1"].held() * loops["adb1"].settled(adb_window("adb1", slot))
            for slot in range(schedule.SLOTS_PER_PERIOD)}
    adb2 = {slot: loops["adb2"].held() * loops["adb2"].settled(adb_window("adb2", slot))
            for slot in range(schedule.SLOTS_PER_PERIOD)}
    gains = []
    for n, source in enumerate(SOURCE):
        if source == "input":
            gains.append(1.0)
        elif source == "adb1":
            gains.append(adb1[SAMPLE_SLOT[n]])
        else:
            gains.append(adb1[ADB2_SAMPLE_SLOT] * adb2[SAMPLE_SLOT[n]])
    return np.array(gains)


def tap_gains(parameters, part, gain_code=trim.GAIN_CODE_NOMINAL, condition="corner"):
    """Signed charge gain of every tap, C_i/C_f 1/(1 + 1/(A beta)) (1 - exp(-t beta omega_u)),
    with the path from the input, averaged over the two sides."""
    loops = parameters.loops[condition]
    ratio = np.mean([np.array(side.taps) / side.feedback_at(gain_code) for side in part.sides.values()], axis=0)
    accumulator = loops["acc"].closed() * loops["acc"].settled(ACC_WINDOW)
    return np.array(SIGN) * ratio * accumulator * source_gains(loops)


def output_hold(frequency):
    frequency = np.asarray(frequency, dtype=float)
    return np.sinc(frequency / prototype.OUTPUT_RATE) * np.exp(-1j * np.pi * frequency / prototype.OUTPUT_RATE)


def response(frequency, gains):
    """H(f) of the polyphase sums of the tap gains, with the output hold."""
    return prototype.response(frequency, taps=gains, c_feedback=1.0) * output_hold(frequency)


def gain_db(frequency, gains):
    """Gain against the prototype with the same output hold, in dB."""
    ideal = prototype.response(frequency) * output_hold(frequency)
    return float(20 * np.log10(np.abs(response(frequency, gains)) / np.abs(ideal)))


def slot_dc_gains(gains):
    return np.array([sum(gains[n] for n in range(12) if DUMP_SLOT[n] == slot)
                     for slot in range(schedule.SLOTS_PER_PERIOD)])


def slot_offsets(parameters, part, gain_code, offset_code, condition):
    """Output offset of each slot: the accumulator OTA's at 1/beta, the delay blocks' through
    the taps that read them, and the offset trim's charge."""
    loops = parameters.loops[condition]
    gains = tap_gains(parameters, part, gain_code, condition)
    adb1 = part.offsets["adb1"] / loops["adb1"].beta
    adb2 = adb1 + part.offsets["adb2"] / loops["adb2"].beta
    source = {"input": 0.0, "adb1": adb1, "adb2": adb2}
    carried = np.array([gains[n] * source[SOURCE[n]] for n in range(12)])
    magnitude = abs(offset_code)
    step = sum(side.offset_trim_at(magnitude) / side.feedback_at(gain_code) for side in part.sides.values())
    trimmed = math.copysign(1, offset_code) * step * parameters.trim_reference[condition] if magnitude else 0.0
    return np.array([part.offsets["acc"] / loops["acc"].beta + trimmed
                     + carried[[n for n in range(12) if DUMP_SLOT[n] == slot]].sum()
                     for slot in range(schedule.SLOTS_PER_PERIOD)])


# trim and judgement

@dataclass(frozen=True)
class Judgement:
    accepted: bool
    gain_code: int
    offset_code: int
    shape_db: tuple
    gain_err_db: float
    passed: bool


def reading(parameters, part, gain_pins, offset_pins, v_dc):
    """(y_plus, y_minus) of the swapped-sign DC pair at the test conditions, each the mean of one
    held sample of every slot."""
    gain_code = trim.decode_gain_code(gain_pins)
    offset_code = trim.decode_offset_code(offset_pins)
    gain = slot_dc_gains(tap_gains(parameters, part, gain_code, "test")).mean()
    offset = slot_offsets(parameters, part, gain_code, offset_code, "test").mean()
    return offset + gain * v_dc, offset - gain * v_dc


def judge(parameters, part, v_dc):
    """Trim one draw with the production procedure, then hold its codes at the corner."""
    try:
        result = trim.trim(lambda gain_pins, offset_pins: reading(parameters, part, gain_pins, offset_pins, v_dc),
                           lambda gain_pins, offset_pins: None, v_dc)
    except trim.TrimError:
        return Judgement(False, None, None, (), math.nan, False)
    if not result.accepted:
        return Judgement(False, result.gain_code, result.offset_code, (), math.nan, False)
    gains = tap_gains(parameters, part, result.gain_code, "corner")
    shape = tuple(gain_db(frequency, gains) for frequency in SHAPE_FREQUENCIES)
    gain_err = shape[SHAPE_FREQUENCIES.index(GAIN_FREQUENCY)]
    passed = all(abs(value) <= SHAPE_LIMIT_DB for value in shape) and abs(gain_err) <= GAIN_LIMIT_DB
    return Judgement(True, result.gain_code, result.offset_code, shape, gain_err, passed)


def yield_pct(judgements):
    if not judgements:
        raise ModelError("no draws to judge")
    return 100.0 * sum(j.passed for j in judgements) / len(judgements)


def worst(values):
    """The value of largest magnitude, the positive one on a tie, whatever the order."""
    values = list(values)
    if not values:
        raise ModelError("no value to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"a value to pick the worst from is not finite: {values}")
    return max(values, key=lambda value: (abs(value), value))


def yield_draws(parameters, count, seed, v_dc):
    rng = np.random.default_rng(seed)
    return [judge(parameters, draw(parameters, rng), v_dc) for _ in range(count)]


# noise

# a CMFB joins its switched capacitors to the outputs at the start of cm2, and each place's
# output is read once a slot: the accumulator's as out_valid falls, a delay block's as the
# top plates that sample it open
CMFB_JOIN_TICK = schedule.SPANS["cm2"][0][0] % schedule.TICKS_PER_SLOT
READ_TICK = {"acc": schedule.SPANS["out_valid"][0][1] + 1, "adb1": TOP_OPEN_TICK, "adb2": TOP_OPEN_TICK}


def reset_variance(parameters, feedback):
    """The summing node's reset charge, kT C per side over C_f^2, with C the node's own capacitance
    without its dumped taps, from the loop's beta. Every capacitor on the node shares that kT C,
    so the noise on the trim capacitors' far plates as the reset opens is part of it."""
    beta = parameters.loops["corner"]["acc"].beta
    capacitance = {name: feedback[name] / beta - parameters.loop_taps for name in SIDES}
    if min(capacitance.values()) <= 0:
        raise ModelError(f"the accumulator's beta {beta:.4g} leaves no summing node "
                         f"beside {parameters.loop_taps:.4g} F of taps")
    return sum(parameters.kt * capacitance[name] / feedback[name] ** 2 for name in SIDES)


def tap_variance(parameters, part, feedback, taps):
    """The charge that each tap sampled, kT C_i per side over C_f^2."""
    return sum(parameters.kt * side.taps[n] / feedback[name] ** 2 for name, side in part.sides.items() for n in taps)


def cmfb_variance(parameters, place):
    """What a CMFB's sampled kT/C leaves on the differential output of its place when it is read.

    The switched capacitors of the two sides sample vcm - cmref apart, and the difference of their
    charges reaches the outputs as a step of at most 2 kT/C_cm when cm2 joins them. The loop has
    settled that step to exp(-t beta omega_u) by the read. Their common part moves only the common
    mode."""
    loop = parameters.loops["corner"][place]
    window = (READ_TICK[place] - CMFB_JOIN_TICK) * TICK
    return 2 * parameters.kt / parameters.cmfb_capacitance * (1 - loop.settled(window)) ** 2


def delay_variance(parameters, place):
    """A delay block's own noise on its output as the taps read it: the kT/C that its capacitors
    sampled, its place's .noise less the share of the switches that sample the block, which the
    readers' own kT/C already holds, and its CMFB's kT/C."""
    capacitance = {"adb1": parameters.adb1_capacitance, "adb2": parameters.adb2_capacitance}[place]
    return (2 * parameters.kt / capacitance + parameters.noise[place] - parameters.sampler_noise[place]
            + cmfb_variance(parameters, place))


def unequal_sides_variance(parameters, part, feedback, taps):
    """Common-mode noise that reaches the differential output of a slot because its two sides differ.

    The dumped taps sampled vcmi on their top plates and put vcm on their bottom plates, so both
    references reach the output through r_p - r_n, each side's dumped taps over its feedback
    capacitor; the taps are taken to sample at one instant. The accumulator CMFB's common-mode
    kT/C, at most kT/(2 C_cm), reaches it through the feedback capacitors' relative difference."""
    ratio = {name: sum(side.taps[n] for n in taps) / feedback[name] for name, side in part.sides.items()}
    references = parameters.reference_noise["vcm"] + parameters.reference_noise["vcmi"]
    feedback_difference = (feedback["p"] - feedback["n"]) / (0.5 * (feedback["p"] + feedback["n"]))
    return ((ratio["p"] - ratio["n"]) ** 2 * references
            + feedback_difference ** 2 * parameters.kt / (2 * parameters.cmfb_capacitance))


def noise_terms(parameters, gain_code=trim.GAIN_CODE_NOMINAL, part=None):
    """Differential output noise variance of each slot in V^2, source by source.

    The accumulator's .noise is its sampled variance, since the held output folds the whole band
    into 0 to 1 MHz; the bench takes it with every offset-trim bit set, so the trim references'
    noise is in it. The reset charge and every dumped tap's kT/C come on top, and each delay
    block's own noise reaches the output through the taps that read it."""
    part = nominal(parameters) if part is None else part
    gains = tap_gains(parameters, part, gain_code)
    feedback = {name: side.feedback_at(gain_code) for name, side in part.sides.items()}
    adb1 = delay_variance(parameters, "adb1")
    source = {"input": 0.0, "adb1": adb1, "adb2": adb1 + delay_variance(parameters, "adb2")}
    reset = reset_variance(parameters, feedback)
    cmfb = cmfb_variance(parameters, "acc")

    terms = {name: [] for name in ("acc", "reset", "taps", "delay", "cmfb", "sides")}
    for slot in range(schedule.SLOTS_PER_PERIOD):
        taps = [n for n in range(12) if DUMP_SLOT[n] == slot]
        terms["acc"].append(parameters.noise["acc"])
        terms["reset"].append(reset)
        terms["taps"].append(tap_variance(parameters, part, feedback, taps))
        terms["delay"].append(sum(gains[n] ** 2 * source[SOURCE[n]] for n in taps))
        terms["cmfb"].append(cmfb)
        terms["sides"].append(unequal_sides_variance(parameters, part, feedback, taps))
    return {name: np.array(values) for name, values in terms.items()}


def noise_by_slot(parameters, gain_code=trim.GAIN_CODE_NOMINAL, part=None):
    return sum(noise_terms(parameters, gain_code, part).values())


def noise_uvrms(parameters, gain_code=trim.GAIN_CODE_NOMINAL, part=None):
    """Rms output noise from 0 to 1 MHz: the mean variance of the four slots, which is the power of
    the 2 MS/s sequence."""
    return float(1e6 * math.sqrt(noise_by_slot(parameters, gain_code, part).mean()))
