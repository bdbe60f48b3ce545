import numpy as np
import pytest

from ulua import measure, prototype
from ulua.measure import MeasurementError

TICK = 1 / 32e6
SLOT = 16 * TICK


# reading wrdata

def test_reads_a_written_record(cases):
    columns = measure.read_wrdata(cases / "held_two_slots.txt")
    assert set(columns) == {"time", "hold_p", "hold_n", "ov"}
    assert len(columns["time"]) == 12
    assert columns["ov"][2] == 1.8


def test_reads_node_voltage_names(cases):
    columns = measure.read_wrdata(cases / "vector_names.txt")
    assert columns["hold_p"][1] == 1.0


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no such file"),
    ("empty.txt", "empty"),
    ("header_only.txt", "0 data rows"),
    ("single_row.txt", "1 data rows"),
    ("missing_column.txt", "no column hold_n"),
    ("no_time.txt", "time"),
    ("garbled.txt", "not a number"),
    ("short_row.txt", "fields"),
    ("not_finite.txt", "non-finite hold_p"),
    ("infinite.txt", "non-finite hold_n"),
    ("time_backwards.txt", "backwards"),
])
def test_bad_records_raise(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        measure.read_wrdata(cases / name)


# held samples

def test_held_value_after_the_falling_edge(cases):
    held = measure.held_samples(measure.read_wrdata(cases / "held_two_slots.txt"))
    assert held.edge == pytest.approx([469.75e-9, 969.75e-9], abs=1e-12)
    assert held.value == pytest.approx([0.5, -0.25], abs=1e-9)


def test_falling_not_rising_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    level = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8])
    assert measure.falling_edges(time, level, 0.9) == pytest.approx([3.5])


def test_held_samples_of_a_tracking_stage(bench_record):
    # the stage is still settling 80 ns after the rising edge, so that edge reads low
    samples = np.array([0.3, -0.2, 0.45, 0.1, -0.4, 0.25])
    record = bench_record(samples, tau=30e-9)
    held = measure.held_samples(record)
    assert held.edge == pytest.approx(record["falling"], abs=1e-12)
    assert held.value == pytest.approx(samples, rel=1e-4)

    tracking = np.interp(record["rising"] + measure.READ_DELAY, record["time"],
                         record["hold_p"] - record["hold_n"])
    assert not np.allclose(tracking, samples, rtol=0.01)


def test_vdd_from_the_record_or_given(bench_record):
    record = bench_record([0.2, 0.3, -0.1], vdd=1.62)
    assert measure.logic_high(record["ov"]) == pytest.approx(1.62)
    assert measure.held_samples(record).value == pytest.approx([0.2, 0.3, -0.1])
    assert measure.held_samples(record, vdd=1.62).value == pytest.approx([0.2, 0.3, -0.1])
    with pytest.raises(MeasurementError, match="does not switch"):
        measure.held_samples(record, vdd=3.3)


def test_a_record_without_a_falling_edge_raises(bench_record):
    record = bench_record([0.2, 0.3])
    with pytest.raises(MeasurementError, match="does not switch"):
        measure.held_samples(record | {"ov": np.zeros_like(record["time"])})
    early = record["time"] < 10 * TICK
    with pytest.raises(MeasurementError, match="no falling edge"):
        measure.held_samples({name: record[name][early] for name in ("time", "hold_p", "hold_n", "ov")})


def test_read_instant_past_the_record_is_left_out(bench_record):
    record = bench_record([0.2, 0.3])
    cut = record["time"] <= record["falling"][1] + 40e-9
    held = measure.held_samples({name: record[name][cut] for name in ("time", "hold_p", "hold_n", "ov")})
    assert held.value == pytest.approx([0.2])


# schedule and supply current

def out_valid(slot_ticks, vdd=1.8, points_per_tick=16):
    """out_valid high from tick 4 to tick 15 of each slot, the slots of the given lengths."""
    starts = np.concatenate([[0], np.cumsum(slot_ticks)])
    time = np.arange(starts[-1] * points_per_tick + 1) * TICK / points_per_tick
    ticks = time / TICK
    level = np.zeros_like(time)
    for start in starts[:-1]:
        level[(ticks >= start + 4) & (ticks < start + 15)] = vdd
    return time, level


def test_a_regular_schedule_passes():
    time, level = out_valid([16] * 8)
    measure.check_slots(time, level, TICK, 2 * SLOT, 6 * SLOT)
    measure.check_slots(time, level, TICK, 0.3 * SLOT, 7.3 * SLOT)


def test_a_slipped_tick_raises():
    time, level = out_valid([16, 16, 17, 15, 16, 16, 16, 16])
    with pytest.raises(MeasurementError, match="rises 4 times .* 16.00, 17.00, 15.00 ticks apart"):
        measure.check_slots(time, level, TICK, 1 * SLOT, 5 * SLOT)
    measure.check_slots(time, level, TICK, 4 * SLOT, 8 * SLOT)


