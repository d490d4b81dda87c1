#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rf as rf_bench  # noqa: E402
from measure import amplifier, envelope, rf  # noqa: E402
from measure.printed import PrintedError, figures  # noqa: E402

CARRIER = "60g"
TONE_DBM = -40.0
SPARAM_SWEEP = "lin 5 58g 62g"
UNTRIMMED_CODE = 32

# input powers of the compression fit, dBm
FIT_DBM = [-40, -30, -25, -21, -18, -16, -14, -12, -10, -8, -6, -4]
SWEEP_START_DBM = -40.0
SWEEP_STOP_DBM = -4.0

# Each level is a fresh burst from the operating point, read over whole periods once the tank
# has rung up. The tone is projected from ngspice's own time points, so the step is capped at
# 0.5 ps (33 a period), which reads every level about 0.03 dB low and leaves the fit's shape alone.
BURST_NS = 1.3
WINDOW_NS = (0.8, 1.3)
MAX_STEP_PS = 0.5

# The burst's carrier is projected over the window of the top bench's gain, from ngspice's own
# time points, for its phase against the source.
BURST_WINDOW = "from={rf_start+rf_length/2} to={rf_start+rf_length}"
BURST_NAMES = ["burst_out_cos", "burst_out_sin", "burst_source_cos", "burst_source_sin"]
BURST_MEASURES = [".save v(rf_source)", *(
    f".meas tran burst_{name}_{part} integ par('v({net})*{part}(2*{np.pi:.15f}*{envelope.CARRIER_HZ:g}*time)') {BURST_WINDOW}"
    for name, net in (("out", "rf_out"), ("source", "rf_source")) for part in ("cos", "sin"))]

# time for the gain to return after sleep falls, the wake bench's analog_wake_ns at typ rounded up
WAKE_NS = 53.0

MODEL_SOURCES = [ROOT / "model" / name for name in ("goolna_model_tone.sv", "goolna_model.sv", "goolna_bias.sv")]
SEARCH_SOURCE = ROOT / "rtl" / "sar_ctrl.sv"
PARAMETERS = "goolna_model_params.svh"


def fail(message):
    sys.exit(f"model: {message}")


def replaced(text, old, new):
    if text.count(old) != 1:
        fail(f"the small-signal deck does not hold '{old}' exactly once")
    return text.replace(old, new)


def small_signal(folder, header, netlist, code, done, temp):
    folder.mkdir(exist_ok=True)
    deck = rf_bench.small_signal_deck(header, netlist, code, temp)
    deck = replaced(deck, f"sp {rf_bench.SWEEP}", f"sp {SPARAM_SWEEP}")
    if not done:
        deck = replaced(deck, "vdone done 0 {vdd_logic}", "vdone done 0 0")
    rf_bench.simulate(folder, "small_signal", deck)
    try:
        sparam = rf.read_table(folder / "sparam.txt", ["frequency", "S_2_1"])
        noise = rf.read_table(folder / "noise.txt", ["frequency", *amplifier.noise_vectors(rf_bench.SOURCE)])
        gain_db, phase_deg = envelope.carrier_gain(sparam["frequency"], sparam["S_2_1"])
        nf_db = amplifier.noise_figures(noise, rf_bench.SOURCE)["nf_db"]
    except rf.MeasureError as error:
        fail(error)
    return {"gain_db": gain_db, "phase_deg": phase_deg, "nf_db": nf_db}


def analog_instance(name, nets):
    """goolna_analog's instance with each port on the net of its own name, or on the one that
    nets gives."""
    match = re.search(r"(?im)^\.subckt\s+goolna_analog\s+([^\n]*)", rf_bench.GOOLNA.read_text())
    if not match:
        fail(f"{rf_bench.GOOLNA} holds no goolna_analog")
    return f"{name} " + " ".join(nets.get(port, port) for port in match[1].split()) + " goolna_analog"


