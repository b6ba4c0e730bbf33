"""Duty-cycle distortion and edge delays on a 50 MHz clock."""

import numpy as np
import pytest

from test_measure_raw import pwl, run_measure, write_raw

STEP = 0.02e-9
TIME = np.arange(0, 300e-9 + STEP / 2, STEP)
SLOPE = 0.2e-9
VDDL, VDDH = 0.6, 1.2
PERIOD = 20e-9


def clock(high_time=10e-9, rise_delay=0.0, fall_delay=0.0, level=1.0, after=0.0, early_delay=None):
    """A 50 MHz clock from 10 ns with its edges delayed, using early_delay for both edges of periods before after."""
    points = [(0.0, 0.0)]
    for k in range(14):
        rise, fall = 10e-9 + k * PERIOD, 10e-9 + k * PERIOD + high_time
        early = early_delay is not None and rise < after
        rise += early_delay if early else rise_delay
        fall += early_delay if early else fall_delay
        points += [(rise - SLOPE / 2, 0.0), (rise + SLOPE / 2, level), (fall - SLOPE / 2, level), (fall + SLOPE / 2, 0.0)]
    points.append((TIME[-1], 0.0))
    return pwl(TIME, points)


def lane(output, signal_in=None):
    return {"in": clock(level=VDDL) if signal_in is None else signal_in, "out": output,
            "vddl": np.full_like(TIME, VDDL), "vddh": np.full_like(TIME, VDDH)}


@pytest.mark.parametrize("rise, fall, distortion", [(3e-9, 1e-9, -10.0), (1e-9, 3e-9, 10.0)])
def test_known_delays_and_sign(tmp_path, rise, fall, distortion):
    """A 3 ns rise and 1 ns fall delay shorten the high time by 2 ns of 20 ns, and the swapped delays lengthen it."""
    write_raw(tmp_path / "waves.raw", TIME, lane(clock(rise_delay=rise, fall_delay=fall, level=VDDH)))
    code, figures, _, _ = run_measure("duty", tmp_path)
    assert code == 0
    assert figures["distortion_pts"] == pytest.approx(distortion, abs=0.01)
    assert figures["rise_ns"] == pytest.approx(rise * 1e9, abs=0.005)
    assert figures["fall_ns"] == pytest.approx(fall * 1e9, abs=0.005)


def test_uneven_input_without_distortion(tmp_path):
    """A 40 % input whose output keeps it has no distortion."""
    signal_in = clock(high_time=8e-9, level=VDDL)
    write_raw(tmp_path / "waves.raw", TIME, lane(clock(high_time=8e-9, rise_delay=2e-9, fall_delay=2e-9, level=VDDH), signal_in))
    code, figures, _, _ = run_measure("duty", tmp_path)
    assert code == 0
    assert figures["distortion_pts"] == pytest.approx(0.0, abs=0.01)


def test_start_excludes_early_periods(tmp_path):
    output = clock(rise_delay=3e-9, fall_delay=1e-9, level=VDDH, after=100e-9, early_delay=1e-9)
    write_raw(tmp_path / "waves.raw", TIME, lane(output))
    code, figures, _, _ = run_measure("duty", tmp_path, "--start", "100n")
    assert code == 0
    assert figures["distortion_pts"] == pytest.approx(-10.0, abs=0.01)
    assert figures["rise_ns"] == pytest.approx(3.0, abs=0.005)
    code, figures, _, _ = run_measure("duty", tmp_path)
    assert -10.0 < figures["distortion_pts"] < -1.0


def test_too_few_periods_fail(tmp_path):
    write_raw(tmp_path / "waves.raw", TIME, lane(clock(rise_delay=1e-9, fall_delay=1e-9, level=VDDH)))
    code, figures, _, stderr = run_measure("duty", tmp_path, "--start", "230n")
    assert code != 0 and not figures
    assert "whole input periods" in stderr


def test_output_that_misses_edges_fails(tmp_path):
    write_raw(tmp_path / "waves.raw", TIME, lane(np.zeros_like(TIME)))
    code, figures, _, stderr = run_measure("duty", tmp_path)
    assert code != 0 and not figures
    assert "misses an edge" in stderr


@pytest.mark.parametrize("damage", ["missing vector", "empty", "truncated"])
def test_damaged_input_fails(tmp_path, damage):
    vectors = lane(clock(rise_delay=1e-9, fall_delay=1e-9, level=VDDH))
    if damage == "missing vector":
        del vectors["vddh"]
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    whole = (tmp_path / "waves.raw").read_bytes()
    if damage == "empty":
        (tmp_path / "waves.raw").write_bytes(b"")
    elif damage == "truncated":
        (tmp_path / "waves.raw").write_bytes(whole[:300])
    code, figures, _, stderr = run_measure("duty", tmp_path)
    assert code != 0 and not figures
    assert "cannot measure" in stderr