def test_a_stopped_schedule_raises():
    time, level = out_valid([16] * 8)
    level[time > 4 * SLOT] = 0
    with pytest.raises(MeasurementError, match="rises 3 times"):
        measure.check_slots(time, level, TICK, 1 * SLOT, 7 * SLOT)
    with pytest.raises(MeasurementError, match="no spacing"):
        measure.check_slots(time, level, TICK, 3.5 * SLOT, 7 * SLOT)


def test_mean_supply_current():
    time = np.linspace(0, 4e-6, 4001)
    current = 1e-3 + 2e-4 * np.sin(2 * np.pi * time / 1e-6)
    assert measure.mean_current(time, current, 1e-6, 3e-6) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(MeasurementError, match="does not cover"):
        measure.mean_current(time, current, 3e-6, 5e-6)
    with pytest.raises(MeasurementError, match="positive draw"):
        measure.mean_current(time, -current, 1e-6, 3e-6)


# tone fit

def tone_samples(time, frequency, dc, amplitude, harmonics, image):
    value = dc + amplitude * np.cos(2 * np.pi * frequency * time + 0.3)
    for order, a in harmonics.items():
        value += a * np.cos(2 * np.pi * order * frequency * time + 0.1 * order)
    return value + image * np.cos(2 * np.pi * prototype.image_frequency(frequency) * time - 1.1)


def test_fit_recovers_a_known_held_waveform(bench_record, write_wrdata):
    harmonics = {2: 4e-4, 3: 1.5e-4, 4: 0.0, 5: 5e-5}
    edges = (np.arange(200) * 16 + 15 + 1 / 16) * TICK
    samples = tone_samples(edges, 25e3, 0.004, 0.48, harmonics, 0.0015)
    path = write_wrdata(bench_record(samples))
    held = measure.held_samples(measure.read_wrdata(path))

    fit = measure.fit_tone(held.edge, held.value, 25e3, start=3 * SLOT, stop=150 * SLOT)
    assert fit.amplitude == pytest.approx(0.48, rel=1e-6)
    assert fit.dc == pytest.approx(0.004, abs=1e-7)
    assert fit.harmonics[2] == pytest.approx(4e-4, abs=1e-7)
    assert fit.harmonics[3] == pytest.approx(1.5e-4, abs=1e-7)
    assert fit.image == pytest.approx(0.0015, abs=1e-7)
    assert measure.image_dbc(fit) == pytest.approx(20 * np.log10(0.0015 / 0.48), abs=0.01)
    expected_thd = 20 * np.log10(np.sqrt(4e-4 ** 2 + 1.5e-4 ** 2 + 5e-5 ** 2) / 0.48)
    assert measure.thd_dbc(fit) == pytest.approx(expected_thd, abs=0.01)
    assert fit.samples == 147


def test_fit_over_part_of_a_5_khz_period():
    edges = np.arange(40) * SLOT * 2.5
    samples = tone_samples(edges, 5e3, -0.01, 0.5, {}, 2e-5)
    assert edges[-1] < 0.25 / 5e3
    fit = measure.fit_tone(edges, samples, 5e3, harmonics=())
    assert fit.amplitude == pytest.approx(0.5, rel=1e-6)
    assert fit.dc == pytest.approx(-0.01, abs=1e-6)
    assert fit.harmonics == {}


def test_two_tones_in_one_window_in_both_orders():
    edges = 8.5e-6 + np.arange(41) * SLOT
    for first, second in ((0.25, 0.125), (0.125, 0.25)):
        samples = (0.003 + first * np.cos(2 * np.pi * 5e3 * edges + 0.4)
                   + second * np.cos(2 * np.pi * 50e3 * edges - 1.1))
        low, high = measure.fit_tones(edges, samples, (5e3, 50e3), start=8.5e-6, stop=28.5e-6)
        assert low == pytest.approx(first, rel=1e-6)
        assert high == pytest.approx(second, rel=1e-6)
        assert measure.fit_tones(edges, samples, (50e3, 5e3)) == pytest.approx([second, first], rel=1e-6)


def test_two_tones_with_images_and_polyphase_offsets():
    # the 50 kHz image at 450 kHz and unequal offsets of the four polyphase outputs, which a
    # fit of the two tones alone reads as tenths of a dB at 5 kHz
    slots = np.arange(41)
    edges = 8.5e-6 + slots * SLOT
    offsets = np.array([0.002, -0.001, 0.0015, 0.0004])[slots % 4]
    samples = (offsets + 0.25 * np.sin(2 * np.pi * 5e3 * edges + 0.2)
               + 0.24 * np.sin(2 * np.pi * 50e3 * edges - 0.7)
               + 0.0037 * np.sin(2 * np.pi * 450e3 * edges + 1.3)
               + 0.0014 * np.sin(2 * np.pi * 550e3 * edges - 0.4))
    low, high = measure.fit_tones(edges, samples, (5e3, 50e3))
    assert low == pytest.approx(0.25, rel=1e-6)
    assert high == pytest.approx(0.24, rel=1e-6)


