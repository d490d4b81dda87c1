#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {
    "search": ["rtl/sar_ctrl.sv", "model/goolna_bias.sv", "tests/logic/sar_ctrl_tb.sv"],
    "reset": ["rtl/sar_ctrl.sv", "tests/logic/sar_ctrl_reset_tb.sv"],
}
FIGURES = {"search": "failures", "reset": "unknown_outputs"}
TIMEOUT = 20
SHOWN = 10


def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        sys.exit(f"logic: {' '.join(command)} timed out after {TIMEOUT} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        sys.exit(f"logic: {' '.join(command)} exited with {done.returncode}, see {log}")
    return done.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: SIGNOFF_DIR is not set; the bench runs under signoff")
    folder = Path(folder).resolve()

    figures = {}
    for name, sources in SOURCES.items():
        program = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", str(program), *sources], folder / f"{name}_compile.log", ROOT)
        output = run(["vvp", "-n", str(program)], folder / f"{name}.log", folder)

        # the bench's own summary, once, and its finish
        figure = FIGURES[name]
        values = re.findall(rf"(?m)^{figure} = (\d+)$", output)
        if len(values) != 1:
            sys.exit(f"logic: {name} printed {len(values)} lines of {figure}, see {folder / f'{name}.log'}")
        if "$finish called" not in output:
            sys.exit(f"logic: {name} ended without $finish, see {folder / f'{name}.log'}")
        findings = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
        for line in findings[:SHOWN]:
            print(line)
        if len(findings) > SHOWN:
            print(f"{len(findings) - SHOWN} more in {folder / f'{name}.log'}")
        figures[figure] = int(values[0])

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
