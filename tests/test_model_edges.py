"""Model bench: the delays of the lane runs and of the model run, their comparison and the run checks."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.common import MeasureError  # noqa: E402
from model import bench  # noqa: E402
from model.edges import model_delays, worst_error  # noqa: E402
from test_measure_raw import pwl, write_raw  # noqa: E402

STEP = 0.01e-9
TIME = np.arange(0, bench.STOP + STEP / 2, STEP)
VDDL, VDDH = 0.6, 1.08
SLOPE = 0.2e-9
INPUT_EDGES = (5e-9, 15e-9, 25e-9, 35e-9)


def wave(edges, level, delays=(0.0, 0.0)):
    """A wave that starts low and toggles at the edges, each delayed by the rise or fall delay."""
    points, high = [(0.0, 0.0)], False
    for edge in edges:
        when = edge + (delays[1] if high else delays[0])
        points += [(when - SLOPE / 2, level if high else 0.0), (when + SLOPE / 2, 0.0 if high else level)]
        high = not high
    points.append((TIME[-1], level if high else 0.0))
    return pwl(TIME, points)


def lane_run(folder, rise, fall, state="high", vddl=VDDL, edges=INPUT_EDGES, output_edges=None, stop=TIME[-1],
             valid=VDDH, boost=VDDH):
    """Write the raw file of one lane run with known delays, in ns."""
    time = TIME[TIME <= stop]
    out = wave(edges if output_edges is None else output_edges, VDDH, (rise * 1e-9, fall * 1e-9))[:len(time)]
    vectors = {"in": wave(edges, vddl)[:len(time)], "out": out, "vddl": np.full_like(time, vddl),
               "vddh": np.full_like(time, VDDH), "valid": np.full_like(time, valid),
               "boost_detector": np.full_like(time, boost)}
    write_raw(folder / bench.raw_name(state, vddl), time, vectors)


def model_text(rise, fall, lanes=range(8), release=301.0):
    """The edge lines of a model run with known delays, in ns."""
    lines = ["model: VDDL 0.6000 V, VDDH 1.0800 V", f"model: VALID at {release:.4f} ns, BOOST 1"]
    for lane in lanes:
        high = False
        for edge in INPUT_EDGES:
            when = release + edge * 1e9
            lines.append(f"edge in {lane} {0 if high else 1} {when:.4f}")
            lines.append(f"edge out {lane} {0 if high else 1} {when + (fall if high else rise):.4f}")
            high = not high
    return "\n".join(lines + ["model: done at 376.0000 ns"]) + "\n"


# Lane runs

def test_lane_delays_are_measured_unswapped(tmp_path):
    """A 1 ns rise and a 3 ns fall read as such, and the swapped run reads swapped."""
    lane_run(tmp_path, 1.0, 3.0)
    assert bench.read_point(tmp_path, "high", VDDL) == pytest.approx((1.0, 3.0), abs=1e-3)
    lane_run(tmp_path, 3.0, 1.0)
    assert bench.read_point(tmp_path, "high", VDDL) == pytest.approx((3.0, 1.0), abs=1e-3)


def test_the_second_edges_are_timed(tmp_path):
    """Only the second rise and fall count: a slow first rise and fall are left out."""
    outputs = (5e-9 + 2e-9, 15e-9 + 2e-9, 25e-9, 35e-9)
    lane_run(tmp_path, 1.0, 1.5, output_edges=outputs)
    assert bench.read_point(tmp_path, "high", VDDL) == pytest.approx((1.0, 1.5), abs=1e-3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        bench.read_point(tmp_path, "high", VDDL)


def test_truncated_raw_fails(tmp_path):
    lane_run(tmp_path, 1.0, 3.0)
    path = tmp_path / bench.raw_name("high", VDDL)
    path.write_bytes(path.read_bytes()[:-4000])
    with pytest.raises(MeasureError, match="truncated"):
        bench.read_point(tmp_path, "high", VDDL)


def test_short_run_fails(tmp_path):
    lane_run(tmp_path, 1.0, 3.0, stop=40e-9)
    with pytest.raises(MeasureError, match="ends at"):
        bench.read_point(tmp_path, "high", VDDL)


def test_run_at_another_vddl_fails(tmp_path):
    """A raw file written from the previous point's plot holds the wrong VDDL."""
    lane_run(tmp_path, 1.0, 3.0, vddl=0.55)
    (tmp_path / bench.raw_name("high", 0.55)).rename(tmp_path / bench.raw_name("high", VDDL))
    with pytest.raises(MeasureError, match="holds VDDL 0.55"):
        bench.read_point(tmp_path, "high", VDDL)


def test_run_with_valid_low_fails(tmp_path):
    lane_run(tmp_path, 1.0, 3.0, valid=0.0)
    with pytest.raises(MeasureError, match="VALID falls"):
        bench.read_point(tmp_path, "high", VDDL)


@pytest.mark.parametrize("level, high", [(VDDH, True), (0.0, False)])
def test_detector_boost_is_read(tmp_path, level, high):
    lane_run(tmp_path, 1.0, 3.0, state="low", boost=level)
    assert bench.detector_boost(tmp_path, "low", VDDL) is high


def test_detector_boost_between_the_rails_fails(tmp_path):
    lane_run(tmp_path, 1.0, 3.0, boost=VDDH / 2)
    with pytest.raises(MeasureError, match="neither high nor low"):
        bench.detector_boost(tmp_path, "high", VDDL)


