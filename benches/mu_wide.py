#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import amplifier, rf  # noqa: E402

COLUMNS = ["mu_wide_min", "mu_wide_min_ghz", "mu_above_blocks_min", "mu_above_blocks_min_ghz", "mu_top"]


def main(folders):
    if not folders:
        sys.exit("mu_wide: give the core bench's run folders")
    print("run " + " ".join(COLUMNS))
    for folder in folders:
        try:
            table = rf.read_table(Path(folder) / "sparam.txt", ["frequency", *amplifier.SPARAM_VECTORS])
            found = amplifier.wide_stability(table)
        except rf.MeasureError as error:
            sys.exit(f"mu_wide: {folder}: {error}")
        run = Path(folder).name.split("_sweep_points")[0]
        print(run + " " + " ".join(f"{found[name]:.5g}" for name in COLUMNS))


if __name__ == "__main__":
    main(sys.argv[1:])
