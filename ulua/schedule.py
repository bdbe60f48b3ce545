from dataclasses import dataclass

import numpy as np

from ulua import prototype

TICKS_PER_SLOT = 16
SLOTS_PER_PERIOD = 4
TICKS_PER_PERIOD = TICKS_PER_SLOT * SLOTS_PER_PERIOD
FRAME = 2 * TICKS_PER_PERIOD
CLOCK_RATE = 32e6


def tick_of(period, slot, tick):
    """clk cycle number, counted from release, of tick k of slot s of period p."""
    return TICKS_PER_PERIOD * period + TICKS_PER_SLOT * slot + tick


def position(tick):
    """(period, slot, tick within the slot) of a clk cycle counted from release."""
    period, rest = divmod(tick, TICKS_PER_PERIOD)
    slot, tick_in_slot = divmod(rest, TICKS_PER_SLOT)
    return period, slot, tick_in_slot


def _slots(first, last, slots=range(SLOTS_PER_PERIOD), periods=(0, 1)):
    return [(tick_of(period, slot, first), tick_of(period, slot, last))
            for period in periods for slot in slots]


# high spans as (first, last) ticks of an even and an odd period, wrapping past the frame
SPANS = {
    "dac_load": _slots(0, 0, slots=[0]),
    "acc_rst": _slots(1, 2),
    "acc_xfer": _slots(4, 15),
    "out_valid": _slots(4, 14),
    "cm1": _slots(1, 7),
    "cm2": _slots(9, 15),
    "ota_rst": [],
    "in_smp": _slots(3, 12, slots=[0]),
    "in_top": _slots(3, 11, slots=[0]),
    "adb1_smp_a": _slots(3, 12, slots=[0], periods=[0]),
    "adb1_smp_b": _slots(3, 12, slots=[0], periods=[1]),
    "adb1_top_a": _slots(3, 11, slots=[0], periods=[0]),
    "adb1_top_b": _slots(3, 11, slots=[0], periods=[1]),
    "adb1_flip_a": [(tick_of(0, 3, 1), tick_of(1, 2, 15))],
    "adb1_flip_b": [(tick_of(1, 3, 1), tick_of(2, 2, 15))],
    "adb2_smp_a": _slots(1, 14, slots=[2], periods=[0]),
    "adb2_smp_b": _slots(1, 14, slots=[2], periods=[1]),
    "adb2_top_a": _slots(1, 13, slots=[2], periods=[0]),
    "adb2_top_b": _slots(1, 13, slots=[2], periods=[1]),
    "adb2_flip_a": [(tick_of(1, 1, 1), tick_of(2, 0, 15))],
    "adb2_flip_b": [(tick_of(0, 1, 1), tick_of(1, 0, 15))],
    "adb1_sum_a": [(tick_of(0, 3, 1), tick_of(1, 2, 14))],
    "adb1_sum_b": [(tick_of(1, 3, 1), tick_of(2, 2, 14))],
    "adb2_sum_a": [(tick_of(1, 1, 1), tick_of(2, 0, 14))],
    "adb2_sum_b": [(tick_of(0, 1, 1), tick_of(1, 0, 14))],
    **{f"smp_s[{slot}]": _slots(1, 14, slots=[slot]) for slot in range(SLOTS_PER_PERIOD)},
    **{f"top_s[{slot}]": _slots(1, 13, slots=[slot]) for slot in range(SLOTS_PER_PERIOD)},
    **{f"dump_s[{slot}]": _slots(4, 15, slots=[slot]) for slot in range(SLOTS_PER_PERIOD)},
}

RESET_STATE = {name: 0 for name in SPANS} | {
    "ota_rst": 1,
    "acc_rst": 1,
    "cm1": 1,
    "adb1_flip_a": 1,
    "adb1_flip_b": 1,
    "adb2_flip_a": 1,
    "adb2_flip_b": 1,
    "adb1_sum_a": 1,
    "adb1_sum_b": 1,
    "adb2_sum_a": 1,
    "adb2_sum_b": 1,
    **{f"dump_s[{slot}]": 1 for slot in range(SLOTS_PER_PERIOD)},
}


def _frame(spans):
    high = np.zeros(FRAME, dtype=bool)
    for first, last in spans:
        high[np.arange(first, last + 1) % FRAME] = True
    return high


SCHEDULE = {name: _frame(spans) for name, spans in SPANS.items()}


def level(name, tick):
    """Level of an output during a clk cycle counted from release (negative: held in reset)."""
    if tick < 0:
        return RESET_STATE[name]
    return int(SCHEDULE[name][tick % FRAME])


def waveform(name, ticks):
    """Levels of an output for the first ticks cycles after release."""
    return np.resize(SCHEDULE[name], ticks).astype(int)


def gap(first, second):
    """Fewest whole ticks between a high tick of one output and a high tick of the other,
    or -1 when they are high together. Both repeat every two periods."""
    high_first = np.flatnonzero(SCHEDULE[first])
    high_second = np.flatnonzero(SCHEDULE[second])
    if not len(high_first) or not len(high_second):
        raise ValueError(f"{first if not len(high_first) else second} is never high")
    distance = np.abs(np.subtract.outer(high_first, high_second)) % FRAME
    distance = np.minimum(distance, FRAME - distance)
    return int(distance.min()) - 1


