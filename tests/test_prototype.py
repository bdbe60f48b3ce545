import numpy as np
import pytest

from ulua import prototype


def test_integer_taps_are_symmetric():
    assert prototype.is_symmetric()
    assert not prototype.is_symmetric([1, 2, 3, 3, 2, 2])


def test_every_polyphase_component_has_unit_dc_gain():
    assert np.array_equal(prototype.polyphase_gains(), [1.0, 1.0, 1.0, 1.0])
    assert prototype.response(0.0) == pytest.approx(4.0)
    assert prototype.normalised_gain(0.0) == pytest.approx(1.0)


def test_polyphase_gains_follow_the_decomposition():
    taps = np.zeros(12)
    taps[[1, 5]] = [6, 12]
    assert np.array_equal(prototype.polyphase_gains(taps, 6), [0.0, 3.0, 0.0, 0.0])


def test_ripple_to_50_khz_meets_the_limit():
    assert prototype.ripple_db() <= prototype.RIPPLE_LIMIT_DB
    assert prototype.ripple_db() == pytest.approx(0.0782, abs=5e-4)


def test_attenuation_from_450_khz_meets_the_limit():
    assert prototype.attenuation_db() >= prototype.ATTENUATION_LIMIT_DB
    assert prototype.attenuation_db() == pytest.approx(36.53, abs=0.01)


def test_first_image_of_25_khz():
    assert prototype.image_frequency(25e3) == 475e3
    assert prototype.image_db(25e3) == pytest.approx(-50.07, abs=0.01)
    assert prototype.image_dbc(25e3) == pytest.approx(-50.05, abs=0.01)


def test_a_tap_error_is_seen_by_the_figures():
    taps = prototype.TAPS.copy()
    taps[1] += 1
    assert not np.array_equal(prototype.polyphase_gains(taps), np.ones(4))
    assert prototype.attenuation_db(taps) < prototype.ATTENUATION_LIMIT_DB


def test_direct_form_interpolator():
    x = np.array([1.0, 0.0, 0.0, 2.0])
    y = prototype.interpolate(x)
    expected = np.zeros(16)
    expected[:12] += prototype.TAPS / 48
    expected[12:] += 2 * prototype.TAPS[:4] / 48
    assert np.allclose(y, expected)


def test_search_finds_the_built_set_alone():
    found = prototype.search()
    assert len(found) == 1
    assert np.array_equal(found[0], prototype.TAPS)
