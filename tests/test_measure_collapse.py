"""Collapse response: VDDL falling through 0.3 V to the last output low."""

import numpy as np
import pytest

from test_measure_raw import pwl, run_measure, write_raw

STEP = 0.1e-9
TIME = np.arange(0, 600e-9 + STEP / 2, STEP)
VDDH = 1.2

# VDDL falls from 1.2 V at 300 ns to 0 at 310 ns, through 0.3 V at 307.5 ns
VDDL = pwl(TIME, [(0, 1.2), (300e-9, 1.2), (310e-9, 0), (TIME[-1], 0)])
CROSSING_NS = 307.5


def falling(when_ns, fall_ns=2.0):
    """An output high until when_ns, falling linearly to 0 in fall_ns, through 10 % of VDDH at 90 % of the fall."""
    return pwl(TIME, [(0, VDDH), (when_ns * 1e-9, VDDH), ((when_ns + fall_ns) * 1e-9, 0), (TIME[-1], 0)])


def bank(falls=None, outputs=None):
    vectors = {"vddl": VDDL, "vddh": np.full_like(TIME, VDDH)}
    for lane in range(8):
        vectors[f"out{lane}"] = falling((falls or {}).get(lane, 350))
    vectors.update(outputs or {})
    return vectors


def measure(tmp_path, vectors, *extra):
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    return run_measure("collapse", tmp_path, "--live-at", "295n", *extra)


def test_known_collapse(tmp_path):
    code, figures, _, _ = measure(tmp_path, bank())
    assert code == 0
    assert figures["collapse_ns"] == pytest.approx(350 + 1.8 - CROSSING_NS, abs=1e-3)


@pytest.mark.parametrize("falls, worst_lane", [({1: 400, 6: 380}, 1), ({1: 380, 6: 400}, 6)])
def test_latest_lane_in_either_order(tmp_path, falls, worst_lane):
    code, figures, stdout, _ = measure(tmp_path, bank(falls))
    assert code == 0
    assert figures["collapse_ns"] == pytest.approx(400 + 1.8 - CROSSING_NS, abs=1e-3)
    assert f"worst: lane {worst_lane} " in stdout


def test_glitch_after_falling_counts(tmp_path):
    glitch = pwl(TIME, [(0, VDDH), (350e-9, VDDH), (352e-9, 0), (450e-9, 0), (451e-9, 0.5), (452e-9, 0), (TIME[-1], 0)])
    code, figures, _, _ = measure(tmp_path, bank(outputs={"out3": glitch}))
    assert code == 0
    assert figures["collapse_ns"] == pytest.approx(451 + 1 * (0.5 - 0.12) / 0.5 - CROSSING_NS, abs=1e-3)


def test_outputs_low_before_the_crossing_give_zero(tmp_path):
    code, figures, stdout, _ = measure(tmp_path, bank({lane: 301 for lane in range(8)}))
    assert code == 0
    assert "collapse_ns = 0\n" in stdout


def test_output_still_high_fails(tmp_path):
    code, figures, _, stderr = measure(tmp_path, bank(outputs={"out5": np.full_like(TIME, VDDH)}))
    assert code != 0 and not figures
    assert "lanes 5 are still above 10 %" in stderr


def test_output_low_while_live_fails(tmp_path):
    code, figures, _, stderr = measure(tmp_path, bank({2: 100}))
    assert code != 0 and not figures
    assert "lanes 2 are not high at 295 ns" in stderr


def test_no_collapse_fails(tmp_path):
    vectors = bank()
    vectors["vddl"] = np.full_like(TIME, 1.2)
    code, figures, _, stderr = measure(tmp_path, vectors)
    assert code != 0 and not figures
    assert "never falls through 0.3 V" in stderr


@pytest.mark.parametrize("damage", ["missing vector", "empty", "no live time"])
def test_damaged_input_fails(tmp_path, damage):
    vectors = bank()
    if damage == "missing vector":
        del vectors["out7"]
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    if damage == "empty":
        (tmp_path / "waves.raw").write_bytes(b"")
    arguments = () if damage == "no live time" else ("--live-at", "295n")
    code, figures, _, stderr = run_measure("collapse", tmp_path, *arguments)
    assert code != 0 and not figures
    assert "cannot measure" in stderr or "required" in stderr
