import numpy as np

from measure.rf import BOLTZMANN, T0, MeasureError, at

CARRIER_HZ = 60e9
PORT_OHMS = 50.0


def dbm(watts):
    return 10 * np.log10(np.asarray(watts, dtype=float) / 1e-3)


def peak_volts(power_dbm, ohms=PORT_OHMS):
    """Peak of a sine that carries this power into a matched load."""
    return np.sqrt(2 * ohms * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def tone_dbm(peak, ohms=PORT_OHMS):
    return dbm(np.abs(peak) ** 2 / (2 * ohms))


def carrier_gain(frequency, s21, carrier=CARRIER_HZ):
    """Magnitude in dB and phase in degrees of S21 at the carrier, which must be on the grid."""
    value = complex(at(frequency, s21, carrier))
    if value == 0:
        raise MeasureError("S21 is zero at the carrier")
    return 20 * np.log10(abs(value)), float(np.degrees(np.angle(value)))


def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of one tone in a transient, as v = Re(A exp(j w t)).

    The window must hold a whole number of periods. The samples may be unevenly spaced, as
    ngspice writes them, so the projection is integrated by the trapezoid rule on a fine even grid.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values differ in length, or hold fewer than two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s is not inside the run")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.6g} periods, not a whole number")
    points = int(round(periods)) * 64 + 1
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, time, values)
    product = sampled * np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(product, grid) / (stop - start)


def coherent_gain(inputs, outputs):
    """Complex gain from envelope samples, projected on the input so that added noise averages out."""
    inputs, outputs = np.asarray(inputs, dtype=complex), np.asarray(outputs, dtype=complex)
    if inputs.shape != outputs.shape or inputs.size == 0:
        raise MeasureError("input and output samples differ in number, or there are none")
    power = np.sum(np.abs(inputs) ** 2)
    if power == 0:
        raise MeasureError("the input is silent")
    return complex(np.sum(outputs * np.conj(inputs)) / power)


def gain_error_db(model_db, reference_db):
    if not (np.isfinite(model_db) and np.isfinite(reference_db)):
        raise MeasureError("a gain is not finite")
    return abs(model_db - reference_db)


def rapp_gain_db(power_dbm, small_signal_db, p1db_dbm, smoothness):
    """Gain of a Rapp AM-AM curve against input power, with its input 1 dB point."""
    knee_dbm = p1db_dbm - 10 / smoothness * np.log10(10 ** (smoothness / 10) - 1)
    ratio = 10 ** ((np.asarray(power_dbm, dtype=float) - knee_dbm) / 10)
    return small_signal_db - 10 / smoothness * np.log10(1 + ratio ** smoothness)


def fit_rapp(power_dbm, gain_db):
    """Least-squares Rapp curve through swept gain: small-signal gain, input 1 dB point, smoothness.

    The gain enters linearly, so it is solved for exactly on a grid of 1 dB point and smoothness,
    and the grid is narrowed around the best point a few times.
    """
    power, gain = np.asarray(power_dbm, dtype=float), np.asarray(gain_db, dtype=float)
    if power.shape != gain.shape or power.size < 4:
        raise MeasureError("the AM-AM fit needs at least four swept points")
    if not (np.all(np.isfinite(power)) and np.all(np.isfinite(gain))):
        raise MeasureError("a swept point is not finite")
    if len(np.unique(power)) != power.size:
        raise MeasureError("two swept points share an input power")
    compression = gain[np.argmin(power)] - gain.min()
    if compression < 1:
        raise MeasureError(f"the sweep compresses by {compression:.3g} dB, short of the 1 dB point")

    def residual(p1db, smoothness):
        shape = rapp_gain_db(power, 0.0, p1db, smoothness)
        small_signal = np.mean(gain - shape)
        return np.sum((gain - shape - small_signal) ** 2), small_signal

    p1db_grid = np.linspace(power.min(), power.max() + 10, 121)
    smoothness_grid = np.geomspace(0.3, 20, 81)
    for _ in range(6):
        errors = np.array([[residual(p1db, smoothness)[0] for smoothness in smoothness_grid] for p1db in p1db_grid])
        row, column = np.unravel_index(np.argmin(errors), errors.shape)
        p1db, smoothness = p1db_grid[row], smoothness_grid[column]
        p1db_span = 2 * (p1db_grid[1] - p1db_grid[0])
        smoothness_span = 2 * np.log(smoothness_grid[1] / smoothness_grid[0])
        p1db_grid = np.linspace(p1db - p1db_span, p1db + p1db_span, 41)
        smoothness_grid = np.exp(np.linspace(np.log(smoothness) - smoothness_span, np.log(smoothness) + smoothness_span, 41))
    error, small_signal = residual(p1db, smoothness)
    return {
        "small_signal_db": float(small_signal),
        "p1db_dbm": float(p1db),
        "smoothness": float(smoothness),
        "rms_error_db": float(np.sqrt(error / power.size)),
    }