def sweep_deck(header, netlist, code, levels_dbm):
    code_lines = rf_bench.code_sources(code)
    runs = []
    for index, level in enumerate(levels_dbm):
        amplitude = 2 * float(envelope.peak_volts(level))
        runs += [
            f"alter @vrf[sin] = [ 0 {amplitude:.6e} {CARRIER} 0 ]",
            f"tran 1n {BURST_NS}n 0 {MAX_STEP_PS}p",
            f"wrdata burst{index}.txt v(rf_out)",
            "destroy all",
        ]
    return "\n".join([
        "model power sweep, short bursts at the latched code",
        f".include {header}",
        f".include {netlist}",
        f".include {rf_bench.GOOLNA}",
        code_lines[0],
        "",
        "* supplies, reference and the latched code",
        "vsupply vdd 0 {vdd}",
        "vlogic vdd_logic 0 {vdd_logic}",
        "ireference 0 iref dc 20u",
        "rreference iref 0 10meg",
        *code_lines[1:],
        "vdone done 0 {vdd_logic}",
        "",
        "* 50 ohm source and load",
        f"vrf rf_source 0 dc 0 sin(0 1m {CARRIER} 0)",
        "rsource rf_source rf_in 50",
        "rload rf_out 0 50",
        analog_instance("xlna", {"vss": "0", "sleep": "0"}),
        "",
        "* The extracted core's coupling capacitors make SPARSE slow, so this deck runs on KLU.",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        *runs,
        ".endc",
        ".end",
        "",
    ])


def power_sweep(folder, header, netlist, code, levels_dbm):
    folder.mkdir(exist_ok=True)
    rf_bench.simulate(folder, "sweep", sweep_deck(header, netlist, code, levels_dbm))
    rows = []
    for index, level in enumerate(levels_dbm):
        try:
            table = rf.read_table(folder / f"burst{index}.txt", ["time", "v(rf_out)"])
            peak = envelope.tone(table["time"], table["v(rf_out)"], 60e9, WINDOW_NS[0] * 1e-9, WINDOW_NS[1] * 1e-9)
        except rf.MeasureError as error:
            fail(error)
        output_dbm = float(envelope.tone_dbm(peak))
        rows.append((level, output_dbm, output_dbm - level))
    return rows


def write_sweep(path, rows):
    lines = ["pin_dbm pout_dbm gain_db", *(f"{pin:.2f} {pout:.4f} {gain:.4f}" for pin, pout, gain in rows)]
    path.write_text("\n".join(lines) + "\n")


