import math
from pathlib import Path

from measure import rf

PASSBAND_HZ = (57e9, 64e9)
MATCH_BAND_HZ = (59e9, 63e9)
STABILITY_BAND_HZ = (1e9, 110e9)
WIDE_BAND_HZ = (0.1e9, 300e9)
ABOVE_BLOCKS_HZ = (5e9, 110e9)
NOISE_HZ = 60e9
SOURCE_OHMS = 50.0

# core collector current over the reference, and the specification's trim limit
CORE_RATIO = 200
TRIM_LIMIT_PCT = 5.0

SPARAM_VECTORS = ["S_1_1", "S_2_1", "S_1_2", "S_2_2"]


def noise_vectors(source):
    """What the noise table holds; source is the source resistor's instance name."""
    return ["inoise_spectrum", "onoise_spectrum", f"onoise_{source.lower()}"]


def two_port_figures(table):
    frequency = table["frequency"]
    s11, s21, s12, s22 = (table[name] for name in ("S_1_1", "S_2_1", "S_1_2", "S_2_2"))
    return {
        "s21_min_db": rf.least(frequency, rf.db20(s21), *PASSBAND_HZ),
        "s11_max_db": rf.greatest(frequency, rf.db20(s11), *MATCH_BAND_HZ),
        "mu_min": rf.least(frequency, rf.mu(s11, s12, s21, s22), *STABILITY_BAND_HZ),
    }


def wide_stability(table):
    """mu over the wide sweep, above the input blocks' low-frequency dip, and at its top."""
    frequency = table["frequency"]
    factor = rf.mu(table["S_1_1"], table["S_1_2"], table["S_2_1"], table["S_2_2"])
    wide, wide_hz = rf.where_least(frequency, factor, *WIDE_BAND_HZ)
    above, above_hz = rf.where_least(frequency, factor, *ABOVE_BLOCKS_HZ)
    return {
        "mu_wide_min": wide,
        "mu_wide_min_ghz": wide_hz / 1e9,
        "mu_above_blocks_min": above,
        "mu_above_blocks_min_ghz": above_hz / 1e9,
        "mu_top": float(rf.at(frequency, factor, WIDE_BAND_HZ[1])),
    }


def noise_figures(table, source):
    frequency = table["frequency"]
    input_noise, output_noise, source_noise = (table[name] for name in noise_vectors(source))
    kelvin = rf.source_kelvin(source_noise, input_noise, output_noise, SOURCE_OHMS)
    figure = rf.noise_figure_db(input_noise, SOURCE_OHMS, kelvin)
    return {
        "nf_db": float(rf.at(frequency, figure, NOISE_HZ)),
        "source_kelvin": float(rf.at(frequency, kelvin, NOISE_HZ)),
    }


def read_figures(folder, source):
    """Figures from the sparam.txt and noise.txt that a small-signal deck wrote in folder."""
    folder = Path(folder)
    sparam = rf.read_table(folder / "sparam.txt", ["frequency", *SPARAM_VECTORS])
    noise = rf.read_table(folder / "noise.txt", ["frequency", *noise_vectors(source)])
    return {**two_port_figures(sparam), **noise_figures(noise, source)}


def worst_vce(vce):
    """The highest of the HBTs' collector-emitter voltages, given by name."""
    if not vce:
        raise rf.MeasureError("no HBT to take a worst Vce from")
    return max(vce.values())


def core_current_error_pct(currents, reference):
    """Signed error in percent of the core current, by name, farthest from CORE_RATIO times the reference."""
    if not currents:
        raise rf.MeasureError("no core current to hold against the reference")
    values = [reference, *currents.values()]
    if not all(math.isfinite(value) for value in values) or not reference > 0:
        raise rf.MeasureError(f"the reference {reference!r} or a core current is not a positive finite number")
    errors = {name: 100 * (value / (CORE_RATIO * reference) - 1) for name, value in currents.items()}
    return errors[max(errors, key=lambda name: abs(errors[name]))]


def check_core_current(currents, reference, limit_pct=TRIM_LIMIT_PCT):
    """The worst signed error of the core currents; one beyond the trim limit fails."""
    error = core_current_error_pct(currents, reference)
    if not abs(error) <= limit_pct:
        shown = ", ".join(f"{name} {1000 * value:.4g} mA" for name, value in currents.items())
        raise rf.MeasureError(f"the core current ({shown}) is {error:+.2f} % from {CORE_RATIO} times "
                              f"{1e6 * reference:.4g} uA, beyond {limit_pct:g} %")
    return error
