import json
import math
from dataclasses import replace

import numpy as np
import pytest

from ulua import model, prototype, trim
from ulua.model import Loop, ModelError

V_DC = 0.4
IDEAL_LOOP = Loop(gain=math.inf, beta=1.0, omega_u=math.inf)
FREQUENCIES = (5e3, 25e3, 50e3, 475e3, 800e3)


@pytest.fixture
def case(cases):
    return model.load_parameters(cases / "model_params.json")


def with_loops(parameters, **places):
    loops = {place: places.get(place, IDEAL_LOOP) for place in model.PLACES}
    return replace(parameters, loops={condition: loops for condition in model.CONDITIONS})


def with_feedback(parameters, scale):
    # the whole feedback capacitor at mid-code, fixed part and set trims together
    sides = {}
    for name, side in parameters.sides.items():
        trims = side.feedback_at(trim.GAIN_CODE_NOMINAL) - side.feedback
        sides[name] = replace(side, feedback=scale * side.feedback_at(trim.GAIN_CODE_NOMINAL) - trims)
    return replace(parameters, sides=sides)


# known answers

def test_ideal_capacitors_and_infinite_gain_give_the_prototype(case):
    ideal = with_loops(case)
    gains = model.tap_gains(ideal, model.nominal(ideal))
    np.testing.assert_allclose(gains, prototype.TAPS / prototype.C_FEEDBACK, rtol=1e-12, atol=0)
    for frequency in FREQUENCIES:
        expected = prototype.response(frequency) * model.output_hold(frequency)
        assert model.response(frequency, gains) == pytest.approx(expected, rel=1e-12)
        assert model.gain_db(frequency, gains) == pytest.approx(0.0, abs=1e-9)


def test_output_hold_is_a_half_sample_delay_and_sinc():
    assert model.output_hold(0.0) == 1
    assert abs(model.output_hold(prototype.OUTPUT_RATE / 2)) == pytest.approx(2 / math.pi)
    assert np.angle(model.output_hold(prototype.OUTPUT_RATE / 4)) == pytest.approx(-math.pi / 4)


def test_feedback_one_percent_large_reads_minus_0_086_db(case):
    large = with_feedback(with_loops(case), 1.01)
    gains = model.tap_gains(large, model.nominal(large))
    for frequency in (5e3, 25e3, 50e3):
        assert round(model.gain_db(frequency, gains), 3) == -0.086


def test_one_side_large_moves_half_as_much(case):
    ideal = with_loops(case)
    side = ideal.sides["p"]
    one = replace(ideal, sides={"p": replace(side, taps=tuple(1.02 * c for c in side.taps)), "n": side})
    gains = model.tap_gains(one, model.nominal(one))
    assert 10 ** (model.gain_db(25e3, gains) / 20) == pytest.approx(1.01, rel=1e-12)


def test_finite_gain_reads_one_over_one_plus_one_over_a_beta(case):
    finite = with_loops(case, acc=Loop(gain=1000.0, beta=0.4, omega_u=math.inf))
    gains = model.tap_gains(finite, model.nominal(finite))
    expected = 1 / (1 + 1 / (1000.0 * 0.4))
    for frequency in (5e3, 25e3, 50e3):
        assert 10 ** (model.gain_db(frequency, gains) / 20) == pytest.approx(expected, rel=1e-12)


def test_delay_block_gain_reaches_only_its_own_taps(case):
    finite = with_loops(case, adb1=Loop(gain=500.0, beta=0.5, omega_u=math.inf))
    gains = model.tap_gains(finite, model.nominal(finite))
    ideal = prototype.TAPS / prototype.C_FEEDBACK
    # a flip-around delay keeps its summing node's charge, so only 1/A remains at DC
    closed = 1 / (1 + 1 / 500.0)
    np.testing.assert_allclose(gains[:3], ideal[:3], rtol=1e-12)
    np.testing.assert_allclose(gains[3:], ideal[3:] * closed, rtol=1e-12)


def test_settling_error_of_the_slot(case):
    omega_u = 1e8
    slow = with_loops(case, acc=Loop(gain=math.inf, beta=0.5, omega_u=omega_u))
    gains = model.tap_gains(slow, model.nominal(slow))
    settled = 1 - math.exp(-model.ACC_WINDOW * 0.5 * omega_u)
    np.testing.assert_allclose(gains, prototype.TAPS / prototype.C_FEEDBACK * settled, rtol=1e-12)
    assert model.ACC_WINDOW == pytest.approx(11 / 32e6)


def test_tap_slots_follow_the_schedule():
    assert model.DUMP_SLOT[:4] == (1, 2, 3, 0)
    assert [n for n in range(12) if model.DUMP_SLOT[n] == 0] == [3, 7, 11]
    assert model.adb_window("adb1", 3) == pytest.approx(13 / 32e6)
    assert model.adb_window("adb1", 2) == pytest.approx(61 / 32e6)


