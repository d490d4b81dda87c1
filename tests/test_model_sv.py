import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import envelope

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("goolna_model_tone.sv", "goolna_model.sv", "goolna_bias.sv")]
SEARCH = ROOT / "rtl" / "sar_ctrl.sv"

PARAMETERS = {
    "GAIN_DB": 12.7,
    "PHASE_DEG": 30.0,
    "UNTRIMMED_GAIN_DB": 11.5,
    "UNTRIMMED_PHASE_DEG": -20.0,
    "NF_DB": 4.0,
    "UNTRIMMED_NF_DB": 4.5,
    "P1DB_DBM": -11.0,
    "SMOOTHNESS": 2.0,
    # the bias model's own current at code 37, so that the latched gain is exactly GAIN_DB
    "TRIMMED_CURRENT": 0.938 * (48 + 37.5 * 0.98) / (48 + 32 * 0.98),
    "UNTRIMMED_CURRENT": 0.938,
    "STEP_ERROR": -0.02,
    "OFFSET": 0.0,
    "WAKE_NS": 40.0,
    "SEED": 1,
}


def simulate(folder, tone_dbm=-40.0, lines=None, **changes):
    if not shutil.which("iverilog"):
        pytest.fail("Icarus Verilog is not installed")
    values = {**PARAMETERS, **changes}
    if lines is None:
        lines = [f"localparam {'int' if name == 'SEED' else 'real'} {name} = {value};" for name, value in values.items()]
    (folder / "goolna_model_params.svh").write_text("\n".join(lines) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-P", f"goolna_model_tone.TONE_DBM={tone_dbm}",
                            "-o", "tone.vvp", *map(str, SOURCES), str(SEARCH)],
                           cwd=folder, capture_output=True, text=True, timeout=60)
    if build.returncode or build.stderr.strip():
        return build
    return subprocess.run(["vvp", "-n", "tone.vvp"], cwd=folder, capture_output=True, text=True, timeout=120)


def run(folder, tone_dbm=-40.0, **changes):
    done = simulate(folder, tone_dbm, **changes)
    assert done.returncode == 0 and "$finish called" in done.stdout and not done.stderr.strip(), done.stdout + done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    rows = [line.split() for line in (folder / "envelope.txt").read_text().splitlines()[1:]]
    windows = np.array([row[0] for row in rows])
    values = np.array([[float(word) for word in row[1:]] for row in rows])
    samples = {}
    for window in set(windows):
        chosen = values[windows == window]
        samples[window] = (chosen[:, 0] + 1j * chosen[:, 1], chosen[:, 2] + 1j * chosen[:, 3])
    return printed, samples


def gain(samples, window):
    found = envelope.coherent_gain(*samples[window])
    return 20 * np.log10(abs(found)), np.degrees(np.angle(found))


def test_gain_and_phase_follow_the_trim(tmp_path):
    printed, samples = run(tmp_path)
    assert gain(samples, "trimmed") == pytest.approx((12.7, 30.0), abs=0.02)
    assert gain(samples, "relatched") == pytest.approx((12.7, 30.0), abs=0.02)
    assert gain(samples, "untrimmed") == pytest.approx((11.5, -20.0), abs=0.02)
    assert gain(samples, "dropped") == pytest.approx((11.5, -20.0), abs=0.02)


def test_latch_time_and_code(tmp_path):
    printed, _ = run(tmp_path)
    assert float(printed["model_latch_cycles"]) == pytest.approx(58.3, abs=1)
    assert printed["model_latch_code"] == printed["model_relatch_code"] == "37"


def test_added_noise_is_k_t0_b_f_minus_one(tmp_path):
    _, samples = run(tmp_path)
    inputs, outputs = samples["trimmed"]
    complex_gain = envelope.coherent_gain(inputs, outputs)
    residual = outputs - complex_gain * inputs
    input_watts = np.mean(np.abs(residual) ** 2) / (2 * 50.0) / abs(complex_gain) ** 2
    expected = 1.380649e-23 * 290.0 * (10 ** 0.4 - 1) / 0.25e-9
    assert input_watts == pytest.approx(expected, rel=0.05)


def test_one_db_down_at_the_compression_point(tmp_path):
    _, samples = run(tmp_path, tone_dbm=-11.0, NF_DB=0.0, UNTRIMMED_NF_DB=0.0)
    assert gain(samples, "trimmed")[0] == pytest.approx(11.7, abs=1e-3)


def test_a_seed_repeats_its_noise(tmp_path):
    for name in ("first", "second", "other"):
        (tmp_path / name).mkdir()
    first = run(tmp_path / "first")[1]["trimmed"][1]
    second = run(tmp_path / "second")[1]["trimmed"][1]
    other = run(tmp_path / "other", SEED=2)[1]["trimmed"][1]
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_the_model_needs_its_parameters(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(tmp_path), "-o", "tone.vvp", *map(str, SOURCES), str(SEARCH)],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert build.returncode != 0


def test_standby_gives_no_output_and_keeps_the_code(tmp_path):
    printed, samples = run(tmp_path)
    inputs, outputs = samples["asleep"]
    assert np.all(np.abs(inputs) > 0)
    assert np.all(outputs == 0)
    assert printed["model_asleep_code"] == printed["model_woken_code"] == "37"
    assert printed["model_asleep_done"] == "1"
    assert gain(samples, "woken") == pytest.approx((12.7, 30.0), abs=0.02)


@pytest.mark.parametrize("wake_ns", [40.0, 15.0])
def test_gain_returns_after_the_wake(tmp_path, wake_ns):
    _, samples = run(tmp_path, NF_DB=0.0, UNTRIMMED_NF_DB=0.0, WAKE_NS=wake_ns)
    inputs, outputs = samples["waking"]
    times = 0.25 * np.arange(1, len(inputs) + 1)
    settled = 10 ** (12.7 / 20)
    assert np.all(outputs[times < wake_ns - 0.25] == 0)
    assert np.abs(outputs[times > wake_ns + 0.25] / inputs[times > wake_ns + 0.25]) == pytest.approx(settled, rel=1e-6)
    assert gain(samples, "woken") == pytest.approx((12.7, 30.0), abs=1e-3)


def test_no_noise_while_waking(tmp_path):
    _, samples = run(tmp_path, WAKE_NS=40.0)
    inputs, outputs = samples["waking"]
    times = 0.25 * np.arange(1, len(inputs) + 1)
    assert np.all(outputs[times < 39.75] == 0)
    assert np.all(outputs[times > 40.25] != 0)


@pytest.mark.parametrize("line", [
    None,
    "localparam real WAKE_NS = forty;",
    "localparam real WAKE_NS = -40.0;",
])
def test_a_missing_or_garbled_wake_fails(tmp_path, line):
    lines = [f"localparam {'int' if name == 'SEED' else 'real'} {name} = {value};"
             for name, value in PARAMETERS.items() if name != "WAKE_NS"]
    if line:
        lines.append(line)
    done = simulate(tmp_path, lines=lines)
    assert done.returncode != 0 or "$finish called" not in done.stdout
