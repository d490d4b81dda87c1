#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.printed import PrintedError, figures  # noqa: E402
from measure.wake import WakeError, wake_time  # noqa: E402

# burst starts after sleep falls, as in benches/wake.sp; each is read over its last 1 ns
OFFSETS_NS = [0, 10, 20, 30, 40, 50, 75, 100, 150, 200, 300]
READ_END_NS = 2.0


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("wake_figures: SIGNOFF_DIR is not set; the script runs under signoff")
    names = ["gain_reference_db", "gain_settled_db", *[f"gain_{offset}ns_db" for offset in OFFSETS_NS]]
    try:
        found = figures(Path(folder) / "run.log", names)
        wake = wake_time([offset + READ_END_NS for offset in OFFSETS_NS],
                         [found[f"gain_{offset}ns_db"] for offset in OFFSETS_NS], found["gain_settled_db"])
    except (PrintedError, WakeError) as error:
        sys.exit(f"wake_figures: {error}")
    print(f"wake_ns = {wake:.6g}")
    print(f"return_error_db = {found['gain_settled_db'] - found['gain_reference_db']:.6g}")


if __name__ == "__main__":
    main()
