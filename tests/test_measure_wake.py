"""Wake-up time from VDDL crossing 0.5 V to outputs following their inputs."""

import numpy as np
import pytest

from test_measure_raw import pwl, run_measure, write_raw

STEP = 0.1e-9
TIME = np.arange(0, 2000e-9 + STEP / 2, STEP)
SLOPE = 0.2e-9
VDDH = 1.2
VDDL = pwl(TIME, [(0, 0), (100e-9, 0), (1100e-9, 0.6), (TIME[-1], 0.6)])
CROSSING_NS = 100 + 1000 * 0.5 / 0.6
TOGGLES = [1000e-9 + 10e-9 * k for k in range(80)]


def square(edges, start_high=False):
    """A 0-to-1 signal that toggles at each edge, crossing one half exactly there."""
    points, level = [(0.0, float(start_high))], start_high
    for edge in sorted(edges):
        points += [(edge - SLOPE / 2, float(level)), (edge + SLOPE / 2, float(not level))]
        level = not level
    points.append((TIME[-1], float(level)))
    return pwl(TIME, points)


def output_edges(input_edges, input_high, preset_high, release, delay):
    """Edges of an output held at its preset until release, then following its input after the delay."""
    level_at_release = input_high != (sum(edge + delay <= release for edge in input_edges) % 2 == 1)
    edges = [release] if level_at_release != preset_high else []
    return edges + [edge + delay for edge in input_edges if edge + delay > release]


def bank(release=1200e-9, delay=3e-9, vddl=VDDL, releases=None, outputs=None):
    """Lanes 0-3 hold their inputs high, 4-5 low, with latches preset opposite; lanes 6-7 toggle from 1000 ns."""
    vectors = {"vddl": vddl, "vddh": np.full_like(TIME, VDDH)}
    for lane in range(8):
        toggles = TOGGLES if lane >= 6 else []
        input_high = lane < 4
        lane_release = (releases or {}).get(lane, release)
        vectors[f"in{lane}"] = vddl * square(toggles, input_high)
        vectors[f"out{lane}"] = VDDH * square(output_edges(toggles, input_high, lane < 6 and not input_high, lane_release, delay),
                                              lane < 6 and not input_high)
    for lane, signal in (outputs or {}).items():
        vectors[f"out{lane}"] = signal
    return vectors


def measure(tmp_path, vectors):
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    return run_measure("wake", tmp_path, "--start-level", "0.5", "--allowance", "5e-9")


def test_outputs_following_before_the_crossing_give_zero(tmp_path):
    """Isolation released at 700 ns, before VDDL crosses 0.5 V at 933 ns, is 0 and never negative."""
    code, figures, stdout, _ = measure(tmp_path, bank(release=700e-9))
    assert code == 0
    assert "wake_ns = 0\n" in stdout
    assert figures["wake_ns"] == 0.0


def test_steady_inputs_flipping_late(tmp_path):
    code, figures, _, _ = measure(tmp_path, bank(release=1200e-9))
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(1200 - CROSSING_NS, abs=1e-3)


def test_vddl_falling_first_is_not_the_start(tmp_path):
    """VDDL that starts at 0.6 V and is removed before it ramps up again starts the wake-up at its rise."""
    vddl = pwl(TIME, [(0, 0.6), (50e-9, 0.6), (80e-9, 0), (100e-9, 0), (1100e-9, 0.6), (TIME[-1], 0.6)])
    code, figures, _, _ = measure(tmp_path, bank(release=1200e-9, vddl=vddl))
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(1200 - CROSSING_NS, abs=1e-3)


@pytest.mark.parametrize("releases, worst_lane", [({1: 1200e-9, 4: 1300e-9}, 4), ({1: 1300e-9, 4: 1200e-9}, 1)])
def test_latest_lane_in_either_order(tmp_path, releases, worst_lane):
    """Lane 1 holds its input high and lane 4 starts with its latch preset high against a low input."""
    code, figures, stdout, _ = measure(tmp_path, bank(release=1100e-9, releases=releases))
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(1300 - CROSSING_NS, abs=1e-3)
    assert f"worst: lane {worst_lane} " in stdout


