#!/usr/bin/env python3
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.printed import PrintedError, figures  # noqa: E402

FIGURES = (
    ("core-to-replica ratio", "ratio", "ratio_pct", "%"),
    ("comparator offset", "offset", "offset_pct", "%"),
    ("dac mean step", "step", "step_pct", "%"),
    ("dac step from 31 to 32", "step", "mid_step_lsb", "LSB"),
    ("dac half step", "step", "half_step_lsb", "LSB"),
)


def samples(folder, bench, name, count):
    logs = sorted((Path(folder) / "spec" / bench).glob("typ_sample_*/run.log"))
    if len(logs) != count:
        raise PrintedError(f"{bench}: {len(logs)} sample logs, not {count}")
    return [figures(log, [name])[name] for log in logs]


def main(folder, count):
    values = {}
    try:
        for _, bench, name, _ in FIGURES:
            values[name] = samples(folder, bench, name, count)
    except PrintedError as error:
        sys.exit(f"budget_table: {error}")
    mean = {name: statistics.mean(found) for name, found in values.items()}
    sigma = {name: statistics.stdev(found) for name, found in values.items()}

    # share of each contributor in the core current, sigma in %
    step = mean["step_pct"]
    share = {
        "ratio_pct": sigma["ratio_pct"],
        "offset_pct": sigma["offset_pct"],
        "step_pct": step / math.sqrt(12),
        "mid_step_lsb": None,
        "half_step_lsb": sigma["half_step_lsb"] * step,
    }

    rows = [("contributor", "figure", "unit", "mean", "sigma", "share_pct")]
    for label, bench, name, unit in FIGURES:
        part = "-" if share[name] is None else f"{share[name]:.3f}"
        rows.append((label, f"{bench}.{name}", unit, f"{mean[name]:.4g}", f"{sigma[name]:.3g}", part))

    # The search keeps the largest code not above target, and the half step then adds
    # h steps, so rounding is uniform over one step about (h - 0.5) steps.
    total_mean = mean["ratio_pct"] + mean["offset_pct"] + (mean["half_step_lsb"] - 0.5) * step
    total_sigma = math.sqrt(sum(part**2 for part in share.values() if part is not None))
    rows.append(("trimmed error, expected", "-", "%", f"{total_mean:.3f}", f"{total_sigma:.3f}", "-"))
    rows.append(("mean plus 3 sigma", "-", "%", f"{abs(total_mean) + 3 * total_sigma:.3f}", "-", "-"))

    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(f"{count} samples at typ; share_pct is each contributor's sigma in the core current")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: budget_table.py FOLDER SAMPLES")
    main(sys.argv[1], int(sys.argv[2]))
