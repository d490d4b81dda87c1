import math


class WakeError(Exception):
    pass


def wake_time(times_ns, gains_db, settled_db, window_db=0.5):
    """Time after which every gain stays within window_db of the settled gain.

    Between the last time outside the window and the next one the crossing is interpolated
    linearly in the departure. When every time is inside, the first is returned, which
    bounds the wake from above.
    """
    times = [float(value) for value in times_ns]
    gains = [float(value) for value in gains_db]
    if not times or len(times) != len(gains):
        raise WakeError(f"{len(times)} times and {len(gains)} gains")
    if not all(math.isfinite(value) for value in [*times, *gains, settled_db, window_db]):
        raise WakeError("a time or gain is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WakeError("the times do not rise")
    if window_db <= 0:
        raise WakeError(f"window of {window_db} dB")

    departures = [abs(gain - settled_db) for gain in gains]
    if departures[-1] > window_db:
        raise WakeError(f"the gain is {departures[-1]:.3f} dB from its settled value at {times[-1]:g} ns, "
                        f"the last time read")
    outside = [index for index, departure in enumerate(departures) if departure > window_db]
    if not outside:
        return times[0]
    last = outside[-1]
    before, after = departures[last], departures[last + 1]
    return times[last] + (times[last + 1] - times[last]) * (before - window_db) / (before - after)
