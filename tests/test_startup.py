import numpy as np
import pytest
import startup

from ulua.measure import MeasurementError


def record(vcm, stop=8e-6):
    time = np.linspace(0, stop, 801)
    return {"time": time, "vcm": vcm(time)}


def test_reads_vcm_at_release():
    # 0.9 V at 5.0 us rising 50 mV a microsecond, so 0.925 V at the release of 5.5 us
    columns = record(lambda time: 0.9 + 0.05e6 * np.clip(time - 5e-6, 0, None))
    assert startup.release_error(columns, 0.9, "case") == pytest.approx(0.025, abs=1e-6)


@pytest.mark.parametrize("level", [0.96, 0.84])
def test_fails_beyond_the_latched_threshold(level):
    columns = record(lambda time: np.full_like(time, level))
    with pytest.raises(MeasurementError, match="from vdd/2 at release"):
        startup.release_error(columns, 0.9, "case")


def test_fails_on_a_record_that_ends_before_release():
    columns = record(lambda time: np.full_like(time, 0.9), stop=5e-6)
    with pytest.raises(MeasurementError, match="misses the release"):
        startup.release_error(columns, 0.9, "case")


def test_fails_on_a_garbled_reading():
    columns = record(lambda time: np.full_like(time, np.nan))
    with pytest.raises(MeasurementError, match="no reading"):
        startup.release_error(columns, 0.9, "case")


@pytest.mark.parametrize("values", [[0.01, -0.03], [-0.03, 0.01]])
def test_picks_the_furthest_error_in_either_order(values):
    assert startup.furthest(values) == -0.03


@pytest.mark.parametrize("values", [[0.262, 0.245], [0.245, 0.262]])
def test_picks_the_furthest_reading_from_its_target(values):
    assert startup.furthest(values, 0.25) == 0.262
