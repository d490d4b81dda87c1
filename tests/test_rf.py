import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import amplifier, rf

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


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
    # same magnitudes, S21 turned by 180 degrees: delta is -0.15 against 0.65
    unstable = rf.mu(np.array(0.5), np.array(0.2), np.array(2.0), np.array(0.5))
    stable = rf.mu(np.array(0.5), np.array(0.2), np.array(-2.0), np.array(0.5))
    assert unstable == pytest.approx(0.75 / 0.975, rel=1e-12)
    assert stable == pytest.approx(0.75 / 0.575, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_band_picks_in_both_orders(order):
    frequency = np.array([55e9, 57e9, 60e9, 64e9, 66e9])[::order]
    gain = np.array([3.0, 12.0, 14.0, 9.5, 1.0])[::order]
    assert rf.least(frequency, gain, 57e9, 64e9) == 9.5
    assert rf.greatest(frequency, gain, 57e9, 64e9) == 14.0


def test_band_outside_the_sweep_fails():
    with pytest.raises(rf.MeasureError):
        rf.least(np.array([1e9, 50e9]), np.array([1.0, 2.0]), 57e9, 64e9)


@pytest.mark.parametrize("frequency", [[58e9, 60e9, 70e9], [50e9, 60e9, 63e9]], ids=["low_edge", "high_edge"])
def test_sweep_short_of_a_band_edge_fails(frequency):
    with pytest.raises(rf.MeasureError, match="does not cover"):
        rf.in_band(np.array(frequency), np.array([1.0, 2.0, 3.0]), 57e9, 64e9)


def test_band_between_two_points_fails():
    with pytest.raises(rf.MeasureError, match="no point"):
        rf.in_band(np.array([50e9, 70e9]), np.array([1.0, 2.0]), 57e9, 64e9)


@pytest.mark.parametrize("length", [2, 4])
def test_values_of_another_length_fail(length):
    with pytest.raises(rf.MeasureError, match="length"):
        rf.in_band(np.array([57e9, 60e9, 64e9]), np.ones(length), 57e9, 64e9)


def test_point_off_the_grid_fails():
    with pytest.raises(rf.MeasureError):
        rf.at(np.array([59e9, 61e9]), np.array([1.0, 2.0]), 60e9)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n 6.0e+10 2.1e-09\n 6.1e+10 Error: singular matrix\n")
    with pytest.raises(rf.MeasureError):
        rf.read_table(path, ["frequency", "inoise_spectrum"])
    path.write_text(" frequency inoise_spectrum\n 6.0e+10 2.1e-09\n 6.1e+10 2.1e-09q\n")
    with pytest.raises(rf.MeasureError, match="unreadable"):
        rf.read_table(path, ["frequency", "inoise_spectrum"])
    path.write_text(" frequency inoise_spectrum\n 6.0e+10 nan\n")
    with pytest.raises(rf.MeasureError, match="finite"):
        rf.read_table(path, ["frequency", "inoise_spectrum"])
    path.write_text(" frequency onoise_spectrum\n 6.0e+10 2.0e-09\n")
    with pytest.raises(rf.MeasureError, match="no column"):
        rf.read_table(path, ["frequency", "inoise_spectrum"])


@pytest.mark.parametrize("rows", [
    " 6.0e+10 2.1e-09 3.3e-09\n 6.1e+10 2.2e-09 3.4e-09\n",
    " 6.0e+10 2.1e-09\n 6.1e+10 2.2e-09 3.4e-09\n",
    " 6.0e+10\n 6.1e+10\n",
], ids=["every_row_wide", "one_row_wide", "every_row_narrow"])
def test_row_with_another_column_count_fails(tmp_path, rows):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum\n" + rows)
    with pytest.raises(rf.MeasureError, match="columns"):
        rf.read_table(path, ["frequency"])


@pytest.mark.parametrize("text", [" frequency inoise_spectrum\n", "", "\n \n"], ids=["header", "empty", "blank"])
def test_table_without_rows_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(rf.MeasureError, match="at least one row"):
        rf.read_table(path, ["frequency"])


def test_complex_columns_are_paired(tmp_path):
    path = tmp_path / "sparam.txt"
    path.write_text(" frequency S_2_1 S_2_1 S_1_2 S_1_2\n 6.0e+10 3.0 -4.0 0.1 0.2\n")
    table = rf.read_table(path, ["frequency", "S_2_1", "S_1_2"])
    assert table["S_2_1"][0] == 3.0 - 4.0j
    assert table["S_1_2"][0] == 0.1 + 0.2j


def test_missing_table_fails(tmp_path):
    with pytest.raises(rf.MeasureError, match="no such table"):
        rf.read_table(tmp_path / "absent.txt", ["frequency"])


def test_noise_figure_refuses_a_source_off_290_kelvin():
    with pytest.raises(rf.MeasureError, match="not 290 K"):
        rf.noise_figure_db([1e-9], 50.0, source_kelvin=300.0)
    with pytest.raises(rf.MeasureError, match="not 290 K"):
        rf.noise_figure_db([1e-9, 1e-9], 50.0, source_kelvin=[290.0, 280.0])
    with pytest.raises(rf.MeasureError, match="not 290 K"):
        rf.noise_figure_db([1e-9], 50.0, source_kelvin=float("nan"))


def test_dtemp_puts_a_resistor_at_290_kelvin():
    assert rf.dtemp_to_t0(-10.0) == pytest.approx(26.85, abs=1e-9)
    assert rf.dtemp_to_t0(85.0) == pytest.approx(-68.15, abs=1e-9)
    assert rf.dtemp_to_t0(16.85) == pytest.approx(0.0, abs=1e-9)


def test_source_temperature_from_its_share_of_the_output_noise():
    gain = 3.0
    source = math.sqrt(4 * rf.BOLTZMANN * 350.0 * 50.0)
    amplifier_noise = 2e-9
    output = gain * math.hypot(source, amplifier_noise)
    kelvin = rf.source_kelvin([gain * source], [output / gain], [output], 50.0)
    assert kelvin[0] == pytest.approx(350.0, rel=1e-9)


# picks of the rf and core benches

def two_port_table(order):
    frequency = np.array([1e9, 20e9, 57e9, 59e9, 61e9, 63e9, 64e9, 80e9, 110e9])
    s21 = 10 ** (np.array([20.0, 18.0, 12.0, 13.0, 14.0, 13.5, 11.0, 5.0, 0.0]) / 20) * np.exp(1j * np.linspace(0, 3, 9))
    s12 = np.full(9, 0.03 + 0.01j)
    s11 = 10 ** (np.array([-1.0, -5.0, -6.0, -9.0, -12.0, -8.0, -6.5, -3.0, -1.0]) / 20) * np.exp(-1j * np.linspace(0, 2, 9))
    s22 = np.array([0.1, 0.2, 0.3, 0.25, 0.35, 0.3, 0.2, 0.4, 0.6]) * np.exp(1j * np.linspace(1, 2, 9))
    table = {"frequency": frequency, "S_1_1": s11, "S_2_1": s21, "S_1_2": s12, "S_2_2": s22}
    return {name: values[::order] for name, values in table.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_two_port_picks_in_both_orders(order):
    table = two_port_table(order)
    found = amplifier.two_port_figures(table)
    assert found["s21_min_db"] == pytest.approx(11.0, abs=1e-9)
    assert found["s11_max_db"] == pytest.approx(-8.0, abs=1e-9)
    stability = [rf.mu(table["S_1_1"][i], table["S_1_2"][i], table["S_2_1"][i], table["S_2_2"][i]) for i in range(9)]
    assert found["mu_min"] == pytest.approx(min(stability), rel=1e-12)
    assert min(stability) < 0.9 * max(stability)


EDGE_GRID_GHZ = [0.5, 1, 2, 30, 56, 57, 58, 59, 60, 61, 62, 63, 64, 65, 80, 100, 110, 115]


def edge_table(order, vector, edge_ghz, edge_value, outside_ghz, outside_value):
    """An amplifier with S11 0.5, S12 0.1, S21 2 and S22 0.2 everywhere but at a band edge and
    at its neighbour outside the band."""
    frequency = np.array(EDGE_GRID_GHZ) * 1e9
    table = {"frequency": frequency, "S_1_1": np.full(frequency.size, 0.5 + 0j), "S_1_2": np.full(frequency.size, 0.1 + 0j),
             "S_2_1": np.full(frequency.size, 2.0 + 0j), "S_2_2": np.full(frequency.size, 0.2 + 0j)}
    table[vector][EDGE_GRID_GHZ.index(edge_ghz)] = edge_value
    table[vector][EDGE_GRID_GHZ.index(outside_ghz)] = outside_value
    return {name: values[::order] for name, values in table.items()}


# Each band's extreme sits on one edge, with a worse point just outside, so a band moved in or out
# at that edge changes the pick. mu is 5/3 away from the edges. At the edge, S12 of 0.15 gives
# delta = 0.5 * 0.2 - 0.15 * 2 = -0.2 and mu = (1 - 0.25) / (abs(0.2 + 0.5 * 0.2) + 0.3) = 1.25,
# where the output-side mu would be (1 - 0.04) / (abs(0.5 + 0.2 * 0.2) + 0.3) = 8/7. Outside, S12
# of 0.2 gives 1.0.
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figure, vector, edge_ghz, edge_value, outside_ghz, outside_value, expected", [
    ("s21_min_db", "S_2_1", 57, 1.5, 56, 1.0, 20 * math.log10(1.5)),
    ("s21_min_db", "S_2_1", 64, 1.5, 65, 1.0, 20 * math.log10(1.5)),
    ("s11_max_db", "S_1_1", 59, 0.7, 58, 0.9, 20 * math.log10(0.7)),
    ("s11_max_db", "S_1_1", 63, 0.7, 64, 0.9, 20 * math.log10(0.7)),
    ("mu_min", "S_1_2", 1, 0.15, 0.5, 0.2, 1.25),
    ("mu_min", "S_1_2", 110, 0.15, 115, 0.2, 1.25),
], ids=["s21_low_edge", "s21_high_edge", "s11_low_edge", "s11_high_edge", "mu_low_edge", "mu_high_edge"])
def test_band_picks_reach_each_edge(order, figure, vector, edge_ghz, edge_value, outside_ghz, outside_value, expected):
    table = edge_table(order, vector, edge_ghz, edge_value, outside_ghz, outside_value)
    assert amplifier.two_port_figures(table)[figure] == pytest.approx(expected, abs=1e-9)


