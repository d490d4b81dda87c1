import importlib.util
import shutil
from pathlib import Path

import pytest

import test_model_sv

ROOT = Path(__file__).resolve().parent.parent

# the model test's parameters, with phases and noise figures of their own, so that the bench's
# picks are not read against the values that the model test uses
PARAMETERS = {
    **test_model_sv.PARAMETERS,
    "PHASE_DEG": -75.0,
    "UNTRIMMED_PHASE_DEG": -60.0,
    "NF_DB": 4.2,
    "UNTRIMMED_NF_DB": 5.0,
}


def model_bench():
    if not shutil.which("iverilog"):
        pytest.fail("Icarus Verilog is not installed")
    specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_parameters_are_written_as_localparams(tmp_path):
    bench = model_bench()
    bench.write_parameters(tmp_path / "parameters.svh", {"GAIN_DB": 12.7, "SEED": 3, "OFFSET": -1.25e-3})
    assert (tmp_path / "parameters.svh").read_text().splitlines() == [
        "localparam real GAIN_DB = 12.7;",
        "localparam int SEED = 3;",
        "localparam real OFFSET = -0.00125;",
    ]


def test_model_run_gives_back_its_parameters(tmp_path):
    bench = model_bench()
    bench.write_parameters(tmp_path / bench.PARAMETERS, PARAMETERS)
    found = bench.run_model(tmp_path)
    assert found["model_latch_code"] == found["model_relatch_code"] == 37
    assert found["model_latch_cycles"] == pytest.approx(58.3, abs=1)
    assert found["model_step_ns"] == 0.25
    for window in ("trimmed", "relatched"):
        assert found[f"model_{window}_gain_db"] == pytest.approx(12.7, abs=0.02)
        assert found[f"model_{window}_phase_deg"] == pytest.approx(-75.0, abs=0.2)
        assert found[f"model_{window}_nf_db"] == pytest.approx(4.2, abs=0.1)
    for window in ("untrimmed", "dropped"):
        assert found[f"model_{window}_gain_db"] == pytest.approx(11.5, abs=0.02)
        assert found[f"model_{window}_phase_deg"] == pytest.approx(-60.0, abs=0.2)
        assert found[f"model_{window}_nf_db"] == pytest.approx(5.0, abs=0.1)


def test_model_run_reads_standby_and_the_wake(tmp_path):
    bench = model_bench()
    bench.write_parameters(tmp_path / bench.PARAMETERS, {**PARAMETERS, "WAKE_NS": 25.0})
    found = bench.run_model(tmp_path)
    assert found["model_asleep_peak_v"] == 0
    assert found["model_asleep_code"] == found["model_woken_code"] == 37
    assert found["model_asleep_done"] == 1
    assert found["model_woken_gain_db"] == pytest.approx(12.7, abs=0.02)
    assert found["model_wake_ns"] == pytest.approx(25.0, abs=0.3)


def test_model_run_at_its_compression_point(tmp_path):
    bench = model_bench()
    bench.write_parameters(tmp_path / bench.PARAMETERS, PARAMETERS)
    found = bench.run_model(tmp_path / "compression", -11.0, tmp_path)
    assert found["model_trimmed_gain_db"] == pytest.approx(11.7, abs=0.01)
    assert found["model_trimmed_phase_deg"] == pytest.approx(-75.0, abs=0.2)


@pytest.mark.parametrize("damage", ["missing", "not_finite", "missing_wake"])
def test_model_run_fails_on_bad_parameters(tmp_path, damage):
    bench = model_bench()
    values = dict(PARAMETERS)
    if damage.startswith("missing"):
        del values["WAKE_NS" if damage == "missing_wake" else "NF_DB"]
        bench.write_parameters(tmp_path / bench.PARAMETERS, values)
        with pytest.raises(SystemExit, match="does not compile"):
            bench.run_model(tmp_path)
    else:
        values["NF_DB"] = float("nan")
        with pytest.raises(SystemExit, match="NF_DB"):
            bench.write_parameters(tmp_path / bench.PARAMETERS, values)


def test_model_run_fails_without_its_parameter_file(tmp_path):
    with pytest.raises(SystemExit, match="does not compile"):
        model_bench().run_model(tmp_path)