def test_two_tone_fit_rejects_bad_input():
    edges = np.arange(41) * SLOT
    samples = np.cos(2 * np.pi * 5e3 * edges)
    with pytest.raises(MeasurementError, match="not distinct"):
        measure.fit_tones(edges, samples, (5e3, 5e3))
    with pytest.raises(MeasurementError, match="not positive"):
        measure.fit_tones(edges, samples, (5e3, -50e3))
    samples[7] = np.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.fit_tones(edges, samples, (5e3, 50e3))
    with pytest.raises(MeasurementError, match="more than"):
        measure.fit_tones(edges[:4], np.zeros(4), (5e3, 50e3))


def test_fit_needs_enough_samples_and_clean_data():
    edges = np.arange(12) * SLOT
    with pytest.raises(MeasurementError, match="more than"):
        measure.fit_tone(edges, np.zeros(12), 25e3)
    value = np.cos(2 * np.pi * 25e3 * edges)
    value[3] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        measure.fit_tone(edges, value, 25e3, harmonics=())
    with pytest.raises(MeasurementError, match="cannot separate"):
        measure.fit_tone(np.arange(400) * SLOT, np.ones(400), 100e3)


def test_gain_against_the_prototype():
    a_in = 0.5
    ideal = a_in * prototype.normalised_gain(25e3)
    assert measure.gain_db(ideal, a_in, 25e3) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_db(2 * ideal, a_in, 25e3) == pytest.approx(6.0206, abs=1e-3)
    assert measure.gain_db(a_in, a_in, 50e3) == pytest.approx(0.0782, abs=1e-3)
    with pytest.raises(MeasurementError):
        measure.gain_db(0.0, a_in, 25e3)


def test_held_path_reads_the_prototype_and_the_raw_pin_does_not(bench_record, write_wrdata):
    a_in = 0.5
    periods = 64
    x = a_in * np.cos(2 * np.pi * 25e3 * np.arange(periods) / prototype.INPUT_RATE + 0.7)
    record = bench_record(prototype.interpolate(x), tau=8e-9)
    window = {"start": 12 * SLOT, "stop": (12 + 160) * SLOT}

    held = measure.held_samples(measure.read_wrdata(write_wrdata(record)))
    fit = measure.fit_tone(held.edge, held.value, 25e3, **window)
    assert measure.gain_db(fit.amplitude, a_in, 25e3) == pytest.approx(0.0, abs=0.01)
    assert measure.image_dbc(fit) == pytest.approx(prototype.image_dbc(25e3), abs=0.05)

    pin = {"time": record["time"], "hold_p": record["pin_p"], "hold_n": record["pin_n"], "ov": record["ov"]}
    raw = measure.held_samples(measure.read_wrdata(write_wrdata(pin, "pin.txt")))
    assert np.allclose(raw.value, 0.0, atol=1e-9)
    raw_fit = measure.fit_tone(raw.edge, raw.value, 25e3, **window)
    with pytest.raises(MeasurementError):
        measure.gain_db(raw_fit.amplitude, a_in, 25e3)


def test_thd_needs_every_harmonic():
    fit = measure.fit_tone(np.arange(200) * SLOT, np.cos(2 * np.pi * 25e3 * np.arange(200) * SLOT),
                           25e3, harmonics=(2, 3))
    with pytest.raises(MeasurementError, match="harmonics"):
        measure.thd_dbc(fit)


# settling

def test_worst_settling_in_both_orders():
    end = [1.0005, -0.9990]
    final = [1.0, -1.0]
    step = [1.0, -1.0]
    assert measure.worst_settling_pct(end, final, step) == pytest.approx(0.1)
    assert measure.worst_settling_pct(end[::-1], final[::-1], step[::-1]) == pytest.approx(0.1)


def test_settling_is_relative_to_each_step():
    assert measure.worst_settling_pct([0.501, 1.001], [0.5, 1.0], [0.5, 1.0]) == pytest.approx(0.2)
    assert measure.worst_settling_pct([1.001, 0.501], [1.0, 0.5], [1.0, 0.5]) == pytest.approx(0.2)
    assert measure.worst_settling_pct([-0.002], [0.0], [-2.0]) == pytest.approx(0.1)


@pytest.mark.parametrize("end, final, step, message", [
    ([1.0], [1.0], [0.0], "zero step"),
    ([], [], [], "no settling"),
    ([1.0, 2.0], [1.0], [1.0], "length"),
    ([np.nan], [1.0], [1.0], "non-finite"),
    ([1.0], [np.inf], [1.0], "non-finite"),
])
def test_bad_settling_input_raises(end, final, step, message):
    with pytest.raises(MeasurementError, match=message):
        measure.worst_settling_pct(end, final, step)
