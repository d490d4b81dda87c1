import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

LIMITS = """kind = "models"

[[spec]]
name = "s21"
figure = "rf.s21_min_db"
min = 9
unit = "dB"

[[spec]]
name = "noise_figure"
figure = "rf.nf_db"
max = 7.5
unit = "dB"

[[spec]]
name = "s11"
figure = "rf.s11_max_db"
max = -7
unit = "dB"

[[spec]]
name = "power"
figure = "top.power_mw"
max = 13
unit = "mW"

[[spec]]
name = "trim"
figure = "top.trim_error_pct"
max = 5
unit = "%"

[[spec]]
name = "latch"
figure = "top.latch_cycles"
max = 80
unit = "cycles"
"""

CONFIG = """include = "{limits}"

[[spec]]
name = "function_typical"
figure = "top.gain_db"
min = 9
unit = "dB"
"""

VALUES = {
    "s21": 12.01,
    "noise_figure": 4.29,
    "s11": -11.67,
    "function_typical": 12.22,
    "power": 7.35,
    "trim": 0.03,
    "latch": 58.3,
}


def headline():
    specification = importlib.util.spec_from_file_location("headline", ROOT / "benches" / "headline.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def write(folder, values=VALUES, extra=(), order=None):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "goolna.toml").write_text(CONFIG.format(limits=folder / "limits.toml"))
    rows = [f"{name},typ,{value},,extracted" for name, value in values.items()]
    rows += [f"{name},slow_hot,{value},,extracted" for name, value in values.items()]
    rows += list(extra)
    if order == "reversed":
        rows.reverse()
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return folder / "goolna.toml", folder / "values.csv"


def test_every_figure_stands_beside_its_limit(tmp_path):
    text, missed = headline().table(*write(tmp_path))
    lines = text.splitlines()
    assert missed == 0 and len(lines) == 8
    assert lines[1].split("  ")[0] == "S21, least from 57 to 64 GHz"
    assert "12.01 dB" in lines[1] and "at least 9 dB" in lines[1] and lines[1].endswith("met")
    assert "-11.67 dB" in lines[3] and "at most -7 dB" in lines[3]
    assert "58.3 cycles" in lines[7] and "at most 80 cycles" in lines[7]


def test_the_typical_corner_is_read_in_either_order(tmp_path):
    # slow_hot values that miss, so a read of the wrong corner shows
    missing = {name: (1.0 if name in ("s21", "function_typical") else 100.0) for name in VALUES}
    for order in (None, "reversed"):
        folder = tmp_path / str(order)
        folder.mkdir()
        config, values = write(folder, extra=[f"{name},sample3,{value},," for name, value in missing.items()], order=order)
        assert headline().table(config, values)[1] == 0


@pytest.mark.parametrize("name, value", [("s21", 8.99), ("noise_figure", 7.51), ("power", 13.2), ("function_typical", 8.5)])
def test_a_figure_beyond_its_limit_is_missed(tmp_path, name, value):
    text, missed = headline().table(*write(tmp_path, {**VALUES, name: value}))
    assert missed == 1 and text.count("MISSED") == 1


def test_a_missed_figure_fails_the_command(tmp_path):
    config, values = write(tmp_path, {**VALUES, "s11": -6.5})
    with pytest.raises(SystemExit, match="1 figures miss"):
        headline().main([str(config), str(values)])


@pytest.mark.parametrize("damage", ["missing", "garbled", "header", "twice", "no_file", "no_row", "infinite"])
def test_a_missing_or_garbled_figure_fails(tmp_path, damage):
    bench = headline()
    values = dict(VALUES)
    extra = []
    if damage == "missing":
        del values["latch"]
    elif damage == "garbled":
        values["trim"] = "0.0x3"
    elif damage == "twice":
        extra = ["power,typ,7.40,,extracted"]
    elif damage == "infinite":
        values["s21"] = "inf"
    config, path = write(tmp_path, values, extra)
    if damage == "header":
        path.write_text(path.read_text().replace("row,where,value", "row,corner,value"))
    elif damage == "no_file":
        path.unlink()
    elif damage == "no_row":
        (tmp_path / "limits.toml").write_text(LIMITS.replace('name = "latch"', 'name = "latch_time"'))
    with pytest.raises(bench.HeadlineError):
        bench.table(config, path)
    with pytest.raises(SystemExit, match="headline"):
        bench.main([str(config), str(path)])


def test_the_configuration_names_every_headline_row():
    bench = headline()
    bounds = bench.limits(ROOT / "signoff" / "goolna.toml")
    assert all(name in bounds for name, _ in bench.HEADLINE)
    assert bounds["s21"]["min"] == 9 and bounds["noise_figure"]["max"] == 7.5