def test_check_point_takes_the_detector_state(tmp_path, monkeypatch):
    """With BOOST high at the detector the first run serves; with BOOST low the lane is run again in that state."""
    runs = []
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, vdd, points, name: runs.append((points, name)))
    lane_run(tmp_path, 1.0, 3.0, state="high", boost=VDDH)
    assert bench.check_state(tmp_path, VDDH, VDDL) == "high"
    assert runs == []

    lane_run(tmp_path, 1.0, 3.0, state="high", boost=0.0)
    lane_run(tmp_path, 4.0, 1.0, state="low", boost=0.0)
    assert bench.check_state(tmp_path, VDDH, VDDL) == "low"
    assert runs == [([("low", VDDL)], "lane_check")]
    assert bench.read_point(tmp_path, "low", VDDL) == pytest.approx((4.0, 1.0), abs=1e-3)


def test_check_point_runs_that_disagree_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_ngspice", lambda *arguments: None)
    lane_run(tmp_path, 1.0, 3.0, state="high", boost=0.0)
    lane_run(tmp_path, 4.0, 1.0, state="low", boost=VDDH)
    with pytest.raises(MeasureError, match="differs between"):
        bench.check_state(tmp_path, VDDH, VDDL)


def test_lost_pulse_fails(tmp_path):
    """An output that misses the second fall has no delay for it."""
    lane_run(tmp_path, 1.0, 3.0, output_edges=INPUT_EDGES[:2])
    with pytest.raises(MeasureError, match="does not rise"):
        bench.read_point(tmp_path, "high", VDDL)


def test_wrong_input_fails(tmp_path):
    lane_run(tmp_path, 1.0, 3.0, edges=INPUT_EDGES[:3])
    with pytest.raises(MeasureError, match="3 edges"):
        bench.read_point(tmp_path, "high", VDDL)


@pytest.mark.parametrize("line", ["Error: no such vector", "Transient op failed", "doAnalyses: TRAN:  Timestep too small"])
def test_ngspice_log_with_a_failure_fails(tmp_path, line):
    (tmp_path / "ngspice.log").write_text(f"Circuit: lane\nNote: Dynamic gmin stepping completed\n{line}\n")
    with pytest.raises(MeasureError, match="ngspice reported"):
        bench.check_log(tmp_path / "ngspice.log")


def test_clean_ngspice_log_passes(tmp_path):
    (tmp_path / "ngspice.log").write_text("Circuit: lane\nWarning: singular matrix:  check node x\nNote: done\n")
    bench.check_log(tmp_path / "ngspice.log")
    with pytest.raises(MeasureError, match="no log"):
        bench.check_log(tmp_path / "missing.log")


# Model runs

def test_model_delays_are_measured_unswapped():
    assert model_delays(model_text(0.9, 0.75)) == pytest.approx((0.9, 0.75), abs=1e-4)
    assert model_delays(model_text(0.75, 0.9)) == pytest.approx((0.75, 0.9), abs=1e-4)
    assert bench.model_boost(model_text(0.9, 0.75))


@pytest.mark.parametrize("slow", [0, 7])
def test_model_takes_the_worst_lane(slow):
    text = model_text(0.9, 0.75, lanes=[k for k in range(8) if k != slow]) + model_text(1.2, 0.8, lanes=[slow])
    assert model_delays(text) == pytest.approx((1.2, 0.8), abs=1e-4)


@pytest.mark.parametrize("bad, message", [
    ("edge out 3 1 306.55 extra", "not an edge line"),
    ("edge out 3 x 306.5500", "goes to x"),
    ("edge out 9 1 306.5500", "names lane 9"),
    ("edge in 3 1 three", "not an edge line"),
])
def test_garbled_model_output_fails(bad, message):
    with pytest.raises(MeasureError, match=message):
        model_delays(model_text(0.9, 0.75) + bad + "\n")


def test_model_output_without_a_lane_fails():
    with pytest.raises(MeasureError, match="no edges of lane 5"):
        model_delays(model_text(0.9, 0.75, lanes=[0, 1, 2, 3, 4, 6, 7]))
    with pytest.raises(MeasureError, match="no edges of lane 0"):
        model_delays("model: done\n")


def test_model_output_without_boost_fails():
    with pytest.raises(MeasureError, match="BOOST state"):
        bench.model_boost("edge in 0 1 306.0\n")


# Comparison

def test_a_factor_of_two_is_caught():
    edge, worst, _ = worst_error((1.8, 1.5), (0.9, 0.75))
    assert worst == pytest.approx(100.0)


@pytest.mark.parametrize("model, edge, worst", [
    ((1.2, 0.95), "rise", 20.0),
    ((1.05, 0.8), "fall", -20.0),
    ((0.9, 1.2), "fall", 20.0),
    ((0.8, 0.95), "rise", -20.0),
])
def test_worst_edge_in_either_order(model, edge, worst):
    """Lane 1.0 ns rise and 1.0 ns fall; the edge further off wins, with its sign."""
    picked, value, errors = worst_error(model, (1.0, 1.0))
    assert picked == edge
    assert value == pytest.approx(worst)
    assert set(errors) == {"rise", "fall"}


def test_missing_settings_fail(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_check_point_among_the_fit_points_fails(tmp_path):
    with pytest.raises(MeasureError, match="is one of the fit points"):
        bench.run(tmp_path, "tt", 1.2, 0.65)
