from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A vector written twice in a row in the header is complex (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table; the simulation wrote nothing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: a header and at least one row are needed")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: a row has not the {len(header)} columns of the header")
    try:
        values = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    columns, index = {}, 0
    while index < len(header):
        name = header[index].lower()
        if index + 1 < len(header) and header[index + 1].lower() == name:
            columns[name] = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            columns[name] = values[:, index]
            index += 1
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (found {', '.join(columns)})")
    return {name: columns[name.lower()] for name in names}


def db20(value):
    return 20 * np.log10(np.abs(value))


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor seen from the input; above 1 is unconditionally stable."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def dtemp_to_t0(circuit_celsius):
    """The dtemp that puts a resistor at 290 K in a circuit at this temperature."""
    return T0 - ZERO_CELSIUS - circuit_celsius


def source_kelvin(source_output_noise, input_noise, output_noise, source_ohms):
    """Temperature of the source resistor, from its own share of the output noise.

    Referred to the input by the gain (output over input noise), that share is 4 k T R.
    """
    source_output_noise, input_noise, output_noise = (
        np.asarray(value, dtype=float) for value in (source_output_noise, input_noise, output_noise))
    if source_ohms <= 0 or np.any(output_noise <= 0) or np.any(input_noise <= 0):
        raise MeasureError("the source temperature needs a positive resistance and noise density")
    return (source_output_noise * input_noise / output_noise) ** 2 / (4 * BOLTZMANN * source_ohms)


def noise_figure_db(input_noise, source_ohms, source_kelvin=T0):
    """Noise figure from ngspice's input-referred noise density (V/sqrt(Hz)) at a source voltage.

    The source resistor must itself be at 290 K, so its share of the input noise is 4 k T0 R.
    """
    density = np.asarray(input_noise, dtype=float)
    if source_ohms <= 0 or np.any(density <= 0):
        raise MeasureError("noise figure needs a positive source resistance and noise density")
    kelvin = np.atleast_1d(np.asarray(source_kelvin, dtype=float))
    farthest = float(kelvin[np.argmax(np.abs(kelvin - T0))])
    if not abs(farthest - T0) <= 0.01:
        raise MeasureError(f"the source resistor is at {farthest:.2f} K, not 290 K")
    return 10 * np.log10(density ** 2 / (4 * BOLTZMANN * T0 * source_ohms))


def in_band(frequency, values, low, high):
    """The values at the frequencies from low to high; the grid must reach both edges."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values)
    if frequency.shape != values.shape:
        raise MeasureError("frequency and values differ in length")
    if frequency.size == 0 or frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise MeasureError(f"the sweep does not cover {low:.4g} to {high:.4g} Hz")
    chosen = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not chosen.any():
        raise MeasureError(f"no point from {low:.4g} to {high:.4g} Hz")
    return values[chosen]


def least(frequency, values, low, high):
    return float(np.min(in_band(frequency, values, low, high)))


def greatest(frequency, values, low, high):
    return float(np.max(in_band(frequency, values, low, high)))


def where_least(frequency, values, low, high):
    """The least value from low to high and the frequency where it lies."""
    chosen = in_band(frequency, values, low, high)
    band = in_band(frequency, frequency, low, high)
    index = int(np.argmin(chosen))
    return float(chosen[index]), float(band[index])


def at(frequency, values, point):
    """The value at one frequency of the grid."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0:
        raise MeasureError("the grid is empty")
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] - point) > 1e-6 * point:
        raise MeasureError(f"{point:.4g} Hz is not on the grid")
    return np.asarray(values)[index]