# trim and yield

def test_mid_code_reading_of_an_ideal_part(case):
    ideal = with_loops(case)
    y_plus, y_minus = model.reading(ideal, model.nominal(ideal), 16, 0, V_DC)
    assert y_plus == pytest.approx(V_DC)
    assert y_minus == pytest.approx(-V_DC)


def test_trim_brings_a_large_feedback_back(case):
    large = with_feedback(with_loops(case), 1.03)
    judgement = model.judge(large, model.nominal(large), V_DC)
    assert judgement.accepted
    assert judgement.gain_code < trim.GAIN_CODE_NOMINAL
    assert abs(judgement.gain_err_db) < 0.05


def test_a_rejected_trim_is_a_failed_draw(case):
    offset = replace(case, offset_sigma=0.1)
    judgements = model.yield_draws(offset, 20, 1, V_DC)
    assert not any(j.accepted for j in judgements)
    assert model.yield_pct(judgements) == 0.0


def test_worst_in_both_orders():
    values = [0.12, -0.31, 0.2, 0.05]
    assert model.worst(values) == -0.31
    assert model.worst(values[::-1]) == -0.31
    assert model.worst([0.3, -0.3]) == model.worst([-0.3, 0.3]) == 0.3
    with pytest.raises(ModelError):
        model.worst([0.1, math.nan])
    with pytest.raises(ModelError):
        model.worst([])


def test_worst_over_draws_in_both_orders(case):
    rng = np.random.default_rng(7)
    draws = [model.draw(case, rng) for _ in range(30)]
    forward = [model.judge(case, d, V_DC) for d in draws]
    backward = [model.judge(case, d, V_DC) for d in reversed(draws)]
    assert len({j.gain_err_db for j in forward if j.accepted}) > 1
    assert model.worst(j.gain_err_db for j in forward if j.accepted) \
        == model.worst(j.gain_err_db for j in backward if j.accepted)
    assert model.yield_pct(forward) == model.yield_pct(backward)


def test_draws_are_fixed_by_the_seed(case):
    first = model.yield_draws(case, 10, 3, V_DC)
    second = model.yield_draws(case, 10, 3, V_DC)
    assert first == second


def test_unit_draws_scale_with_the_root_of_the_count(case):
    rng = np.random.default_rng(11)
    spread = replace(case, unit_sigma=0.01)
    draws = [model.draw(spread, rng).sides["p"] for _ in range(4000)]
    unit = spread.unit_capacitance
    for n in (2, 5):
        sigma = np.std([d.taps[n] for d in draws]) / unit
        assert sigma == pytest.approx(0.01 * math.sqrt(model.UNITS[n]), rel=0.05)


# noise

def test_tap_and_reset_kt_over_c(case):
    unit = case.unit_capacitance
    c_f = 48 * unit
    beta = c_f / (c_f + case.loop_taps)
    quiet = replace(with_loops(case, acc=Loop(gain=math.inf, beta=beta, omega_u=math.inf)),
                    adb1_capacitance=1.0, adb2_capacitance=1.0,
                    noise={place: 0.0 for place in model.PLACES},
                    sampler_noise={place: 0.0 for place in model.DELAY_PLACES})
    kt = model.BOLTZMANN * 300.15
    # every slot dumps 54 units; reset and taps each give kT C / C_f^2 a side
    expected = 2 * kt / c_f * (1 + 54 / 48)
    assert model.noise_uvrms(quiet) == pytest.approx(1e6 * math.sqrt(expected), rel=1e-9)


def test_ota_noise_adds_in_power(case):
    quiet = replace(case, noise={place: 0.0 for place in model.PLACES})
    louder = replace(quiet, noise={"acc": 1e-8, "adb1": 0.0, "adb2": 0.0})
    assert model.noise_uvrms(louder) ** 2 == pytest.approx(model.noise_uvrms(quiet) ** 2 + 1e4, rel=1e-9)


def test_delay_block_noise_leaves_out_its_samplers(case):
    ideal = with_loops(case)
    kt = model.BOLTZMANN * 300.15
    assert model.delay_variance(ideal, "adb1") == pytest.approx(2 * kt / 2e-12 + 2.6e-8 - 4e-9, rel=1e-12)
    assert model.delay_variance(ideal, "adb2") == pytest.approx(2 * kt / 5e-13 + 7.2e-8 - 1.5e-9, rel=1e-12)


