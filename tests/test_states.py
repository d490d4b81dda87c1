import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import states as states_bench  # noqa: E402

ANALOG = """.subckt goolna_analog rf_in rf_out vdd vss iref sleep
xcore base collector vdd vss core
xbias sleep bias vdd vss bias
xcin rf_in vss cap_cmim w=5u l=5u
.ends goolna_analog
"""

BLOCKS = {
    "core": """.subckt core base collector vdd vss
xq1 middle base emitter vss npn13G2 Nx=1 $ input unit
xq2 collector vdd middle vss npn13G2 Nx=1
xre emitter vss vss rppd w=1u l=1u b=0
.ends core
""",
    "bias": """.subckt bias sleep bias vdd vss
xn bias sleep vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1 $ continued line
xp bias awake vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends bias
""",
}


def bench():
    return states_bench


def test_devices_take_their_nets_from_the_instances():
    states = bench()
    mos, hbts = states.devices(ANALOG, BLOCKS)
    assert dict(mos) == {
        "xbias.xn": ["xg.bias", "sleep", "0", "0"],
        "xbias.xp": ["xg.bias", "xg.xbias.awake", "vdd", "vdd"],
    }
    assert dict(hbts) == {
        "xcore.xq1": ["xg.xcore.middle", "xg.base", "xg.xcore.emitter"],
        "xcore.xq2": ["xg.collector", "vdd", "xg.xcore.middle"],
    }


@pytest.mark.parametrize("text, blocks, message", [
    (ANALOG.replace("goolna_analog", "analog"), BLOCKS, "no goolna_analog"),
    (ANALOG.replace("xbias sleep bias vdd vss bias", "xbias sleep bias vdd bias"), BLOCKS, "gives 3 nets"),
    (ANALOG, {**BLOCKS, "bias": BLOCKS["bias"].replace("sg13_lv", "other")}, "found 0 MOS"),
])
def test_devices_refuse_a_netlist_they_cannot_map(text, blocks, message):
    states = bench()
    with pytest.raises(states.StatesError, match=message):
        states.devices(text, blocks)


def voltages_of(table):
    return lambda net: np.zeros(2) if net == "0" else np.array(table[net])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_mos_reads_channel_and_oxide_apart_from_the_junctions(order):
    states = bench()
    mos = [("drain_high", ["d1", "g1", "s1", "0"]), ("gate_high", ["d2", "g2", "s2", "0"])]
    table = {"d1": [1.1, 0.3][::order], "g1": [0.2, 0.2], "s1": [0.1, 0.1],
             "d2": [0.5, 0.4][::order], "g2": [1.3, 0.9][::order], "s2": [0.4, 0.4]}
    channel = states.worst_mos(mos, voltages_of(table))
    junction = states.worst_mos(mos, voltages_of(table), states.JUNCTION_PAIRS)
    assert channel["drain_high"] == pytest.approx(1.0)
    assert channel["gate_high"] == pytest.approx(1.3)
    assert junction["drain_high"] == pytest.approx(1.1)
    assert junction["gate_high"] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_vce_is_collector_over_emitter(order):
    states = bench()
    hbts = [("upper", ["c", "b", "m"]), ("lower", ["m", "b", "0"])]
    table = {"c": [1.5, 1.4][::order], "m": [0.6, 0.9][::order], "b": [0.0, 0.0]}
    found = states.worst_vce(hbts, voltages_of(table))
    assert found["upper"] == pytest.approx(0.9)
    assert found["lower"] == pytest.approx(0.9)
    table["m"] = [0.2, 0.2]
    assert states.worst_vce(hbts, voltages_of(table))["upper"] == pytest.approx(1.3)


def test_table_reads_named_columns(tmp_path):
    states = bench()
    path = tmp_path / "op.txt"
    path.write_text("time v(a) v(xg.b)\n0 1.0 2.0\n1e-9 1.5 2.5\n")
    columns = states.table(path)
    assert list(columns["v(xg.b)"]) == [2.0, 2.5]
    assert list(states.reader(columns)("a")) == [1.0, 1.5]
    with pytest.raises(states.StatesError, match="was not written"):
        states.reader(columns)("missing")


@pytest.mark.parametrize("text, error", [
    (None, "no data"),
    ("time v(a)\n", "no data"),
    ("time v(a)\n0 1.0 2.0\n", "columns"),
    ("time v(a)\n0 nonsense\n", None),
])
def test_table_refuses_a_missing_or_garbled_file(tmp_path, text, error):
    states = bench()
    path = tmp_path / "op.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises((states.StatesError, ValueError), match=error):
        states.table(path)