def write_parameters(path, values):
    lines = []
    for name, value in values.items():
        if not np.isfinite(value):
            fail(f"the model's parameter {name} is {value}")
        kind = "int" if isinstance(value, int) else "real"
        lines.append(f"localparam {kind} {name} = {value if kind == 'int' else format(value, '.9g')};")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, tone_dbm=TONE_DBM, parameters=None):
    """The model's tone bench run in folder at one input level, with the parameter file from
    parameters (folder itself by default): latch times and codes, and the gain, phase and noise
    figure of each window."""
    folder.mkdir(exist_ok=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(parameters or folder), "-P", f"goolna_model_tone.TONE_DBM={tone_dbm:g}",
         "-o", "tone.vvp", *map(str, MODEL_SOURCES), str(SEARCH_SOURCE)],
        cwd=folder, capture_output=True, text=True, timeout=120)
    (folder / "model_build.log").write_text(build.stdout + build.stderr)
    if build.returncode or build.stdout.strip() or build.stderr.strip():
        fail(f"the model does not compile cleanly; see {folder / 'model_build.log'}")
    done = subprocess.run(["vvp", "-n", "tone.vvp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = folder / "model.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode or "$finish called" not in done.stdout:
        fail(f"the model run failed; see {log}")
    try:
        found = figures(log, ["model_latch_cycles", "model_latch_code", "model_relatch_cycles", "model_relatch_code",
                              "model_asleep_code", "model_asleep_done", "model_woken_code", "model_step_ns"])
    except PrintedError as error:
        fail(error)

    path = folder / "envelope.txt"
    if not path.is_file():
        fail(f"{path}: the model wrote no samples")
    lines = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    if not lines or any(len(line) != 5 for line in lines):
        fail(f"{path}: a line has not five columns")
    try:
        windows = np.array([line[0] for line in lines])
        values = np.array([[float(word) for word in line[1:]] for line in lines])
    except ValueError as error:
        fail(f"{path}: unreadable number ({error})")
    samples = {}
    for window in ("untrimmed", "trimmed", "dropped", "relatched", "asleep", "waking", "woken"):
        chosen = values[windows == window]
        if len(chosen) == 0:
            fail(f"{path}: no samples in the {window} window")
        samples[window] = (chosen[:, 0] + 1j * chosen[:, 1], chosen[:, 2] + 1j * chosen[:, 3])
    for window in ("untrimmed", "trimmed", "dropped", "relatched", "woken"):
        inputs, outputs = samples[window]
        try:
            gain = envelope.coherent_gain(inputs, outputs)
            found[f"model_{window}_nf_db"] = envelope.added_noise_figure_db(inputs, outputs, found["model_step_ns"] * 1e-9)
        except rf.MeasureError as error:
            fail(error)
        found[f"model_{window}_gain_db"] = 20 * np.log10(abs(gain))
        found[f"model_{window}_phase_deg"] = float(np.degrees(np.angle(gain)))

    # standby, and the wake, whose first sample is one step after the fall of sleep
    found["model_asleep_peak_v"] = float(np.max(np.abs(samples["asleep"][1])))
    inputs, outputs = samples["waking"]
    step_ns = found["model_step_ns"]
    try:
        found["model_wake_ns"] = envelope.return_time(
            step_ns * np.arange(1, len(inputs) + 1), np.abs(outputs / inputs), 10 ** (found["model_woken_gain_db"] / 20))
    except rf.MeasureError as error:
        fail(f"the model's wake: {error}")
    return found


def sweep_levels():
    step = os.environ.get("SIGNOFF_POWER_STEP_DB")
    if not step:
        return [float(level) for level in FIT_DBM]
    count = int(round((SWEEP_STOP_DBM - SWEEP_START_DBM) / float(step))) + 1
    return [float(level) for level in np.linspace(SWEEP_START_DBM, SWEEP_START_DBM + (count - 1) * float(step), count)]


def main():
    folder, header, netlist = rf_bench.run_folder()
    folder = folder.resolve()
    temp = float(rf_bench.setting("TEMP"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

    # whole circuit, self-calibrated, with its burst
    circuit = rf_bench.calibration(folder, header, netlist, [
        "gain_db", "latch_cycles", "lp_untrimmed", "iref_untrimmed", "lp_trimmed", "iref_trimmed", *BURST_NAMES],
        BURST_MEASURES)
    code = circuit["code"]
    try:
        burst = envelope.burst_gain(*(circuit[name] for name in BURST_NAMES))
    except rf.MeasureError as error:
        fail(error)
    untrimmed_current = -circuit["lp_untrimmed"] / (200 * circuit["iref_untrimmed"])
    trimmed_current = -circuit["lp_trimmed"] / (200 * circuit["iref_trimmed"])

    # small signal at both codes
    latched = small_signal(folder / "latched", header, netlist, code, True, temp)
    untrimmed = small_signal(folder / "untrimmed", header, netlist, UNTRIMMED_CODE, False, temp)

    # compression
    rows = power_sweep(folder / "sweep", header, netlist, code, sweep_levels())
    try:
        fit = envelope.fit_rapp([row[0] for row in rows], [row[2] for row in rows])
        step_error = envelope.dac_step_error(untrimmed_current, trimmed_current, code)
        offset = envelope.comparator_offset(untrimmed_current, step_error, code)
    except rf.MeasureError as error:
        fail(error)
    past = next((index for index, row in enumerate(rows) if row[0] >= fit["p1db_dbm"]), len(rows) - 1)
    write_sweep(folder / "sweep.txt", rows[:past + 1])

    # model
    parameters = {
        "GAIN_DB": latched["gain_db"],
        "PHASE_DEG": latched["phase_deg"],
        "UNTRIMMED_GAIN_DB": untrimmed["gain_db"],
        "UNTRIMMED_PHASE_DEG": untrimmed["phase_deg"],
        "NF_DB": latched["nf_db"],
        "UNTRIMMED_NF_DB": untrimmed["nf_db"],
        "P1DB_DBM": fit["p1db_dbm"],
        "SMOOTHNESS": fit["smoothness"],
        "TRIMMED_CURRENT": trimmed_current,
        "UNTRIMMED_CURRENT": untrimmed_current,
        "STEP_ERROR": step_error,
        "OFFSET": offset,
        "WAKE_NS": WAKE_NS,
        "SEED": seed,
    }
    write_parameters(folder / PARAMETERS, parameters)
    model = run_model(folder)

    # the model at the swept level nearest the fitted 1 dB point
    smallest = min(rows)
    nearest = min(rows, key=lambda row: abs(row[0] - fit["p1db_dbm"]))
    compressed = run_model(folder / "compression", nearest[0], folder)
    model_compression = model["model_trimmed_gain_db"] - compressed["model_trimmed_gain_db"]
    circuit_compression = smallest[2] - nearest[2]

    try:
        error = envelope.gain_error_db(model["model_trimmed_gain_db"], circuit["gain_db"])
        burst_phase = float(np.degrees(np.angle(burst)))
        phase_error = envelope.phase_error_deg(model["model_trimmed_phase_deg"], burst_phase)
        nf_error = envelope.gain_error_db(model["model_trimmed_nf_db"], latched["nf_db"])
        compression_error = envelope.gain_error_db(model_compression, circuit_compression)
    except rf.MeasureError as problem:
        fail(problem)
    results = {
        "gain_error_db": error,
        "phase_error_deg": phase_error,
        "nf_error_db": nf_error,
        "compression_error_db": compression_error,
        "model_gain_db": model["model_trimmed_gain_db"],
        "reference_gain_db": circuit["gain_db"],
        "gain_db": latched["gain_db"],
        "phase_deg": latched["phase_deg"],
        "nf_db": latched["nf_db"],
        "p1db_dbm": fit["p1db_dbm"],
        "smoothness": fit["smoothness"],
        "fit_rms_db": fit["rms_error_db"],
        "sweep_gain_db": rows[0][2],
        "untrimmed_gain_db": untrimmed["gain_db"],
        "untrimmed_nf_db": untrimmed["nf_db"],
        "model_untrimmed_gain_db": model["model_untrimmed_gain_db"],
        "model_dropped_gain_db": model["model_dropped_gain_db"],
        "model_phase_deg": model["model_trimmed_phase_deg"],
        "burst_phase_deg": burst_phase,
        "burst_gain_db": 20 * np.log10(abs(burst)),
        "model_nf_db": model["model_trimmed_nf_db"],
        "compression_level_dbm": nearest[0],
        "model_compression_db": model_compression,
        "circuit_compression_db": circuit_compression,
        "model_latch_cycles": model["model_latch_cycles"],
        "model_relatch_cycles": model["model_relatch_cycles"],
        "model_code": model["model_latch_code"],
        "model_relatch_code": model["model_relatch_code"],
        "circuit_latch_cycles": circuit["latch_cycles"],
        "model_wake_ns": model["model_wake_ns"],
        "model_asleep_peak_v": model["model_asleep_peak_v"],
        "model_woken_gain_db": model["model_woken_gain_db"],
        "code": code,
        "dac_step_error": step_error,
        "comparator_offset": offset,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
