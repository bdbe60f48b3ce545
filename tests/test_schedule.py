import dataclasses

import numpy as np
import pytest

from ulua import prototype, schedule
from ulua.schedule import tick_of

PERIODS = 16


@pytest.fixture(scope="module")
def x():
    return np.random.default_rng(20).uniform(-0.5, 0.5, PERIODS)


def matches_interpolator(x, **model):
    try:
        held = schedule.run(x, **model)
    except schedule.SwitchConflict:
        return False
    y = prototype.interpolate(x)
    return held[0] == 0.0 and np.allclose(held[1:], y[:-1], rtol=0, atol=1e-12)


def with_tap(index, **change):
    taps = list(schedule.TAPS)
    taps[index] = dataclasses.replace(taps[index], **change)
    return tuple(taps)


# schedule table

def high_ticks(name, period, slot):
    return {tick for tick in range(16) if schedule.level(name, tick_of(period, slot, tick))}


EVERY_SLOT = {
    "acc_rst": {1, 2},
    "acc_xfer": set(range(4, 16)),
    "out_valid": set(range(4, 15)),
    "cm1": set(range(1, 8)),
    "cm2": set(range(9, 16)),
    "ota_rst": set(),
}


@pytest.mark.parametrize("name", EVERY_SLOT)
def test_outputs_repeated_every_slot(name):
    for period in range(2):
        for slot in range(4):
            assert high_ticks(name, period, slot) == EVERY_SLOT[name]


@pytest.mark.parametrize("name, period, slot, ticks", [
    ("dac_load", None, 0, {0}),
    ("in_smp", None, 0, set(range(3, 13))),
    ("in_top", None, 0, set(range(3, 12))),
    ("adb1_smp_a", 0, 0, set(range(3, 13))),
    ("adb1_top_a", 0, 0, set(range(3, 12))),
    ("adb1_smp_b", 1, 0, set(range(3, 13))),
    ("adb1_top_b", 1, 0, set(range(3, 12))),
    ("adb2_smp_a", 0, 2, set(range(1, 15))),
    ("adb2_top_a", 0, 2, set(range(1, 14))),
    ("adb2_smp_b", 1, 2, set(range(1, 15))),
    ("adb2_top_b", 1, 2, set(range(1, 14))),
    *[(f"smp_s[{s}]", None, s, set(range(1, 15))) for s in range(4)],
    *[(f"top_s[{s}]", None, s, set(range(1, 14))) for s in range(4)],
    *[(f"dump_s[{s}]", None, s, set(range(4, 16))) for s in range(4)],
])
def test_outputs_of_one_slot(name, period, slot, ticks):
    for p in range(4):
        for s in range(4):
            expected = ticks if s == slot and period in (None, p % 2) else set()
            assert high_ticks(name, p, s) == expected, (p, s)


@pytest.mark.parametrize("block, first, last", [
    ("adb1", (0, 3, 1), (1, 2, 15)),
    ("adb2", (1, 1, 1), (2, 0, 15)),
])
def test_flip_hand_over(block, first, last):
    high_a = [schedule.level(f"{block}_flip_a", t) for t in range(4 * 64)]
    high_b = [schedule.level(f"{block}_flip_b", t) for t in range(4 * 64)]
    start, stop = tick_of(*first), tick_of(*last)
    for t in range(start, stop + 1):
        assert high_a[t] and not high_b[t]
    neither = [t for t in range(4 * 64) if not high_a[t] and not high_b[t]]
    assert [schedule.position(t) for t in neither] == [
        (p, first[1], 0) for p in range(4)]


@pytest.mark.parametrize("block, flip_slot", [("adb1", 3), ("adb2", 1)])
def test_summing_side_lets_go_one_tick_before_the_output_side(block, flip_slot):
    for side in "ab":
        flip = schedule.SCHEDULE[f"{block}_flip_{side}"]
        summing = schedule.SCHEDULE[f"{block}_sum_{side}"]
        assert not np.any(summing & ~flip)
        only_flip = [schedule.position(t) for t in np.flatnonzero(flip & ~summing)]
        assert [(slot, tick) for _, slot, tick in only_flip] == [((flip_slot - 1) % 4, 15)]


def test_pairs_that_share_a_node_never_meet():
    pairs = [("acc_rst", "acc_xfer"), ("acc_rst", "out_valid"), ("cm1", "cm2"),
             ("adb1_flip_a", "adb1_flip_b"), ("adb2_flip_a", "adb2_flip_b"),
             ("adb1_sum_a", "adb1_sum_b"), ("adb2_sum_a", "adb2_sum_b")]
    for block in ("adb1", "adb2"):
        for side in "ab":
            pairs += [(f"{block}_smp_{side}", f"{block}_flip_{side}"),
                      (f"{block}_top_{side}", f"{block}_flip_{side}"),
                      (f"{block}_top_{side}", f"{block}_sum_{side}")]
    for tap in schedule.TAPS:
        pairs += [(switch, tap.dump_switch) for switch in tap.sample_switches]
        pairs.append(("acc_rst", tap.dump_switch))
    for first, second in pairs:
        assert schedule.gap(first, second) >= 1, (first, second)


