#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import amplifier, rf  # noqa: E402

SOURCE = "rsignal"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("core_figures: SIGNOFF_DIR is not set; the script runs under signoff")
    try:
        found = amplifier.read_figures(folder, SOURCE)
    except rf.MeasureError as error:
        sys.exit(f"core_figures: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
