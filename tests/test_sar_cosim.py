import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
LOGIC = ROOT / "build" / "rtl" / "sar_ctrl.vvp"


def search(tmp_path, trip):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    if not LOGIC.is_file():
        pytest.fail(f"{LOGIC} is missing; run make rtl first")
    # ngspice lower-cases sim_args, so the search is reached through a link beside the deck
    (tmp_path / LOGIC.name).symlink_to(LOGIC)
    text = DECK.read_text().replace("- 40.3)", f"- {trip})").replace('"build/rtl/sar_ctrl.vvp"', f'"{LOGIC.name}"')
    assert f"- {trip})" in text and f'"{LOGIC.name}"' in text
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout))
    return {name: float(value) for name, value in values.items()}


@pytest.mark.parametrize("trip, code", [(40.3, 40), (-0.5, 0), (63.7, 63), (21.6, 21)])
def test_search_latches_the_last_code_under_the_trip_point(tmp_path, trip, code):
    values = search(tmp_path, trip)
    assert values["code_reset"] == 32 and values["done_reset"] == 0
    assert values["code_first"] == code
    assert values["code_during_reset"] == 32 and values["done_during_reset"] == 0
    assert 50 <= values["latch_cycles"] <= 80

    # iref late for the second search: nothing latched before it, then the long settle wait
    assert values["done_before_iref"] == 0
    assert values["code_second"] == code
    assert 85 <= values["late_cycles"] <= 100

    # standby after the latch only sleeps
    assert values["sleep_before"] == 0 and values["sleep_during"] == pytest.approx(1.2)
    assert values["code_during_standby"] == code and values["done_during_standby"] == pytest.approx(1.2)
    assert values["sleep_after"] == 0 and values["code_after_standby"] == code