def test_samplers_leave_the_output_through_the_delay_taps(case):
    ideal = with_loops(case, acc=Loop(gain=math.inf, beta=0.3, omega_u=math.inf))
    without = replace(ideal, sampler_noise={"adb1": 0.0, "adb2": 0.0})
    # h3 to h11 read the first block, of which h9 to h11 through the second: 7786 units^2
    # over 48^2, averaged over four slots
    change = model.noise_uvrms(ideal) ** 2 - model.noise_uvrms(without) ** 2
    assert change == pytest.approx(-1e12 * (4e-9 * 7786 + 1.5e-9 * 22) / 48 ** 2 / 4, rel=1e-9)


def test_cmfb_kt_over_c_is_what_the_loop_leaves_at_the_read(case):
    assert model.READ_TICK["acc"] - model.CMFB_JOIN_TICK == 6
    assert model.READ_TICK["adb1"] - model.CMFB_JOIN_TICK == 5
    slow = with_loops(case, acc=Loop(gain=math.inf, beta=0.5, omega_u=1e7))
    kt = model.BOLTZMANN * 300.15
    # 6 ticks of 31.25 ns at beta omega_u = 5e6 leave exp(-0.9375) of the step
    assert model.cmfb_variance(slow, "acc") == pytest.approx(2 * kt / 2.1e-13 * math.exp(-1.875), rel=1e-12)


def test_a_balanced_cmfb_adds_little(case):
    # the case's loops leave 4e-5 of the step at the read: 0.008 uVrms
    without = model.noise_uvrms(replace(case, cmfb_capacitance=1.0))
    assert model.noise_terms(case)["cmfb"].max() < 1e-16
    assert model.noise_uvrms(case) - without < 1e-4


def test_references_reach_the_output_through_unequal_sides(case):
    part = model.nominal(case)
    feedback = {name: side.feedback_at(trim.GAIN_CODE_NOMINAL) for name, side in part.sides.items()}
    slot_0 = [3, 7, 11]
    assert model.unequal_sides_variance(case, part, feedback, slot_0) == 0.0
    side = part.sides["p"]
    wide = replace(part, sides={"p": replace(side, taps=tuple(1.01 * c for c in side.taps)), "n": part.sides["n"]})
    # slot 0 dumps 2.16 pF a side into 1.92 pF at mid-code, and vcm and vcmi add 4.8e-8 V^2
    expected = (0.01 * 2.16 / 1.92) ** 2 * 4.8e-8
    assert model.unequal_sides_variance(case, wide, feedback, slot_0) == pytest.approx(expected, rel=1e-9)


def test_unequal_feedback_passes_the_cmfb_common_mode(case):
    part = model.nominal(case)
    feedback = {"p": 1.01 * 1.76e-12, "n": 0.99 * 1.76e-12}
    kt = model.BOLTZMANN * 300.15
    ratio = 2.16e-12 / feedback["p"] - 2.16e-12 / feedback["n"]
    expected = ratio ** 2 * 4.8e-8 + 0.02 ** 2 * kt / (2 * 2.1e-13)
    assert model.unequal_sides_variance(case, part, feedback, [3, 7, 11]) == pytest.approx(expected, rel=1e-9)


def test_delay_block_caps_a_hundred_times_small_raise_the_noise(case):
    small = replace(case, adb1_capacitance=case.adb1_capacitance / 100)
    assert model.noise_uvrms(case) < 350
    assert model.noise_uvrms(small) > 500


# parameter file

def test_the_case_file_loads(case):
    assert case.temperature_c == 27.0
    assert case.sides["p"].feedback_at(16) == pytest.approx(48 * case.unit_capacitance)
    assert case.loops["test"]["adb1"].beta == 0.5


def test_written_parameters_read_back(case, tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(case, path)
    assert model.load_parameters(path) == case


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(cases):
    with pytest.raises(ModelError, match="not a JSON parameter file"):
        model.load_parameters(cases / "model_params_garbled.json")


@pytest.mark.parametrize("path, value, message", [
    (("noise", "acc"), None, "no acc"),
    (("loops", "corner", "adb1", "beta"), None, "no beta"),
    (("adb1_capacitance",), -2e-12, "not positive"),
    (("loops", "test", "acc", "gain"), float("nan"), "not finite"),
    (("sides", "n", "taps"), [1e-13] * 11, "12 numbers"),
    (("temperature_c",), "hot", "not a temperature"),
    (("cmfb_capacitance",), None, "no cmfb_capacitance"),
    (("reference_noise", "vcmi"), -1e-9, "negative"),
    (("sampler_noise", "adb1"), 3e-8, "more than the place's own"),
])
def test_a_bad_parameter_fails(cases, tmp_path, path, value, message):
    table = json.loads((cases / "model_params.json").read_text())
    parent = table
    for key in path[:-1]:
        parent = parent[key]
    if value is None:
        del parent[path[-1]]
    else:
        parent[path[-1]] = value
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(table))
    with pytest.raises(ModelError, match=message):
        model.load_parameters(broken)
