import math
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
                          capture_output=True, text=True)


def write_top_samples(folder, errors, codes):
    for number, (error, code) in enumerate(zip(errors, codes), start=1):
        log = folder / "spec" / "top" / f"typ_sample_{number}" / "run.log"
        log.parent.mkdir(parents=True)
        iref = 2e-5
        # ngspice's sign: the coil current flows out of vdd, so it is negative
        lp = -200 * iref * (1 + error / 100)
        log.write_text(f"lp_trimmed = {lp:.12e}\niref_trimmed = {iref:.12e}\n"
                       f"trim_error_pct = {abs(error):.9f}\nuntrimmed_error_pct = {-3 * error:.9f}\ncode = {code}\n")


def printed(output, label):
    line = next(line for line in output.splitlines() if line.startswith(label))
    return float(line[len(label):].split()[0])


@pytest.mark.parametrize("order", [1, -1])
def test_trim_spread_keeps_the_sign_in_both_orders(tmp_path, order):
    errors = [1.0, -3.0, 0.5, 2.5][::order]
    write_top_samples(tmp_path, errors, [30, 34, 36, 40][::order])
    done = run("trim_spread.py", tmp_path, len(errors))
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout, "signed trimmed error mean") == pytest.approx(statistics.mean(errors), abs=1e-3)
    assert printed(done.stdout, "standard deviation") == pytest.approx(statistics.stdev(errors), abs=1e-3)
    assert printed(done.stdout, "mean plus 3 sigma") == pytest.approx(0.25 + 3 * statistics.stdev(errors), abs=1e-3)
    assert "-3.000 % at code 34" in done.stdout


def test_trim_spread_fails_on_a_missing_sample(tmp_path):
    write_top_samples(tmp_path, [1.0, 2.0], [30, 31])
    assert run("trim_spread.py", tmp_path, 3).returncode != 0


def test_trim_spread_fails_on_a_garbled_log(tmp_path):
    write_top_samples(tmp_path, [1.0, 2.0], [30, 31])
    log = tmp_path / "spec" / "top" / "typ_sample_2" / "run.log"
    log.write_text(log.read_text().replace("iref_trimmed = ", "iref_trimmed = x"))
    done = run("trim_spread.py", tmp_path, 2)
    assert done.returncode != 0
    assert "not a number" in done.stderr


def test_trim_spread_fails_when_the_sign_disagrees(tmp_path):
    write_top_samples(tmp_path, [1.0, 2.0], [30, 31])
    log = tmp_path / "spec" / "top" / "typ_sample_1" / "run.log"
    log.write_text(log.read_text().replace("trim_error_pct = 1.0", "trim_error_pct = 3.0"))
    assert run("trim_spread.py", tmp_path, 2).returncode != 0


def write_budget_samples(folder, ratio, offset, step, half):
    for number in range(1, len(ratio) + 1):
        for bench, text in (("ratio", f"ratio_pct = {ratio[number - 1]}\n"),
                            ("offset", f"offset_pct = {offset[number - 1]}\n"),
                            ("step", f"step_pct = {step[number - 1]}\nmid_step_lsb = 1\n"
                                     f"half_step_lsb = {half[number - 1]}\n")):
            log = folder / "spec" / bench / f"typ_sample_{number}" / "run.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            log.write_text(text)


def budget_row(output, label):
    line = next(line for line in output.splitlines() if line.startswith(label))
    return line.split()


@pytest.mark.parametrize("order", [1, -1])
def test_budget_adds_the_sigmas_in_both_orders(tmp_path, order):
    ratio = [2.0, -1.0, 0.5, -1.5][::order]
    offset = [0.2, -0.1, 0.3, 0.0][::order]
    step = [1.2, 1.2, 1.2, 1.2]
    half = [0.5, 0.5, 0.5, 0.5]
    write_budget_samples(tmp_path, ratio, offset, step, half)
    done = run("budget_table.py", tmp_path, 4)
    assert done.returncode == 0, done.stderr
    expected = math.sqrt(statistics.stdev(ratio) ** 2 + statistics.stdev(offset) ** 2 + 1.2 ** 2 / 12)
    assert float(budget_row(done.stdout, "trimmed error, expected")[-2]) == pytest.approx(expected, abs=2e-3)
    mean = statistics.mean(ratio) + statistics.mean(offset)
    assert float(budget_row(done.stdout, "mean plus 3 sigma")[-3]) == pytest.approx(abs(mean) + 3 * expected, abs=2e-3)


def test_budget_fails_on_a_missing_sample(tmp_path):
    write_budget_samples(tmp_path, [1.0, 2.0], [0.1, 0.2], [1.2, 1.2], [0.5, 0.5])
    assert run("budget_table.py", tmp_path, 3).returncode != 0