class SwitchConflict(RuntimeError):
    pass


@dataclass(frozen=True)
class Tap:
    units: float
    source: str
    sample_slot: int
    dump_slot: int
    crossed: bool

    @property
    def sample_switches(self):
        if self.source == "input" and self.sample_slot == 0:
            return "in_smp", "in_top"
        return f"smp_s[{self.sample_slot}]", f"top_s[{self.sample_slot}]"

    @property
    def dump_switch(self):
        return f"dump_s[{self.dump_slot}]"


# source, sample slot and dump slot of h0..h11
ROUTES = [
    ("input", 0, 1), ("input", 0, 2), ("input", 0, 3),
    ("adb1", 3, 0), ("adb1", 3, 1), ("adb1", 0, 2), ("adb1", 1, 3),
    ("adb1", 2, 0), ("adb1", 2, 1),
    ("adb2", 1, 2), ("adb2", 2, 3), ("adb2", 3, 0),
]

TAPS = tuple(Tap(abs(float(weight)), source, sample_slot, dump_slot, bool(weight < 0))
             for weight, (source, sample_slot, dump_slot) in zip(prototype.TAPS, ROUTES))

C_ADB1 = 50.0
C_ADB2 = 12.5


class _FlipAround:
    """Active delayed block with two flip-around capacitors that alternate each period."""

    def __init__(self, name, capacitance):
        self.name = name
        self.capacitance = dict(zip("ab", capacitance))
        self.charge = {"a": 0.0, "b": 0.0}

    def step(self, levels, v_in, where):
        for side in "ab":
            sample = levels[f"{self.name}_smp_{side}"]
            top = levels[f"{self.name}_top_{side}"]
            flip = levels[f"{self.name}_flip_{side}"]
            if flip and (sample or top):
                raise SwitchConflict(f"{self.name} capacitor {side} samples while in the loop at {where}")
            if sample and top:
                self.charge[side] = self.capacitance[side] * v_in

        in_loop = [side for side in "ab" if levels[f"{self.name}_flip_{side}"]]
        if len(in_loop) > 1:
            raise SwitchConflict(f"{self.name} has both capacitors in the loop at {where}")
        if not in_loop:
            return np.nan
        side = in_loop[0]
        return self.charge[side] / self.capacitance[side]


def run(x, taps=TAPS, c_feedback=prototype.C_FEEDBACK, c_adb1=(C_ADB1, C_ADB1),
        c_adb2=(C_ADB2, C_ADB2)):
    """Walk the schedule tick by tick from release with ideal switches and OTAs.

    x holds one DAC value per input period. Returns the next stage's held samples,
    one per slot (4 len(x) of them), each taken at the falling edge of out_valid.
    """
    x = np.asarray(x, dtype=float)
    adb1 = _FlipAround("adb1", c_adb1)
    adb2 = _FlipAround("adb2", c_adb2)
    tap_charge = [0.0] * len(taps)
    feedback_charge = 0.0
    v_dac = 0.0
    periods_loaded = 0
    tracked = np.nan
    held = []
    previous = {name: RESET_STATE[name] for name in SCHEDULE}

    for tick in range(len(x) * TICKS_PER_PERIOD):
        levels = {name: int(high[tick % FRAME]) for name, high in SCHEDULE.items()}
        where = "period {}, slot S{}, tick {}".format(*position(tick))

        # dac update on the rising edge of dac_load
        if levels["dac_load"] and not previous["dac_load"]:
            v_dac = x[periods_loaded]
            periods_loaded += 1

        # delay blocks
        v_adb1 = adb1.step(levels, v_dac, where)
        v_adb2 = adb2.step(levels, v_adb1, where)
        sources = {"input": v_dac, "adb1": v_adb1, "adb2": v_adb2}

        # tap sampling, bottom plate on the source and top plate on vcmi
        for index, tap in enumerate(taps):
            sample_switch, top_switch = tap.sample_switches
            sample, top = levels[sample_switch], levels[top_switch]
            if levels[tap.dump_switch] and (sample or top):
                raise SwitchConflict(f"tap h{index} samples and dumps at {where}")
            if sample and top:
                sign = -1.0 if tap.crossed else 1.0
                tap_charge[index] = sign * tap.units * sources[tap.source]

        # accumulator reset and transfer
        if levels["acc_rst"] and levels["acc_xfer"]:
            raise SwitchConflict(f"accumulator reset during transfer at {where}")
        if levels["acc_rst"]:
            feedback_charge = 0.0
        for index, tap in enumerate(taps):
            if not levels[tap.dump_switch]:
                continue
            if levels["acc_xfer"]:
                feedback_charge += tap_charge[index]
            elif not levels["acc_rst"]:
                raise SwitchConflict(f"tap h{index} dumps into an open loop at {where}")
            tap_charge[index] = 0.0
        if levels["acc_xfer"]:
            v_acc = feedback_charge / c_feedback
        elif levels["acc_rst"]:
            v_acc = 0.0
        else:
            v_acc = np.nan

        # next stage tracks while out_valid is high
        if levels["out_valid"]:
            tracked = v_acc
        elif previous["out_valid"]:
            held.append(tracked)

        previous = levels

    return np.array(held)

