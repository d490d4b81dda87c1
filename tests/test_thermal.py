import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FLOORPLAN = """set unit_pitch 5.8
set row_pitch 6.21
set slots {replica core core replica}
"""

CORE = """.subckt lna_core base emitter collector tank rf_out vbias replica_bias replica vdd vss
xrre1 replica_emitter1 replica_common vss rppd w=6.66u l=0.5u b=0
xq1_1 middle unit_base1 unit_emitter1 vss npn13G2 nx=1 $ a comment after the unit
xq1_2 middle unit_base2 unit_emitter2 vss npn13G2 nx=1
xq2_1 collector cascode middle vss npn13G2 nx=1
xq1r_1 replica_middle replica_base1 replica_emitter1 vss npn13G2 nx=1
xq2r_1 replica cascode replica_middle vss npn13G2 nx=1
xq1r_2 replica_middle replica_base2 replica_emitter2 vss npn13G2 nx=1
xq2r_2 replica cascode replica_middle vss npn13G2 nx=1
.ends lna_core
.subckt bias_dac a b
.ends bias_dac
"""


def thermal():
    specification = importlib.util.spec_from_file_location("thermal_bench", ROOT / "benches" / "thermal.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_units_stand_where_the_floorplan_draws_them():
    bench = thermal()
    places = bench.positions(*bench.floorplan(FLOORPLAN))
    assert places == {
        "xq1r_1": (0.0, 0.0), "xq2r_1": (0.0, 6.21),
        "xq1_1": (5.8, 0.0), "xq1_2": (11.6, 0.0), "xq2_1": (pytest.approx(8.7), 6.21),
        "xq1r_2": (pytest.approx(17.4), 0.0), "xq2r_2": (pytest.approx(17.4), 6.21),
    }


def test_floorplan_of_the_drawn_core():
    bench = thermal()
    slots, unit_pitch, row_pitch = bench.floorplan((ROOT / "layout" / "lna_core.tcl").read_text())
    assert (slots.count("core"), slots.count("replica"), unit_pitch, row_pitch) == (8, 8, 5.8, 6.21)


@pytest.mark.parametrize("text", [
    FLOORPLAN.replace("set slots", "set slot"),
    FLOORPLAN.replace("5.8", "five"),
    FLOORPLAN.replace("core core", "core dummy"),
    FLOORPLAN.replace("{replica", "{replika"),
    FLOORPLAN.replace("core core", "core replica"),
])
def test_a_garbled_floorplan_fails(text):
    bench = thermal()
    with pytest.raises(bench.ThermalError):
        bench.positions(*bench.floorplan(text))


def test_half_space_point_source():
    bench = thermal()
    # 1 / (2 pi 148 W/m/K 5.8 um) = 185.4 K/W, the design notes' 0.185 K/mW
    assert bench.mutual_resistance(5.8, 148.0) == pytest.approx(185.4, abs=0.1)
    assert bench.mutual_resistance(11.6, 148.0) == pytest.approx(92.7, abs=0.1)
    with pytest.raises(bench.ThermalError):
        bench.mutual_resistance(0.0, 148.0)


def test_silicon_conducts_less_when_hot():
    bench = thermal()
    assert bench.silicon_conductivity(26.85) == pytest.approx(148.0, rel=1e-9)
    assert bench.silicon_conductivity(85.0) == pytest.approx(148.0 * (300 / 358.15) ** 1.3, rel=1e-9)
    assert bench.silicon_conductivity(85.0) < bench.silicon_conductivity(-10.0)


def test_every_unit_heats_every_other_alike_both_ways():
    bench = thermal()
    places = bench.positions(*bench.floorplan(FLOORPLAN))
    resistances = bench.coupling(places, 148.0)
    assert len(resistances) == 7 * 6
    assert resistances["xq1_1", "xq1r_1"] == resistances["xq1r_1", "xq1_1"] == pytest.approx(185.4, abs=0.1)
    assert resistances["xq1_1", "xq2r_2"] == pytest.approx(1 / (2 * math.pi * 148 * math.hypot(11.6, 6.21) * 1e-6))


def test_the_core_copy_swaps_every_unit():
    bench = thermal()
    places = bench.positions(*bench.floorplan(FLOORPLAN))
    text = bench.thermal_core(CORE, places, bench.coupling(places, 148.0))
    assert text.count("npn13G2_5t") == 7 and " npn13G2 nx=1" not in text
    assert "xq1_1 c_q1_1 b_q1_1 unit_emitter1 vss t_q1_1 npn13G2_5t Nx=1" in text
    assert text.count("bheat_") == 7 and ".subckt bias_dac" in text
    assert text.index(".ends lna_core") < text.index(".subckt bias_dac")


def test_a_unit_without_a_slot_fails():
    bench = thermal()
    places = bench.positions(*bench.floorplan(FLOORPLAN))
    with pytest.raises(bench.ThermalError, match="xq1_3"):
        bench.thermal_core(CORE.replace("xq1_2 ", "xq1_3 "), places, bench.coupling(places, 148.0))
    with pytest.raises(bench.ThermalError, match="no lna_core"):
        bench.thermal_core(CORE.replace("lna_core", "core"), places, {})


def test_step_and_sensitivity_signs():
    bench = thermal()
    assert bench.cut_step_pct(-4.0e-3, -4.04e-3) == pytest.approx(1.0)
    assert bench.cut_step_pct(-4.04e-3, -4.0e-3) == pytest.approx(-0.990099, abs=1e-6)
    # a core that falls by 0.2 % as it cools by 0.2 K warms by +1 % a kelvin
    assert bench.sensitivity(-0.2, 0.2) == pytest.approx(1.0)
    with pytest.raises(bench.ThermalError):
        bench.sensitivity(-0.2, -0.2)


def test_instance_follows_the_port_list():
    bench = thermal()
    text = ".subckt goolna_analog rf_in rf_out vdd vdd_logic vss iref cmp iref_ok code0 code1 code2 code3 code4 code5 done sleep\n"
    assert bench.instance(text) == ("xlna rf_in rf_out vdd vdd_logic 0 iref cmp iref_ok code0 code1 code2 code3 code4 code5 "
                                    "done 0 goolna_analog")
    with pytest.raises(bench.ThermalError, match="trim"):
        bench.instance(text.replace(" sleep", " trim"))