def dac_step_error(untrimmed_current, trimmed_current, code, fixed_units=48.0, reset_code=32):
    """Relative error of the bias DAC's step that takes the bias model through both measured currents.

    The model's current over its target is (1 + e) (fixed + (code + done / 2) s) / (fixed + 32 s),
    so the current at code 32 with done low fixes e, and the latched code with done high fixes s.
    A latch at code 32 itself says nothing of the step, which is then taken as nominal.
    """
    if untrimmed_current <= 0 or trimmed_current <= 0:
        raise MeasureError("the bias currents must be positive")
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"code {code} is not one of 0 to 63")
    if code == reset_code:
        return 0.0
    ratio = trimmed_current / untrimmed_current
    step = fixed_units * (1 - ratio) / (reset_code * ratio - code - 0.5)
    if not step > 0:
        raise MeasureError(f"the currents {untrimmed_current:.4g} and {trimmed_current:.4g} at code {code} need a negative DAC step")
    return step - 1


def comparator_offset(untrimmed_current, step_error, code, fixed_units=48.0, reset_code=32):
    """Offset of the bias model's comparator that makes its search latch this code.

    The threshold is put halfway between the currents of the code and the next one up, as the
    search sees them with done low.
    """
    if untrimmed_current <= 0 or not step_error > -1:
        raise MeasureError("the bias current and the DAC step must be positive")
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"code {code} is not one of 0 to 63")
    step = 1 + step_error

    def current(trial):
        return untrimmed_current * (fixed_units + trial * step) / (fixed_units + reset_code * step)

    above = current(code + 1) if code < 63 else current(code) + (current(code) - current(code - 1))
    return (current(code) + above) / 2 - 1


def burst_gain(out_cos, out_sin, source_cos, source_sin):
    """Complex S21 of a burst from the integrals of the output and source voltages against
    cos and sin of the carrier over the same whole periods. The source is the open-circuit
    voltage behind 50 ohm, so S21 is twice the output over it."""
    values = np.array([out_cos, out_sin, source_cos, source_sin], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a burst integral is not finite")
    source = complex(source_cos, -source_sin)
    if source == 0:
        raise MeasureError("the burst's source is silent")
    return 2 * complex(out_cos, -out_sin) / source


def phase_error_deg(model_deg, reference_deg):
    """Magnitude of the difference of two phases, wrapped into 0 to 180 degrees."""
    if not (np.isfinite(model_deg) and np.isfinite(reference_deg)):
        raise MeasureError("a phase is not finite")
    return float(abs((model_deg - reference_deg + 180) % 360 - 180))


def added_noise_figure_db(inputs, outputs, step_s, ohms=PORT_OHMS):
    """Noise figure of envelope samples taken every step_s, from what the output holds beyond
    the coherent gain times a noiseless input, referred to the input against k T0 / step_s."""
    if not step_s > 0:
        raise MeasureError("the sample step must be positive")
    inputs, outputs = np.asarray(inputs, dtype=complex), np.asarray(outputs, dtype=complex)
    gain = coherent_gain(inputs, outputs)
    if gain == 0:
        raise MeasureError("the output holds none of the input")
    residual = outputs - gain * inputs
    added_watts = np.mean(np.abs(residual) ** 2) / (2 * ohms) / abs(gain) ** 2
    return float(10 * np.log10(1 + added_watts * step_s / (BOLTZMANN * T0)))



def return_time(times_s, gains, settled, window_db=0.5):
    """Time of the first sample from which every gain stays within window_db of settled.

    Gains are magnitudes and may be zero, which lies outside any window. When every sample is
    inside, the first time is returned.
    """
    times, gains = np.asarray(times_s, dtype=float), np.asarray(gains, dtype=float)
    if times.ndim != 1 or times.shape != gains.shape or times.size == 0:
        raise MeasureError(f"{times.size} times and {gains.size} gains")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(gains)) and np.isfinite(settled) and np.isfinite(window_db)):
        raise MeasureError("a time or gain of the return is not finite")
    if not (settled > 0 and window_db > 0):
        raise MeasureError(f"settled gain {settled:g} and window {window_db:g} dB must be positive")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the times of the return do not rise")
    ratio = np.abs(gains) / settled
    inside = np.abs(20 * np.log10(np.where(ratio > 0, ratio, 1e-300))) <= window_db
    if not inside[-1]:
        raise MeasureError(f"the gain is still outside {window_db:g} dB of {settled:g} at the last sample")
    outside = np.flatnonzero(~inside)
    return float(times[outside[-1] + 1] if outside.size else times[0])
