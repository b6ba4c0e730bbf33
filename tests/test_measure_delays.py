"""Bank delays: the worst rising, falling and first falling edge over eight lanes."""

import numpy as np
import pytest

from test_measure_levels import TIME, VDDH, VDDL, bank, input_edges, trace
from test_measure_raw import pwl, run_measure, write_raw

RISE, FALL = 2e-9, 3e-9


def output(lane, rise=RISE, fall=FALL, slow_edge=None, slow=0.0):
    """An output that follows lane's input with its own rising and falling delays, one edge slower by slow."""
    points, level = [(0.0, 0.0)], False
    for k, edge in enumerate(input_edges(lane)):
        when = edge + (fall if level else rise) + (slow if k == slow_edge else 0.0)
        points += [(when - 0.1e-9, VDDH if level else 0.0), (when + 0.1e-9, 0.0 if level else VDDH)]
        level = not level
    points.append((TIME[-1], VDDH if level else 0.0))
    return pwl(TIME, points)


def delay_bank(outputs=None):
    return bank({lane: output(lane) for lane in range(8)} | (outputs or {}))


def measure(tmp_path, vectors, *arguments):
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    return run_measure("delays", tmp_path, "--start", "5n", *arguments)


def test_known_delays(tmp_path):
    code, figures, _, _ = measure(tmp_path, delay_bank())
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["fall_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["first_fall_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-6)


def test_rise_and_fall_are_not_swapped(tmp_path):
    code, figures, _, _ = measure(tmp_path, delay_bank({lane: output(lane, rise=4e-9, fall=1e-9) for lane in range(8)}))
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["fall_ns"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(2, 6), (6, 2)])
def test_worst_lane_in_either_order(tmp_path, first, second):
    """A first falling edge 1.5 ns late on one lane and a later one 2.5 ns late on another, whichever lane is which."""
    outputs = {first: output(first, slow_edge=1, slow=1.5e-9), second: output(second, slow_edge=5, slow=2.5e-9)}
    code, figures, stdout, _ = measure(tmp_path, delay_bank(outputs))
    assert code == 0
    assert figures["fall_ns"] == pytest.approx(5.5, abs=0.01)
    assert figures["first_fall_ns"] == pytest.approx(4.5, abs=0.01)
    assert figures["rise_ns"] == pytest.approx(2.0, abs=0.01)
    assert f"worst fall: lane {second}," in stdout
    assert f"worst first fall: lane {first}," in stdout


def test_lost_pulse_reads_long_and_fails_the_levels(tmp_path):
    """An output that stays high through one low is timed to its next fall, 40 ns on, and misses its level."""
    edges = input_edges(4)
    kept = edges[:3] + edges[5:]
    code, figures, _, _ = measure(tmp_path, delay_bank({4: trace(kept, RISE)}))
    assert code == 0
    assert figures["fall_ns"] == pytest.approx(42.0, abs=0.05)
    assert figures["rise_ns"] == pytest.approx(42.0, abs=0.05)
    assert figures["worst_pct"] == pytest.approx(100.0, abs=0.01)


def test_start_leaves_out_earlier_edges(tmp_path):
    code, figures, _, _ = measure(tmp_path, delay_bank({0: output(0, slow_edge=0, slow=4e-9)}))
    assert figures["rise_ns"] == pytest.approx(6.0, abs=0.01)
    write_raw(tmp_path / "waves.raw", TIME, delay_bank({0: output(0, slow_edge=0, slow=4e-9)}))
    code, figures, _, _ = run_measure("delays", tmp_path, "--start", "25n")
    assert code == 0
    assert figures["rise_ns"] == pytest.approx(2.0, abs=0.01)


def test_output_that_never_answers_fails(tmp_path):
    code, figures, _, stderr = measure(tmp_path, delay_bank({3: np.zeros_like(TIME)}))
    assert code != 0 and not figures
    assert "never rises" in stderr


def test_lane_without_a_falling_edge_fails(tmp_path):
    inputs = pwl(TIME, [(0, 0), (10e-9, 0), (10.1e-9, VDDL), (TIME[-1], VDDL)])
    outputs = pwl(TIME, [(0, 0), (12e-9, 0), (12.1e-9, VDDH), (TIME[-1], VDDH)])
    vectors = delay_bank({1: outputs})
    vectors["in1"] = inputs
    code, figures, _, stderr = measure(tmp_path, vectors)
    assert code != 0 and not figures
    assert "lane 1 needs rising and falling input edges" in stderr


@pytest.mark.parametrize("damage", ["missing vector", "truncated", "no start"])
def test_damaged_input_fails(tmp_path, damage):
    vectors = delay_bank()
    if damage == "missing vector":
        del vectors["in6"]
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    if damage == "truncated":
        whole = (tmp_path / "waves.raw").read_bytes()
        (tmp_path / "waves.raw").write_bytes(whole[: len(whole) // 2])
    arguments = [] if damage == "no start" else ["--start", "5n"]
    code, figures, _, stderr = run_measure("delays", tmp_path, *arguments)
    assert code != 0 and not figures
    assert "cannot measure" in stderr or "required" in stderr