@pytest.mark.parametrize("delay, last_ns", [(3e-9, 1200), (7e-9, 1790 + 7)])
def test_toggling_delays_within_the_allowance_are_ignored(tmp_path, delay, last_ns):
    """3 ns delays after each toggle are propagation, and 7 ns delays are not, up to the last toggle at 1790 ns."""
    code, figures, _, _ = measure(tmp_path, bank(release=1200e-9, delay=delay))
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(last_ns - CROSSING_NS, abs=1e-3)


def test_output_glitch_after_wake_counts(tmp_path):
    glitch = VDDH * square([1200e-9, 1500e-9, 1502e-9])
    code, figures, _, _ = measure(tmp_path, bank(release=1200e-9, outputs={2: glitch}))
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(1502 - CROSSING_NS, abs=1e-3)


def test_output_that_never_follows_fails(tmp_path):
    code, figures, _, stderr = measure(tmp_path, bank(release=1200e-9, outputs={3: np.zeros_like(TIME)}))
    assert code != 0 and not figures
    assert "never followed" in stderr and "lane 3" in stderr


def test_no_crossing_fails(tmp_path):
    vddl = pwl(TIME, [(0, 0), (100e-9, 0), (1100e-9, 0.45), (TIME[-1], 0.45)])
    code, figures, _, stderr = measure(tmp_path, bank(vddl=vddl))
    assert code != 0 and not figures
    assert "never rises through 0.5 V" in stderr


@pytest.mark.parametrize("damage", ["missing vector", "empty", "truncated"])
def test_damaged_input_fails(tmp_path, damage):
    vectors = bank()
    if damage == "missing vector":
        del vectors["in6"]
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    whole = (tmp_path / "waves.raw").read_bytes()
    if damage == "empty":
        (tmp_path / "waves.raw").write_bytes(b"")
    elif damage == "truncated":
        (tmp_path / "waves.raw").write_bytes(whole[:-8])
    code, figures, _, stderr = run_measure("wake", tmp_path)
    assert code != 0 and not figures
    assert "cannot measure" in stderr


def test_live_phase_rise_is_skipped_with_after(tmp_path):
    """A first rise of VDDL to 1.2 V for a live phase crosses 0.5 V at 8.33 ns; --after 90n starts at the ramp's crossing."""
    vddl = pwl(TIME, [(0, 0), (20e-9, 1.2), (60e-9, 1.2), (80e-9, 0), (100e-9, 0), (1100e-9, 0.6), (TIME[-1], 0.6)])
    code, figures, _, _ = measure(tmp_path, bank(release=1200e-9, vddl=vddl))
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(1200 - 20 * 0.5 / 1.2, abs=0.01)
    code, figures, stdout, _ = run_measure("wake", tmp_path, "--after", "90n")
    assert code == 0
    assert figures["wake_ns"] == pytest.approx(1200 - CROSSING_NS, abs=1e-3)


def test_live_phase_report_and_check(tmp_path):
    """Lanes 0-3 end high and 4-5 low, each latch ending the live phase at 50 ns in the opposite state."""
    vectors = bank(release=1200e-9)
    vectors["iso"] = pwl(TIME, [(0, 0), (50e-9, 0), (50.2e-9, VDDH), (1200e-9, VDDH), (1200.2e-9, 0), (TIME[-1], 0)])
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    code, figures, stdout, _ = run_measure("wake", tmp_path, "--live-before", "100n", "--opposite", "0-5")
    assert code == 0
    assert "live: lane 0 out0 at 0.0000 V (low), input high" in stdout
    assert figures["wake_ns"] == pytest.approx(1200 - CROSSING_NS, abs=1e-3)

    # Fail when a steady lane starts in its final state
    vectors["out2"] = VDDH * square([], True)
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    code, figures, _, stderr = run_measure("wake", tmp_path, "--live-before", "100n", "--opposite", "0-5")
    assert code != 0 and not figures
    assert "lanes 2 in the state" in stderr
