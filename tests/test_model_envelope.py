import numpy as np
import pytest

from measure import envelope
from measure.rf import MeasureError


def uneven_time(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_port_power_and_peak_volts():
    assert envelope.peak_volts(-40.0) == pytest.approx(np.sqrt(1e-5), rel=1e-12)
    assert envelope.peak_volts(0.0) == pytest.approx(0.316228, rel=1e-5)
    assert envelope.tone_dbm(envelope.peak_volts(-13.5)) == pytest.approx(-13.5, abs=1e-9)


@pytest.mark.parametrize("phase", [0.7, -2.1])
def test_tone_amplitude_and_phase_on_an_uneven_grid(phase):
    time = uneven_time(2e-9, 40000)
    values = 0.25 * np.cos(2 * np.pi * 60e9 * time + phase) + 0.05 * np.cos(2 * np.pi * 120e9 * time) + 0.1
    found = envelope.tone(time, values, 60e9, 1e-9, 1.5e-9)
    assert abs(found) == pytest.approx(0.25, rel=1e-3)
    assert np.angle(found) == pytest.approx(phase, abs=1e-3)


def test_tone_needs_whole_periods_inside_the_run():
    time = np.linspace(0, 1e-9, 2001)
    values = np.cos(2 * np.pi * 60e9 * time)
    with pytest.raises(MeasureError):
        envelope.tone(time, values, 60e9, 0.5e-9, 0.99e-9)
    with pytest.raises(MeasureError):
        envelope.tone(time, values, 60e9, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        envelope.tone(time, values[:-1], 60e9, 0.5e-9, 1e-9)


def test_carrier_gain_reads_the_carrier_point():
    frequency = np.array([58e9, 59e9, 60e9, 61e9, 62e9])
    s21 = np.array([1.0, 2.0, 4 * np.exp(0.5j), 2.0, 1.0])
    gain_db, phase_deg = envelope.carrier_gain(frequency, s21)
    assert gain_db == pytest.approx(20 * np.log10(4), abs=1e-9)
    assert phase_deg == pytest.approx(np.degrees(0.5), abs=1e-9)
    with pytest.raises(MeasureError):
        envelope.carrier_gain(frequency[[0, 1, 3, 4]], s21[[0, 1, 3, 4]])


def test_coherent_gain_sees_through_noise():
    rng = np.random.default_rng(5)
    inputs = 1e-3 * np.exp(2j * np.pi * 0.01 * np.arange(20000))
    gain = 3.0 * np.exp(-1.0j)
    noise = 1e-3 * (rng.standard_normal(inputs.size) + 1j * rng.standard_normal(inputs.size))
    found = envelope.coherent_gain(inputs, gain * inputs + noise)
    assert abs(found) == pytest.approx(3.0, rel=0.01)
    assert np.angle(found) == pytest.approx(-1.0, abs=0.01)


def test_coherent_gain_refuses_a_silent_or_short_input():
    with pytest.raises(MeasureError):
        envelope.coherent_gain(np.zeros(10), np.ones(10))
    with pytest.raises(MeasureError):
        envelope.coherent_gain(np.ones(10), np.ones(9))
    with pytest.raises(MeasureError):
        envelope.coherent_gain([], [])


def test_gain_error_in_both_orders():
    assert envelope.gain_error_db(12.0, 12.7) == pytest.approx(0.7, abs=1e-12)
    assert envelope.gain_error_db(12.7, 12.0) == pytest.approx(0.7, abs=1e-12)
    with pytest.raises(MeasureError):
        envelope.gain_error_db(float("nan"), 12.0)


def test_rapp_curve_is_one_db_down_at_its_point():
    assert envelope.rapp_gain_db(-11.0, 12.5, -11.0, 2.3) == pytest.approx(11.5, abs=1e-12)
    assert envelope.rapp_gain_db(-60.0, 12.5, -11.0, 2.3) == pytest.approx(12.5, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_rapp_recovers_its_curve_in_either_order(order):
    power = np.array([-40, -30, -25, -21, -18, -16, -14, -12, -10, -8.0])[::order]
    noise = 0.01 * np.random.default_rng(7).standard_normal(power.size)
    gain = envelope.rapp_gain_db(power, 12.6, -11.0, 2.3) + noise
    fit = envelope.fit_rapp(power, gain)
    assert fit["p1db_dbm"] == pytest.approx(-11.0, abs=0.1)
    assert fit["small_signal_db"] == pytest.approx(12.6, abs=0.02)
    assert fit["smoothness"] == pytest.approx(2.3, rel=0.15)
    assert fit["rms_error_db"] < 0.02


def test_fit_rapp_refuses_a_short_or_garbled_sweep():
    power = np.array([-40, -30, -20, -15.0])
    with pytest.raises(MeasureError):
        envelope.fit_rapp(power, envelope.rapp_gain_db(power, 12.6, -5.0, 2.0))
    with pytest.raises(MeasureError):
        envelope.fit_rapp(power[:3], [12.6, 12.5, 11.0])
    with pytest.raises(MeasureError):
        envelope.fit_rapp(power, [12.6, float("nan"), 12.0, 10.0])
    with pytest.raises(MeasureError):
        envelope.fit_rapp([-40, -30, -30, -15.0], [12.6, 12.5, 12.4, 10.0])


def bias_current(untrimmed, step, code, done):
    return (1 + untrimmed) * (48 + (code + 0.5 * done) * step) / (48 + 32 * step)


@pytest.mark.parametrize("step_error, code", [(-0.02, 37), (0.05, 25)])
def test_dac_step_error_goes_through_both_currents(step_error, code):
    untrimmed = bias_current(-0.0616, 1 + step_error, 32, 0)
    trimmed = bias_current(-0.0616, 1 + step_error, code, 1)
    assert envelope.dac_step_error(untrimmed, trimmed, code) == pytest.approx(step_error, abs=1e-9)


def test_dac_step_error_at_the_reset_code_and_with_bad_currents():
    assert envelope.dac_step_error(0.95, 0.956, 32) == 0.0
    with pytest.raises(MeasureError):
        envelope.dac_step_error(-0.95, 1.0, 37)
    with pytest.raises(MeasureError):
        envelope.dac_step_error(0.95, 1.0, 64)
    with pytest.raises(MeasureError):
        envelope.dac_step_error(1.0, 0.9, 40)


def search(untrimmed, step, offset):
    code, trial = 32, 32
    while trial:
        if bias_current(untrimmed, step, code, 0) > 1 + offset:
            code &= ~trial
        trial >>= 1
        code |= trial
    return code


@pytest.mark.parametrize("untrimmed, step_error, code", [(-0.0616, -0.02, 37), (-0.0616, -0.02, 36), (0.3, 0.1, 0), (-0.3, 0.0, 63)])
def test_comparator_offset_makes_the_search_latch_the_code(untrimmed, step_error, code):
    offset = envelope.comparator_offset(1 + untrimmed, step_error, code)
    assert search(untrimmed, 1 + step_error, offset) == code


def test_comparator_offset_refuses_a_bad_code():
    with pytest.raises(MeasureError):
        envelope.comparator_offset(0.94, -0.02, 64)
    with pytest.raises(MeasureError):
        envelope.comparator_offset(0.94, -1.5, 37)


def burst_integrals(gain, source_phase, periods=60, points_per_period=200):
    """Integrals of the output and source against cos and sin of the carrier, on an even grid."""
    time = np.linspace(0, periods / 60e9, periods * points_per_period + 1)
    carrier = 2 * np.pi * 60e9 * time
    source = 0.02 * np.sin(carrier + source_phase)
    output = 0.01 * abs(gain) * np.sin(carrier + source_phase + np.angle(gain))
    return [np.trapezoid(wave * part(carrier), time) for wave in (output, source) for part in (np.cos, np.sin)]


@pytest.mark.parametrize("gain, source_phase", [(4.2 * np.exp(-1.2j), 0.0), (0.5 * np.exp(2.5j), 1.1)])
def test_burst_gain_from_the_carrier_integrals(gain, source_phase):
    found = envelope.burst_gain(*burst_integrals(gain, source_phase))
    assert abs(found) == pytest.approx(abs(gain), rel=1e-6)
    assert np.angle(found) == pytest.approx(np.angle(gain), abs=1e-6)


def test_burst_gain_refuses_a_silent_source_or_a_garbled_integral():
    with pytest.raises(MeasureError):
        envelope.burst_gain(1e-12, 2e-12, 0.0, 0.0)
    with pytest.raises(MeasureError):
        envelope.burst_gain(1e-12, float("nan"), 1e-11, 0.0)


@pytest.mark.parametrize("model, reference, error", [
    (179.0, -179.0, 2.0), (-179.0, 179.0, 2.0), (10.0, 350.0, 20.0), (350.0, 10.0, 20.0),
    (-100.0, -97.0, 3.0), (-97.0, -100.0, 3.0), (0.0, 180.0, 180.0),
])
def test_phase_error_wraps_in_both_orders(model, reference, error):
    assert envelope.phase_error_deg(model, reference) == pytest.approx(error, abs=1e-9)


def test_phase_error_refuses_a_phase_that_is_not_finite():
    with pytest.raises(MeasureError):
        envelope.phase_error_deg(float("nan"), 10.0)
    with pytest.raises(MeasureError):
        envelope.phase_error_deg(10.0, float("inf"))


def noisy_envelope(figure_db, step_s, count=40000, seed=11):
    """A -40 dBm tone through a gain of 3 at -60 degrees with the noise of that figure added at the input."""
    rng = np.random.default_rng(seed)
    inputs = np.full(count, envelope.peak_volts(-40.0), dtype=complex)
    # k T0 (F - 1) / step watts in 50 ohm is a complex peak of this deviation in each of i and q
    deviation = np.sqrt(50.0 * 1.380649e-23 * 290.0 * (10 ** (figure_db / 10) - 1) / step_s)
    noise = deviation * (rng.standard_normal(count) + 1j * rng.standard_normal(count))
    return inputs, 3.0 * np.exp(-1j * np.pi / 3) * (inputs + noise)


@pytest.mark.parametrize("figure_db, step_s", [(4.1, 0.25e-9), (1.0, 1e-9), (10.0, 0.1e-9)])
def test_added_noise_figure_of_a_known_envelope(figure_db, step_s):
    inputs, outputs = noisy_envelope(figure_db, step_s)
    assert envelope.added_noise_figure_db(inputs, outputs, step_s) == pytest.approx(figure_db, abs=0.05)


def test_added_noise_figure_of_a_noiseless_envelope_is_zero():
    inputs = np.full(100, 1e-3 + 2e-3j)
    assert envelope.added_noise_figure_db(inputs, -2.0 * inputs, 0.25e-9) == pytest.approx(0.0, abs=1e-9)


def test_added_noise_figure_refuses_a_bad_step_or_input():
    inputs, outputs = noisy_envelope(4.0, 0.25e-9, count=100)
    for step in (0.0, -0.25e-9, float("nan")):
        with pytest.raises(MeasureError):
            envelope.added_noise_figure_db(inputs, outputs, step)
    with pytest.raises(MeasureError):
        envelope.added_noise_figure_db(inputs, outputs[:-1], 0.25e-9)
    with pytest.raises(MeasureError):
        envelope.added_noise_figure_db(np.zeros(100), outputs, 0.25e-9)
    with pytest.raises(MeasureError):
        envelope.added_noise_figure_db(inputs, np.zeros(100), 0.25e-9)



def test_return_time_of_a_step_and_of_an_exponential():
    times = np.arange(1, 801) * 0.25
    step = np.where(times >= 100.0, 4.0, 0.0)
    assert envelope.return_time(times, step, 4.0) == 100.0
    assert envelope.return_time(times, np.where(times >= 50.0, 4.0, 0.0), 4.0) == 50.0

    # 0.5 dB is reached at tau ln(1 / (1 - 10^(-0.5 / 20)))
    rise = 4.0 * (1 - np.exp(-times / 20.0))
    expected = 20.0 * np.log(1 / (1 - 10 ** (-0.5 / 20)))
    assert envelope.return_time(times, rise, 4.0) == pytest.approx(expected, abs=0.25)


def test_return_time_takes_an_overshoot_and_the_last_departure():
    times = np.arange(1, 101) * 1.0
    gains = np.full(100, 2.0)
    gains[9] = 2.0 * 10 ** (0.6 / 20)
    gains[29] = 2.0 * 10 ** (-0.6 / 20)
    assert envelope.return_time(times, gains, 2.0) == 31.0
    gains[29], gains[9] = gains[9], gains[29]
    assert envelope.return_time(times, gains, 2.0) == 31.0
    assert envelope.return_time(times, np.full(100, 2.0), 2.0) == 1.0


@pytest.mark.parametrize("damage", ["unsettled", "nan", "short", "backwards", "zero"])
def test_return_time_refuses_a_bad_return(damage):
    times = np.arange(1, 401) * 0.25
    gains = np.where(times >= 20.0, 1.0, 0.0)
    settled = 1.0
    if damage == "unsettled":
        gains = gains * 0.5
    elif damage == "nan":
        gains[50] = np.nan
    elif damage == "short":
        times = times[:-1]
    elif damage == "backwards":
        times = times[::-1]
    else:
        settled = 0.0
    with pytest.raises(MeasureError):
        envelope.return_time(times, gains, settled)
