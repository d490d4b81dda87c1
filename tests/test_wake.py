import math

import pytest

from measure.wake import WakeError, wake_time


def test_exponential_wake_is_read_at_its_crossing():
    # gain short of its settled value by 6 dB exp(-t / 20 ns) reaches 0.5 dB at 20 ln 12 ns
    times = [float(t) for t in range(0, 201, 2)]
    gains = [12.0 - 6.0 * math.exp(-t / 20.0) for t in times]
    assert wake_time(times, gains, 12.0) == pytest.approx(20.0 * math.log(12.0), abs=0.1)


def test_overshoot_counts_as_a_departure():
    times = [10.0, 20.0, 30.0, 40.0]
    assert wake_time(times, [11.0, 12.8, 12.3, 12.1], 12.0) == pytest.approx(20.0 + 10.0 * 0.3 / 0.5)
    assert wake_time(times, [11.0, 11.2, 11.7, 11.9], 12.0) == pytest.approx(20.0 + 10.0 * 0.3 / 0.5)


def test_a_late_departure_sets_the_wake():
    times = [10.0, 20.0, 30.0, 40.0, 50.0]
    gains = [11.0, 11.9, 11.0, 12.0, 12.0]
    assert wake_time(times, gains, 12.0) == pytest.approx(30.0 + 10.0 * 0.5 / 1.0)


def test_first_time_bounds_a_wake_already_done():
    assert wake_time([5.0, 10.0], [12.1, 12.0], 12.0) == 5.0


@pytest.mark.parametrize("times, gains, message", [
    ([10.0, 20.0], [11.0], "2 times and 1 gains"),
    ([], [], "0 times"),
    ([20.0, 10.0], [11.0, 12.0], "do not rise"),
    ([10.0, 20.0], [11.0, float("nan")], "not finite"),
    ([10.0, 20.0], [11.0, 11.2], "last time read"),
])
def test_bad_readings_fail(times, gains, message):
    with pytest.raises(WakeError, match=message):
        wake_time(times, gains, 12.0)
