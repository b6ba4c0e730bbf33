"""Bank model in Icarus: its own checks, and the model bench's run of it with known laws."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError  # noqa: E402
from model import bench  # noqa: E402
from model.edges import model_delays  # noqa: E402
from model.fit import Law, include_text  # noqa: E402

# The laws that tests/cases/gl_bank_model_check_tb.sv expects
LAWS = {
    ("rise", "high"): Law(0.2, 0.02, 0.40),
    ("fall", "high"): Law(0.3, 0.01, 0.41),
    ("rise", "low"): Law(0.4, 0.05, 0.45),
    ("fall", "low"): Law(0.25, 0.03, 0.45),
}


def write_fit(folder):
    (folder / bench.FIT_FILE).write_text(include_text("test", LAWS, bench.POINTS))


def test_model_passes_its_checks(tmp_path):
    """VALID with its lag and hysteresis, BOOST with its hysteresis, the clamp, lost pulses and the laws."""
    write_fit(tmp_path)
    sources = [ROOT / "model" / "gl_bank_model.sv", ROOT / "tests" / "cases" / "gl_bank_model_check_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(tmp_path), "-s", "gl_bank_model_check_tb",
                    "-o", str(tmp_path / "check.vvp"), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "check.vvp")], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "FAIL" not in done.stdout
    assert "failures = 0" in done.stdout.splitlines()


@pytest.mark.parametrize("vddl, boosted", [(0.6, True), (0.8, False)])
def test_bench_times_the_model_at_its_law(tmp_path, vddl, boosted):
    """The model bench's run gives the law's delays, on the BOOST state's own law."""
    write_fit(tmp_path)
    output = bench.run_model(tmp_path, vddl, 1.2)
    state = "high" if boosted else "low"
    expected = (LAWS[("rise", state)].delay(vddl), LAWS[("fall", state)].delay(vddl))
    print(f"VDDL {vddl} V: expected {expected}, measured {model_delays(output)}")
    assert bench.model_boost(output) == boosted
    assert model_delays(output) == pytest.approx(expected, abs=1.5e-3)


def test_model_without_its_fit_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog failed"):
        bench.run_model(tmp_path, 0.6, 1.2)


def test_model_below_its_law_fails_to_measure(tmp_path):
    """At 0.405 V, valid at VDDH 1.1 V, the falling law (vt 0.41 V) has no value: OUT goes to x, which is no delay."""
    write_fit(tmp_path)
    output = bench.run_model(tmp_path, 0.405, 1.1)
    with pytest.raises(MeasureError, match="goes to x"):
        model_delays(output)


def test_model_that_never_becomes_valid_fails(tmp_path):
    write_fit(tmp_path)
    with pytest.raises(MeasureError, match="exited with"):
        bench.run_model(tmp_path, 0.3, 1.2)