def test_mu_of_an_amplifier_unlike_at_its_two_ports():
    # delta = 0.5 * 0.2 - 0.1 * 2 = -0.1, so mu = (1 - 0.25) / (abs(0.2 + 0.5 * 0.1) + 0.2) = 0.75 / 0.45
    # against the output side's (1 - 0.04) / (abs(0.5 + 0.2 * 0.1) + 0.2) = 0.96 / 0.72
    assert rf.mu(np.array(0.5), np.array(0.1), np.array(2.0), np.array(0.2)) == pytest.approx(5 / 3, rel=1e-12)
    # S11 = 0.6j: delta = 0.18j - 0.2, conj(S11) delta = -0.6j (-0.2 + 0.18j) = 0.108 + 0.12j,
    # abs(0.3 - 0.108 - 0.12j) = sqrt(0.192^2 + 0.12^2) = 0.226416, so mu = 0.64 / 0.426416
    assert rf.mu(np.array(0.6j), np.array(0.1), np.array(2.0), np.array(0.3)) == pytest.approx(1.500883, rel=1e-6)


def noise_table(order, kelvin=290.0):
    frequency = np.array([59e9, 60e9, 61e9])
    gain = np.array([4.0, 3.0, 2.0])
    source = math.sqrt(4 * rf.BOLTZMANN * kelvin * 50.0)
    inoise = np.array([1.5, 1.2, 1.8]) * math.sqrt(4 * rf.BOLTZMANN * 290.0 * 50.0)
    table = {"frequency": frequency, "inoise_spectrum": inoise, "onoise_spectrum": gain * inoise,
             "onoise_rsource": gain * source}
    return {name: values[::order] for name, values in table.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figure_pick_at_60_ghz_in_both_orders(order):
    found = amplifier.noise_figures(noise_table(order), "rsource")
    assert found["nf_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-9)
    assert found["source_kelvin"] == pytest.approx(290.0, rel=1e-9)


@pytest.mark.parametrize("kelvin", [236.3, 300.0])
def test_noise_figure_pick_refuses_a_source_off_290_kelvin(kelvin):
    with pytest.raises(rf.MeasureError, match="not 290 K"):
        amplifier.noise_figures(noise_table(1, kelvin), "rsource")


@pytest.mark.parametrize("vce", [{"vce1_v": 0.45, "vce2_v": 0.88}, {"vce2_v": 0.88, "vce1_v": 0.45}])
def test_worst_vce_is_the_highest_in_both_orders(vce):
    assert amplifier.worst_vce(vce) == 0.88


def test_worst_vce_of_nothing_fails():
    with pytest.raises(rf.MeasureError):
        amplifier.worst_vce({})


def pad_table(order, frequency, loss_db):
    """A matched pad, whose mu is 1 / abs(S21) squared."""
    gain = 10 ** (-np.asarray(loss_db) / 20) * np.exp(-1j * np.linspace(0, 4, len(frequency)))
    table = {"frequency": np.asarray(frequency), "S_1_1": np.zeros(len(frequency)), "S_2_1": gain,
             "S_1_2": gain, "S_2_2": np.zeros(len(frequency))}
    return {name: values[::order] for name, values in table.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_its_frequency_in_both_orders(order):
    frequency = np.array([1e9, 2e9, 3e9, 4e9])[::order]
    values = np.array([5.0, 2.0, 7.0, 1.0])[::order]
    assert rf.where_least(frequency, values, 1e9, 3e9) == (2.0, 2e9)
    assert rf.where_least(frequency, values, 1e9, 4e9) == (1.0, 4e9)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_stability_in_both_orders(order):
    frequency = [0.1e9, 1e9, 5e9, 60e9, 110e9, 200e9, 300e9]
    loss_db = [0.1, 0.3, 1.0, 3.0, 0.5, 0.2, 2.0]
    found = amplifier.wide_stability(pad_table(order, frequency, loss_db))
    assert found["mu_wide_min"] == pytest.approx(10 ** 0.01, rel=1e-9)
    assert found["mu_wide_min_ghz"] == pytest.approx(0.1)
    assert found["mu_above_blocks_min"] == pytest.approx(10 ** 0.05, rel=1e-9)
    assert found["mu_above_blocks_min_ghz"] == pytest.approx(110.0)
    assert found["mu_top"] == pytest.approx(10 ** 0.2, rel=1e-9)


def test_wide_stability_needs_the_whole_sweep():
    with pytest.raises(rf.MeasureError, match="does not cover"):
        amplifier.wide_stability(pad_table(1, [1e9, 60e9, 110e9], [1.0, 2.0, 3.0]))


def test_mu_wide_script_fails_without_a_table(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "mu_wide.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "sparam.txt" in done.stderr


def write_tables(folder, source="rsignal"):
    table = two_port_table(1)
    lines = [" frequency " + " ".join(f"{name} {name}" for name in amplifier.SPARAM_VECTORS)]
    for i, frequency in enumerate(table["frequency"]):
        pairs = " ".join(f"{table[name][i].real:.12e} {table[name][i].imag:.12e}" for name in amplifier.SPARAM_VECTORS)
        lines.append(f" {frequency:.12e} {pairs}")
    (folder / "sparam.txt").write_text("\n".join(lines) + "\n")
    noise = noise_table(1)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rsource"]
    rows = [" ".join(f"{noise[name][i]:.12e}" for name in names) for i in range(3)]
    header = " ".join(names).replace("onoise_rsource", f"onoise_{source}")
    (folder / "noise.txt").write_text("\n".join([header, *rows]) + "\n")


def test_figures_are_read_from_the_tables(tmp_path):
    write_tables(tmp_path, "rsource")
    found = amplifier.read_figures(tmp_path, "rsource")
    assert found["s21_min_db"] == pytest.approx(11.0, abs=1e-9)
    assert found["s11_max_db"] == pytest.approx(-8.0, abs=1e-9)
    assert found["nf_db"] == pytest.approx(20 * math.log10(1.2), abs=1e-9)


# the core bench's post script

def core_figures(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core_figures.py")], env=environment,
                          capture_output=True, text=True, timeout=60)


def test_core_figures_prints_each_figure(tmp_path):
    write_tables(tmp_path)
    done = core_figures(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(printed) == {"s21_min_db", "s11_max_db", "mu_min", "nf_db", "source_kelvin"}
    assert float(printed["s21_min_db"]) == pytest.approx(11.0, abs=1e-4)
    assert float(printed["nf_db"]) == pytest.approx(20 * math.log10(1.2), abs=1e-4)


@pytest.mark.parametrize("damage", ["sparam_missing", "noise_missing", "noise_garbled", "source_missing"])
def test_core_figures_fails_on_a_bad_table(tmp_path, damage):
    write_tables(tmp_path)
    if damage == "sparam_missing":
        (tmp_path / "sparam.txt").unlink()
    elif damage == "noise_missing":
        (tmp_path / "noise.txt").unlink()
    elif damage == "noise_garbled":
        path = tmp_path / "noise.txt"
        path.write_text(path.read_text().replace("6.000000000000e+10", "6.0e+10 doAnalyses: TRAN:  Timestep too small"))
    else:
        write_tables(tmp_path, "rsource")
    done = core_figures(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# the rf bench's own small-signal deck around a matched attenuator

def rf_bench():
    specification = importlib.util.spec_from_file_location("rf_bench", ROOT / "benches" / "rf.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def rf_small_signal(tmp_path, celsius, loss_db, edit=None, code=37, trimmed_code=37, circuit_edit=None):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    bench = rf_bench()
    header = tmp_path / "header.spice"
    header.write_text(f"* stand-in corner\n.temp {celsius}\n.param vdd=1.5\n.param vdd_logic=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells: the attenuator stands in for every block\n")
    circuit = tmp_path / "attenuator_two_port.sp"
    body_dtemp = 290.0 - 273.15 - celsius
    text = (CASES / "attenuator_two_port.sp").read_text()
    text = text.replace(".param loss_db=6", f".param loss_db={loss_db}")
    text = text.replace(".param body_dtemp=0", f".param body_dtemp={body_dtemp}")
    text = text.replace(".param trimmed_code=37", f".param trimmed_code={trimmed_code}")
    if circuit_edit:
        text = circuit_edit(text)
    circuit.write_text(text)
    deck = bench.small_signal_deck(header, netlist, code, celsius, circuit=circuit)
    if edit:
        deck = edit(deck)
    log = bench.simulate(tmp_path, "small_signal", deck)
    return bench.small_signal_figures(tmp_path, log)


@pytest.mark.parametrize("celsius", [-10.0, 85.0])
def test_rf_deck_around_a_matched_attenuator(tmp_path, celsius):
    found = rf_small_signal(tmp_path, celsius, 7.0)
    assert found["s21_min_db"] == pytest.approx(-7.0, abs=0.01)
    assert found["s11_max_db"] < -60
    assert found["mu_min"] == pytest.approx(10 ** 0.7, rel=1e-3)
    assert found["source_kelvin"] == pytest.approx(290.0, abs=0.01)
    assert found["nf_db"] == pytest.approx(7.0, abs=0.02)
    assert found["vce1_v"] == pytest.approx(0.3, abs=1e-6)
    assert found["vce2_v"] == pytest.approx(0.7, abs=1e-6)
    assert found["vce_max_v"] == pytest.approx(0.7, abs=1e-6)
    assert found["core_ma"] == pytest.approx(4.0, rel=1e-6)
    assert found["core_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_rf_deck_takes_the_worst_vce_from_the_replica_too(tmp_path):
    def high_replica_middle(text):
        text = text.replace("rreplica_middle replica replica_middle 4k", "rreplica_middle replica replica_middle 1k")
        return text.replace("rreplica_ground replica_middle vss 6k", "rreplica_ground replica_middle vss 9k")

    found = rf_small_signal(tmp_path, 27.0, 7.0, circuit_edit=high_replica_middle)
    assert found["vce_max_v"] == pytest.approx(0.9, abs=1e-6)


def test_rf_deck_fails_on_an_hbt_it_cannot_read(tmp_path):
    def no_replica_emitter(text):
        return text.replace("rreplica_emitter8 replica_emitter8 vss 1m\n", "")

    with pytest.raises(SystemExit):
        rf_small_signal(tmp_path, 27.0, 7.0, circuit_edit=no_replica_emitter)


def test_rf_deck_refuses_a_source_off_290_kelvin(tmp_path):
    def warm_source(deck):
        lines = deck.splitlines()
        index = next(i for i, line in enumerate(lines) if line.startswith("rsource "))
        lines[index] = lines[index].split(" dtemp=")[0] + " dtemp=0"
        return "\n".join(lines)

    with pytest.raises(SystemExit, match="not 290 K"):
        rf_small_signal(tmp_path, 85.0, 7.0, warm_source)


@pytest.mark.parametrize("trimmed_code, error_pct", [(35, 100 * (85.5 / 83.5 - 1)), (39, 100 * (85.5 / 87.5 - 1))])
def test_rf_deck_prints_the_core_current_error(tmp_path, trimmed_code, error_pct):
    # a stand-in trimmed at another code draws 200 iref (48 + 37.5) / (48 + trimmed_code + 0.5) at code 37
    found = rf_small_signal(tmp_path, 27.0, 7.0, trimmed_code=trimmed_code)
    assert found["core_error_pct"] == pytest.approx(error_pct, abs=1e-3)
    assert found["core_ma"] == pytest.approx(4.0 * (1 + error_pct / 100), rel=1e-6)


@pytest.mark.parametrize("code, error_pct", [(41, 100 * (89.5 / 85.5 - 1)), (33, 100 * (81.5 / 85.5 - 1))])
def test_rf_deck_passes_a_core_current_within_the_trim_limit(tmp_path, code, error_pct):
    # four codes off the stand-in's trim, +4.68 % and -4.68 %
    assert rf_small_signal(tmp_path, 27.0, 7.0, code=code)["core_error_pct"] == pytest.approx(error_pct, abs=1e-3)


@pytest.mark.parametrize("code, shown", [(42, r"\+5\.85 %"), (32, r"-5\.85 %")])
def test_rf_deck_fails_on_a_core_current_beyond_the_trim_limit(tmp_path, code, shown):
    # five codes off: 90.5 / 85.5 and 80.5 / 85.5
    with pytest.raises(SystemExit, match=shown + " from 200 times 20 uA, beyond 5 %"):
        rf_small_signal(tmp_path, 27.0, 7.0, code=code)


def test_rf_deck_fails_when_both_copies_share_one_reference(tmp_path):
    def shared_reference(deck):
        assert deck.count(" iref_noise cmp_noise ") == 1
        return deck.replace(" iref_noise cmp_noise ", " iref_sp cmp_noise ")

    with pytest.raises(SystemExit, match="-50.00 % from 200 times 20 uA"):
        rf_small_signal(tmp_path, 27.0, 7.0, shared_reference)


def test_rf_deck_fails_when_the_copies_draw_unlike_currents(tmp_path):
    def weaker_reference(deck):
        assert deck.count("ireference_noise 0 iref_noise dc 2e-05") == 1
        return deck.replace("ireference_noise 0 iref_noise dc 2e-05", "ireference_noise 0 iref_noise dc 19.5u")

    with pytest.raises(SystemExit, match="two copies"):
        rf_small_signal(tmp_path, 27.0, 7.0, weaker_reference)


@pytest.mark.parametrize("code", [64 + 37, -64 + 37])
def test_rf_deck_refuses_a_code_out_of_range(tmp_path, code):
    # the low six bits are 37, the stand-in's own trim, so only the range check stops the run
    with pytest.raises(SystemExit, match="not one of 0 to 63"):
        rf_small_signal(tmp_path, 27.0, 7.0, code=code)


def test_core_current_error_against_its_target():
    assert amplifier.core_current_error_pct({"core": 4e-3}, 20e-6) == pytest.approx(0.0, abs=1e-12)
    assert amplifier.core_current_error_pct({"core": 2.08e-3}, 20e-6) == pytest.approx(-48.0, abs=1e-9)
    assert amplifier.core_current_error_pct({"core": 4.2e-3}, 20e-6) == pytest.approx(5.0, abs=1e-9)
    assert amplifier.core_current_error_pct({"core": 4e-3}, 10e-6) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("currents", [
    {"sparameter": 3.9e-3, "noise": 4.3e-3},
    {"noise": 4.3e-3, "sparameter": 3.9e-3},
    {"sparameter": 4.3e-3, "noise": 3.9e-3},
], ids=["high_last", "high_first", "high_in_the_first_copy"])
def test_core_current_error_picks_the_farthest_copy_in_both_orders(currents):
    assert amplifier.core_current_error_pct(currents, 20e-6) == pytest.approx(7.5, abs=1e-9)
    low = {name: 8e-3 - value for name, value in currents.items()}
    assert amplifier.core_current_error_pct(low, 20e-6) == pytest.approx(-7.5, abs=1e-9)


@pytest.mark.parametrize("core_ma, passes", [(4.19, True), (3.81, True), (4.21, False), (3.79, False)])
def test_core_current_check_holds_the_trim_limit(core_ma, passes):
    currents = {"sparameter": 4e-3, "noise": core_ma / 1000}
    if passes:
        assert amplifier.check_core_current(currents, 20e-6) == pytest.approx(100 * (core_ma / 4 - 1), abs=1e-9)
    else:
        with pytest.raises(rf.MeasureError, match="beyond 5 %"):
            amplifier.check_core_current(currents, 20e-6)


@pytest.mark.parametrize("currents, reference", [
    ({}, 20e-6),
    ({"core": float("nan")}, 20e-6),
    ({"core": 4e-3}, 0.0),
    ({"core": 4e-3}, -20e-6),
    ({"core": 4e-3}, float("inf")),
], ids=["no_current", "nan_current", "zero_reference", "negative_reference", "infinite_reference"])
def test_core_current_check_refuses_a_missing_or_garbled_input(currents, reference):
    with pytest.raises(rf.MeasureError):
        amplifier.check_core_current(currents, reference)