def test_gap_sees_an_overlap_and_a_touch():
    assert schedule.gap("smp_s[0]", "dump_s[0]") == -1
    assert schedule.gap("dump_s[3]", "dac_load") == 0
    assert schedule.gap("dump_s[0]", "smp_s[1]") == 1
    assert schedule.gap("acc_rst", "acc_xfer") == 1


def test_reset_state():
    high = {"ota_rst", "acc_rst", "cm1", "adb1_flip_a", "adb1_flip_b", "adb2_flip_a",
            "adb2_flip_b", "adb1_sum_a", "adb1_sum_b", "adb2_sum_a", "adb2_sum_b",
            "dump_s[0]", "dump_s[1]", "dump_s[2]", "dump_s[3]"}
    assert set(schedule.SCHEDULE) == set(schedule.RESET_STATE)
    for name in schedule.SCHEDULE:
        assert schedule.level(name, -1) == (name in high), name


def test_release_starts_period_zero():
    assert schedule.position(0) == (0, 0, 0)
    assert schedule.position(tick_of(3, 2, 9)) == (3, 2, 9)
    assert schedule.level("dac_load", 0) == 1
    assert list(schedule.waveform("acc_rst", 4)) == [0, 1, 1, 0]


# charge model

def test_model_is_the_interpolator_one_slot_late(x):
    held = schedule.run(x)
    y = prototype.interpolate(x)
    assert len(held) == 4 * PERIODS
    assert held[0] == 0.0
    assert np.allclose(held[1:], y[:-1], rtol=0, atol=1e-12)
    assert not np.allclose(held, y, rtol=0, atol=1e-3)


def test_each_polyphase_leaves_in_the_next_slot(x):
    held = schedule.run(x)
    for p in range(3, PERIODS - 1):
        for m in range(4):
            expected = sum(prototype.TAPS[m + 4 * i] * x[p - i] for i in range(3)) / 48
            assert held[4 * p + m + 1] == pytest.approx(expected, abs=1e-12)


def test_delay_blocks_are_unity_whatever_their_ratio(x):
    assert matches_interpolator(x, c_adb1=(50.0, 41.0), c_adb2=(9.0, 12.5))


def test_feedback_at_twice_its_value_halves_the_output(x):
    held = schedule.run(x, c_feedback=96.0)
    assert np.allclose(2 * held[1:], prototype.interpolate(x)[:-1], rtol=0, atol=1e-12)


@pytest.mark.parametrize("index", range(12))
@pytest.mark.parametrize("move", [1, 2, 3])
def test_a_moved_dump_breaks_the_match(x, index, move):
    tap = schedule.TAPS[index]
    assert not matches_interpolator(x, taps=with_tap(index, dump_slot=(tap.dump_slot + move) % 4))


# what each source holds in slot s of period p, as a lag in periods
HOLDS = {
    "input": [0, 0, 0, 0],
    "adb1": [1, 1, 1, 0],
    "adb2": [3, 2, 2, 2],
}


def sample_lag(source, sample_slot, dump_slot):
    """Age of the sample dumped in dump_slot of period p, counted back from p."""
    earlier_period = 0 if sample_slot < dump_slot else 1
    return earlier_period + HOLDS[source][sample_slot]


@pytest.mark.parametrize("index", range(12))
@pytest.mark.parametrize("move", [1, 2, 3])
def test_a_moved_sample_breaks_the_match_unless_the_source_still_holds_it(x, index, move):
    tap = schedule.TAPS[index]
    slot = (tap.sample_slot + move) % 4
    harmless = slot != tap.dump_slot and \
        sample_lag(tap.source, slot, tap.dump_slot) == \
        sample_lag(tap.source, tap.sample_slot, tap.dump_slot)
    assert matches_interpolator(x, taps=with_tap(index, sample_slot=slot)) == harmless


def test_the_table_lags_are_the_taps_delays():
    for index, tap in enumerate(schedule.TAPS):
        assert sample_lag(tap.source, tap.sample_slot, tap.dump_slot) == (index - tap.dump_slot + 1) // 4


@pytest.mark.parametrize("index", [0, 1, 10, 11])
def test_an_uncrossed_negative_tap_breaks_the_match(x, index):
    assert schedule.TAPS[index].crossed
    assert not matches_interpolator(x, taps=with_tap(index, crossed=False))


def test_only_the_negative_taps_are_crossed():
    assert [tap.crossed for tap in schedule.TAPS] == list(prototype.TAPS < 0)


def test_sampling_and_dumping_in_one_slot_is_a_conflict(x):
    with pytest.raises(schedule.SwitchConflict, match="h5"):
        schedule.run(x, taps=with_tap(5, sample_slot=2))
