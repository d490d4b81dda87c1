#!/usr/bin/env python3
import argparse
import csv
import importlib.util
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import amplifier, rf  # noqa: E402
from measure.printed import PrintedError, figures  # noqa: E402

GENERATOR = "doc/plots.py (make plots)"
CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold"]
COLOURS = {"typ": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
NOISE_BAND_HZ = (55e9, 65e9)
TRIM_SAMPLES = 20
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "goolna.limits.toml").read_text())["spec"]}

# the noise table's columns are named after the bench's own source resistor
_bench = importlib.util.spec_from_file_location("rf_bench", ROOT / "benches" / "rf.py")
RF_BENCH = importlib.util.module_from_spec(_bench)
_bench.loader.exec_module(RF_BENCH)
_wake = importlib.util.spec_from_file_location("wake_bench", ROOT / "benches" / "wake.py")
WAKE_BENCH = importlib.util.module_from_spec(_wake)
_wake.loader.exec_module(WAKE_BENCH)


class PlotError(Exception):
    pass


def netlist_kind(run, bench):
    """Whether every run of a bench simulated lna_core from its extracted netlist or its schematic."""
    kinds = set()
    for cells in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        lines = [line for line in cells.read_text().splitlines() if re.match(r"\*\s*lna_core\b", line)]
        if not lines:
            raise PlotError(f"{cells}: lna_core is not among the cells")
        kinds.add("extracted" if "extracted" in lines[0] else "schematic")
    if len(kinds) != 1:
        raise PlotError(f"{run}: the {bench} runs hold lna_core as {' and '.join(sorted(kinds)) or 'nothing'}")
    return kinds.pop()


def sweep_kind(sweep):
    """make power-sweep copies sweep.txt out of the model bench's run, which stays beside it."""
    run = Path(sweep).parent / "run"
    if not list(run.glob("spec/model/*/cells.spice")):
        return "from an unrecorded netlist"
    return netlist_kind(run, "model")


def read_values(run):
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such table")
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


def value_of(rows, row, where):
    found = [float(entry["value"]) for entry in rows if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise PlotError(f"values.csv holds {len(found)} values of {row} at {where}")
    return found[0]


def rf_tables(run):
    tables = {}
    for corner in CORNERS:
        folder = Path(run) / "spec" / "rf" / corner
        sparam = rf.read_table(folder / "sparam.txt", ["frequency", *amplifier.SPARAM_VECTORS])
        noise = rf.read_table(folder / "noise.txt", ["frequency", *amplifier.noise_vectors(RF_BENCH.SOURCE)])
        tables[corner] = (sparam, noise)
    return tables


def noise_curve(noise):
    input_noise, output_noise, source_noise = (noise[name] for name in amplifier.noise_vectors(RF_BENCH.SOURCE))
    kelvin = rf.source_kelvin(source_noise, input_noise, output_noise, amplifier.SOURCE_OHMS)
    return rf.noise_figure_db(input_noise, amplifier.SOURCE_OHMS, kelvin)


def check_against_bench(tables, rows):
    """The curves must give the very figures that the run judged, or the plot shows something else."""
    names = {"s21_min_db": "s21", "s11_max_db": "s11", "mu_min": "mu", "nf_db": "noise_figure"}
    for corner, (sparam, noise) in tables.items():
        found = {**amplifier.two_port_figures(sparam), **amplifier.noise_figures(noise, RF_BENCH.SOURCE)}
        for figure, row in names.items():
            judged = value_of(rows, row, corner)
            if abs(found[figure] - judged) > 1e-4 * max(1, abs(judged)):
                raise PlotError(f"{row} at {corner}: the tables give {found[figure]:.6g}, "
                                f"the run judged {judged:.6g}")


def corner_legend(axes):
    axes.legend(fontsize=8, frameon=False)


def plot_sparameter(tables, axes, vector, passband, limit):
    for corner, (sparam, _) in tables.items():
        axes.plot(sparam["frequency"] / 1e9, rf.db20(sparam[vector]), color=COLOURS[corner], lw=1, label=corner)
    low, high = (edge / 1e9 for edge in passband)
    axes.axvspan(low, high, color="0.9", zorder=0)
    axes.hlines(limit, low, high, color="tab:orange", lw=1.5, label="limit")
    axes.set(xlabel="frequency (GHz)", ylabel=f"S{vector[2]}{vector[4]} (dB)", xlim=(1, 110))
    corner_legend(axes)


def plot_s21(tables, axes):
    plot_sparameter(tables, axes, "S_2_1", amplifier.PASSBAND_HZ, LIMITS["s21"]["min"])


def plot_s11(tables, axes):
    plot_sparameter(tables, axes, "S_1_1", amplifier.MATCH_BAND_HZ, LIMITS["s11"]["max"])


def plot_noise(tables, axes):
    for corner, (_, noise) in tables.items():
        frequency = noise["frequency"]
        chosen = rf.in_band(frequency, frequency, *NOISE_BAND_HZ)
        figure = rf.in_band(frequency, noise_curve(noise), *NOISE_BAND_HZ)
        axes.plot(chosen / 1e9, figure, color=COLOURS[corner], lw=1, marker=".", ms=3, label=corner)
    limit = LIMITS["noise_figure"]["max"]
    axes.plot(amplifier.NOISE_HZ / 1e9, limit, "v", color="tab:orange", label="limit at 60 GHz")
    axes.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)", xlim=(55, 65))
    corner_legend(axes)


