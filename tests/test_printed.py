import subprocess
import sys
from pathlib import Path

import pytest

from measure.printed import PrintedError, figures

CHECK = Path(__file__).resolve().parent.parent / "benches" / "comparator_check.py"
GOOD = """inv_peak_low_v = 0.879
vdd_logic_low_v = 1.08
inv_peak_zero_v = 0.041
vdd_logic_zero_v = 0
offset_pct = 0.043
"""


def test_each_figure_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: comparator\n" + GOOD)
    assert figures(log, ["inv_peak_low_v", "vdd_logic_zero_v"]) == {"inv_peak_low_v": 0.879, "vdd_logic_zero_v": 0.0}


@pytest.mark.parametrize("text, message", [
    ("inv_peak_low_v = 0.8\ninv_peak_low_v = 0.9\n", "2 times"),
    ("inv_peak_low_v = failed\n", "not a number"),
    ("inv_peak_low_v = nan\n", "not finite"),
    ("", "0 times"),
    ("inv_peak_low_v = \ninv_peak_zero_v = 0.04\n", "not a number"),
])
def test_garbled_logs_fail(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(PrintedError, match=message):
        figures(log, ["inv_peak_low_v"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(PrintedError, match="no such log"):
        figures(tmp_path / "run.log", ["inv_peak_low_v"])


def run_check(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(CHECK), str(log)], capture_output=True, text=True)


def test_check_passes_inside_the_margin(tmp_path):
    assert run_check(tmp_path, GOOD).returncode == 0


@pytest.mark.parametrize("peak, rail", [("inv_peak_low_v = 1.19", "low"), ("inv_peak_zero_v = 0.11", "zero")])
def test_check_fails_past_the_margin(tmp_path, peak, rail):
    name = peak.split()[0]
    text = "\n".join(peak if line.startswith(name) else line for line in GOOD.splitlines())
    done = run_check(tmp_path, text)
    assert done.returncode == 1 and "FAIL" in done.stdout


def test_check_fails_on_a_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(CHECK), str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode != 0 and "no such log" in done.stderr
