import math
import shutil
import subprocess

import numpy as np
import pytest

from measure import rf

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def simulate(tmp_path, loss_db, body_kelvin=290.0):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (CASES / "attenuator.sp").read_text()
    deck = deck.replace(".param loss_db=6", f".param loss_db={loss_db}")
    deck = deck.replace(".param body_dtemp=0", f".param body_dtemp={body_kelvin - 290.0}")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_matched_attenuator_noise_figure_equals_its_loss(tmp_path, loss_db):
    folder = simulate(tmp_path, loss_db)
    table = rf.read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    figure = rf.noise_figure_db(table["inoise_spectrum"], 50.0)
    assert np.allclose(figure, loss_db, atol=0.02)


def test_hot_attenuator_adds_its_excess_temperature(tmp_path):
    folder = simulate(tmp_path, 6.0, body_kelvin=580.0)
    table = rf.read_table(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    loss = 10 ** 0.6
    expected = 10 * math.log10(1 + (loss - 1) * 580.0 / 290.0)
    assert np.allclose(rf.noise_figure_db(table["inoise_spectrum"], 50.0), expected, atol=0.02)


def test_attenuator_s_parameters(tmp_path):
    folder = simulate(tmp_path, 6.0)
    table = rf.read_table(folder / "sparam.txt", ["frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2"])
    assert np.allclose(rf.db20(table["S_2_1"]), -6.0, atol=0.01)
    assert np.all(rf.db20(table["S_1_1"]) < -60)
    stability = rf.mu(table["S_1_1"], table["S_1_2"], table["S_2_1"], table["S_2_2"])
    assert np.allclose(stability, 10 ** 0.6, rtol=1e-3)


def test_mu_on_each_side_of_one():
    stable = rf.mu(np.array(0.5), np.array(0.0), np.array(2.0), np.array(0.5))
    assert stable == pytest.approx(2.0, rel=1e-9)
    unstable = rf.mu(np.array(0.9), np.array(0.2), np.array(3.0), np.array(0.9))
    assert unstable == pytest.approx(0.19 / (abs(0.9 - 0.9 * 0.21) + 0.6), rel=1e-9)
    assert unstable < 1


def test_mu_of_a_lossy_active_two_port_depends_on_its_phase():
    forward = rf.mu(np.array(0.3 + 0.4j), np.array(0.1j), np.array(4.0 - 1.0j), np.array(-0.2 + 0.5j))
    backward = rf.mu(np.array(0.3 - 0.4j), np.array(-0.1j), np.array(4.0 + 1.0j), np.array(-0.2 - 0.5j))
    assert forward == pytest.approx(backward, rel=1e-12)
    delta = (0.3 + 0.4j) * (-0.2 + 0.5j) - 0.1j * (4.0 - 1.0j)
    expected = (1 - 0.25) / (abs(-0.2 + 0.5j - (0.3 - 0.4j) * delta) + abs(0.1j * (4.0 - 1.0j)))
    assert forward == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_band_picks_in_both_orders(order):
    frequency = np.array([55e9, 57e9, 60e9, 64e9, 66e9])[::order]
    gain = np.array([3.0, 12.0, 14.0, 9.5, 1.0])[::order]
    assert rf.least(frequency, gain, 57e9, 64e9) == 9.5
    assert rf.greatest(frequency, gain, 57e9, 64e9) == 14.0


def test_band_outside_the_sweep_fails():
    with pytest.raises(rf.MeasureError):
        rf.least(np.array([1e9, 50e9]), np.array([1.0, 2.0]), 57e9, 64e9)


def test_point_off_the_grid_fails():
    with pytest.raises(rf.MeasureError):
        rf.at(np.array([59e9, 61e9]), np.array([1.0, 2.0]), 60e9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n 6.0e+10 2.1e-09\n 6.1e+10 Error: singular matrix\n")
    with pytest.raises(rf.MeasureError, match="unreadable"):
        rf.read_table(path, ["frequency", "inoise_spectrum"])
    path.write_text(" frequency inoise_spectrum\n 6.0e+10 nan\n")
    with pytest.raises(rf.MeasureError, match="finite"):
        rf.read_table(path, ["frequency", "inoise_spectrum"])
    path.write_text(" frequency onoise_spectrum\n 6.0e+10 2.0e-09\n")
    with pytest.raises(rf.MeasureError, match="no column"):
        rf.read_table(path, ["frequency", "inoise_spectrum"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(rf.MeasureError, match="no such table"):
        rf.read_table(tmp_path / "absent.txt", ["frequency"])


def test_noise_figure_refuses_a_source_off_290_kelvin():
    with pytest.raises(rf.MeasureError):
        rf.noise_figure_db([1e-9], 50.0, source_kelvin=300.0)