def plot_mu(tables, axes):
    for corner, (sparam, _) in tables.items():
        factor = rf.mu(sparam["S_1_1"], sparam["S_1_2"], sparam["S_2_1"], sparam["S_2_2"])
        axes.plot(sparam["frequency"] / 1e9, factor, color=COLOURS[corner], lw=1, label=corner)
    axes.axhline(LIMITS["mu"]["min"], color="tab:orange", lw=1.5, label="limit")
    axes.set(xlabel="frequency (GHz)", ylabel="mu", xlim=(1, 110))
    corner_legend(axes)


def plot_gain(sweep, axes):
    table = rf.read_table(sweep, ["pin_dbm", "pout_dbm", "gain_db"])
    axes.plot(table["pin_dbm"], table["gain_db"], color="black", lw=1, marker=".", ms=3)
    axes.set(xlabel="input power (dBm)", ylabel="gain at 60 GHz (dB)")


def plot_trim(rows, axes):
    corners = [value_of(rows, "trim", corner) for corner in CORNERS]
    samples = [value_of(rows, "trim_mismatch", f"typ sample {index}") for index in range(1, TRIM_SAMPLES + 1)]
    positions = np.arange(len(CORNERS))
    axes.bar(positions, corners, color=[COLOURS[corner] for corner in CORNERS], width=0.6)
    axes.bar(len(CORNERS) + 1 + np.arange(TRIM_SAMPLES), samples, color="0.5", width=0.6)
    limit = LIMITS["trim"]["max"]
    axes.axhline(limit, color="tab:orange", lw=1.5, label="limit")
    axes.set_xticks([*positions, *(len(CORNERS) + 1 + np.arange(TRIM_SAMPLES))],
                    [*CORNERS, *(str(index) for index in range(1, TRIM_SAMPLES + 1))], fontsize=6)
    for label in axes.get_xticklabels()[:len(CORNERS)]:
        label.set(rotation=40, fontsize=7, horizontalalignment="right")
    axes.set(xlabel="corners, and mismatch samples at typ", ylabel="trimmed error (%)", ylim=(0, limit * 1.2))
    axes.legend(fontsize=8, frameon=False, loc="upper left")


def plot_wake(run, axes):
    limit = 200.0
    for corner in CORNERS:
        folder = Path(run) / "spec" / "wake" / corner
        names = ["gain_settled_db", "latency_ns", *(f"gain_{offset}ns_db" for offset in WAKE_BENCH.OFFSETS_NS)]
        found = figures(folder / "command.log", names)
        times = [time + found["latency_ns"] for time in WAKE_BENCH.after_sleep()]
        gains = [found[f"gain_{offset}ns_db"] - found["gain_settled_db"] for offset in WAKE_BENCH.OFFSETS_NS]
        axes.plot(times, gains, color=COLOURS[corner], lw=1, marker=".", ms=3, label=corner)
    axes.axhspan(-0.5, 0.5, color="0.9", label="within 0.5 dB")
    axes.axvline(limit, color="tab:orange", lw=1.5, label="limit")
    axes.set(xlabel="time after standby falls (ns)", ylabel="gain from its settled value (dB)", ylim=(-6, 1))
    corner_legend(axes)


def save(figure, path, title, source):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR, "Title": title, "Source": source})
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        raise PlotError(f"{path}: {size} bytes, above the 100 kB that the documents allow")
    print(f"{path}: {size // 1024} kB, from {source}")


def main():
    parser = argparse.ArgumentParser(description="plots of the datasheet")
    parser.add_argument("--values", required=True, help="run folder whose values.csv holds trim and trim_mismatch")
    parser.add_argument("--rf", required=True, help="run folder whose spec/rf/CORNER holds the rf bench's tables")
    parser.add_argument("--sweep", required=True, help="the power sweep, pin_dbm pout_dbm gain_db")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("plots", nargs="+", choices=["s21", "s11", "noise", "mu", "gain", "trim", "wake"])
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    try:
        if {"s21", "s11", "noise", "mu"} & set(arguments.plots):
            tables = rf_tables(arguments.rf)
            check_against_bench(tables, read_values(arguments.rf))
            kind = netlist_kind(arguments.rf, "rf")
        for name in arguments.plots:
            figure, axes = plt.subplots(figsize=(5.6, 3.4))
            if name == "trim":
                rows = read_values(arguments.values)
                plot_trim(rows, axes)
                source = f"{arguments.values}/spec/values.csv, lna_core {netlist_kind(arguments.values, 'top')}"
                title = "Trimmed core current error, corners and mismatch samples at typ"
            elif name == "wake":
                plot_wake(arguments.values, axes)
                kind = netlist_kind(arguments.values, "wake")
                source = f"{arguments.values}/spec/wake, lna_core {kind}"
                title = f"Gain at 60 GHz after standby falls, {kind} lna_core"
            elif name == "gain":
                plot_gain(arguments.sweep, axes)
                kind = sweep_kind(arguments.sweep)
                source = f"{arguments.sweep}, lna_core {kind}"
                title = f"Gain against input power at 60 GHz, lna_core {kind}"
            else:
                {"s21": plot_s21, "s11": plot_s11, "noise": plot_noise, "mu": plot_mu}[name](tables, axes)
                source = f"{arguments.rf}/spec/rf, lna_core {kind}"
                title = {"s21": "S21", "s11": "S11", "noise": "Noise figure", "mu": "mu stability factor"}[name]
                title += f", {kind} lna_core"
            axes.grid(True, color="0.85", lw=0.5)
            save(figure, arguments.out / f"goolna_{name}.png", title, source)
    except (PlotError, PrintedError, rf.MeasureError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
