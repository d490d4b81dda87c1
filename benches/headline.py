#!/usr/bin/env python3
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# rows of the configuration, in the order a user reads them
HEADLINE = [
    ("s21", "S21, least from 57 to 64 GHz"),
    ("noise_figure", "noise figure at 60 GHz"),
    ("s11", "S11, greatest from 59 to 63 GHz"),
    ("function_typical", "gain at 60 GHz of the whole circuit"),
    ("power", "total power after calibration"),
    ("trim", "trimmed core current error"),
    ("latch", "latch time after pgood"),
]


class HeadlineError(Exception):
    pass


def limits(config):
    """Each row's bounds and unit, from the configuration and the files it includes."""
    config = Path(config)
    found, pending, seen = {}, [config], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise HeadlineError(f"{path}: {error}") from None
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            pending.append(ROOT / name)
        for row in data.get("spec", []):
            found[row["name"]] = {"min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", "")}
    return found


def values(path, corner="typ"):
    """Each row's value at the corner, from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise HeadlineError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise HeadlineError(f"{path}: the header is not row, where, value")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise HeadlineError(f"{path}:{number}: {len(row)} fields, not {len(rows[0])}")
        if row[1] != corner:
            continue
        try:
            value = float(row[2])
        except ValueError:
            raise HeadlineError(f"{path}:{number}: {row[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise HeadlineError(f"{path}:{number}: {row[0]} is not finite")
        if row[0] in found:
            raise HeadlineError(f"{path}:{number}: {row[0]} at {corner} appears twice")
        found[row[0]] = value
    return found


def bound(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g} {row['unit']}".strip()
    if row["min"] is not None:
        return f"at least {row['min']:g} {row['unit']}".strip()
    if row["max"] is not None:
        return f"at most {row['max']:g} {row['unit']}".strip()
    return "printed"


def met(value, row):
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def table(config, values_path, corner="typ"):
    bounds, found = limits(config), values(values_path, corner)
    lines = [("figure", corner, "limit", "status")]
    missed = 0
    for name, label in HEADLINE:
        if name not in bounds:
            raise HeadlineError(f"{config} has no row {name}")
        if name not in found:
            raise HeadlineError(f"{values_path} holds no {name} at {corner}")
        row, value = bounds[name], found[name]
        missed += not met(value, row)
        lines.append((label, f"{value:.4g} {row['unit']}".strip(), bound(row), "met" if met(value, row) else "MISSED"))
    widths = [max(len(line[column]) for line in lines) for column in range(4)]
    text = "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)
    return text, missed


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: headline.py CONFIG VALUES_CSV")
    try:
        text, missed = table(*arguments)
    except HeadlineError as error:
        sys.exit(f"headline: {error}")
    print(text)
    if missed:
        sys.exit(f"headline: {missed} figures miss their limits")


if __name__ == "__main__":
    main(sys.argv[1:])
