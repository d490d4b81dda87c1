#!/usr/bin/env python3
"""Fails when the comparator's inverter input rises more than 0.1 V above vdd_logic."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.printed import PrintedError, figures  # noqa: E402

MARGIN_V = 0.1
CASES = (("inv_peak_low_v", "vdd_logic_low_v"), ("inv_peak_zero_v", "vdd_logic_zero_v"))


def main(logs):
    if not logs:
        sys.exit("comparator_check: no log given")
    failed = False
    for log in logs:
        try:
            values = figures(log, [name for case in CASES for name in case] + ["offset_pct"])
        except PrintedError as error:
            sys.exit(f"comparator_check: {error}")
        for peak, rail in CASES:
            verdict = "ok" if values[peak] <= values[rail] + MARGIN_V else "FAIL"
            failed |= verdict == "FAIL"
            print(f"{verdict:4} {log}: {peak} = {values[peak]:.3f} V with vdd_logic at {values[rail]:.3f} V")
        print(f"     {log}: offset_pct = {values['offset_pct']:.3f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
