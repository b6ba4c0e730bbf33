"""Output levels: the pattern and isolation figures."""

import numpy as np
import pytest

from test_measure_raw import pwl, run_measure, write_raw

STEP = 0.05e-9
TIME = np.arange(0, 400e-9 + STEP / 2, STEP)
SLOPE = 0.2e-9
DELAY = 2e-9
VDDL, VDDH = 0.6, 1.2


def input_edges(lane):
    return [10e-9 + lane * 1e-9 + 20e-9 * k for k in range(19)]


def trace(edges, delay=0.0, low=0.0, high=VDDH, sag=0.0):
    """A signal that starts low and toggles at each edge, whose high level sags before each falling edge."""
    points, level = [(0.0, low)], False
    for k, edge in enumerate(edges):
        when = edge + delay
        points += [(when - SLOPE / 2, high - sag if level else low), (when + SLOPE / 2, low if level else high)]
        level = not level
        if level and sag and k + 1 < len(edges):
            points.append((edges[k + 1] - 1e-9, high - sag))
    points.append((TIME[-1], high if level else low))
    return pwl(TIME, points)


def bank(outputs=None, inputs=None, vddh=None, iso=None):
    """Vectors of a bank whose outputs follow their inputs, with some replaced, and ISO held high unless given."""
    vectors = {"vddl": np.full_like(TIME, VDDL), "vddh": np.full_like(TIME, VDDH) if vddh is None else vddh}
    vectors["iso"] = np.full_like(TIME, VDDH) if iso is None else iso
    for lane in range(8):
        vectors[f"in{lane}"] = trace(input_edges(lane), high=VDDL)
    for lane in range(8):
        vectors[f"out{lane}"] = trace(input_edges(lane), DELAY)
    for lane, signal in (inputs or {}).items():
        vectors[f"in{lane}"] = signal
    for lane, signal in (outputs or {}).items():
        vectors[f"out{lane}"] = signal
    return vectors


def test_pattern_clean_bank_is_exact(tmp_path):
    write_raw(tmp_path / "waves.raw", TIME, bank())
    code, figures, _, _ = run_measure("levels", tmp_path, "pattern")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vddh", [1.2, 1.32])
def test_pattern_known_sag(tmp_path, vddh):
    """A high level that sags by 10 % of VDDH just before each falling edge is 10 % (20 % of VDDL, 5 % at mid-phase)."""
    outputs = {lane: trace(input_edges(lane), DELAY, high=vddh) for lane in range(8)}
    outputs[3] = trace(input_edges(3), DELAY, high=vddh, sag=0.1 * vddh)
    write_raw(tmp_path / "waves.raw", TIME, bank(outputs, vddh=np.full_like(TIME, vddh)))
    code, figures, stdout, _ = run_measure("levels", tmp_path, "pattern")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(10.0, abs=0.01)
    assert "worst: lane 3 " in stdout


@pytest.mark.parametrize("high_lane, low_lane", [(1, 6), (6, 1)])
def test_pattern_worst_lane_in_either_order(tmp_path, high_lane, low_lane):
    """A high level 7 % short on one lane and a low level 5 % up on another give 7 %, whichever lane is which."""
    outputs = {high_lane: trace(input_edges(high_lane), DELAY, sag=0.084), low_lane: trace(input_edges(low_lane), DELAY, low=0.06)}
    write_raw(tmp_path / "waves.raw", TIME, bank(outputs))
    code, figures, stdout, _ = run_measure("levels", tmp_path, "pattern")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(7.0, abs=0.01)
    assert f"worst: lane {high_lane} " in stdout


def test_pattern_inverted_output(tmp_path):
    inverted = trace(input_edges(5), DELAY, low=VDDH, high=0.0)
    write_raw(tmp_path / "waves.raw", TIME, bank({5: inverted}))
    code, figures, _, _ = run_measure("levels", tmp_path, "pattern")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(100.0, abs=0.01)


def test_pattern_end_of_run_sample(tmp_path):
    """An output that misses the last input edge is caught by the sample at the end of the run."""
    write_raw(tmp_path / "waves.raw", TIME, bank({0: trace(input_edges(0)[:-1], DELAY)}))
    code, figures, stdout, _ = run_measure("levels", tmp_path, "pattern")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(100.0, abs=0.01)
    assert "at 400.000 ns" in stdout


def test_pattern_start_excludes_early_samples(tmp_path):
    early = np.where(TIME < 100e-9, 0.6, trace(input_edges(2), DELAY))
    write_raw(tmp_path / "waves.raw", TIME, bank({2: early}))
    code, figures, _, _ = run_measure("levels", tmp_path, "pattern")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(50.0, abs=0.01)
    code, figures, _, _ = run_measure("levels", tmp_path, "pattern", "--start", "100n")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pattern_too_few_samples_fails(tmp_path):
    edges = input_edges(4)[:2]
    write_raw(tmp_path / "waves.raw", TIME, bank({4: trace(edges, DELAY)}, {4: trace(edges, high=VDDL)}))
    code, figures, _, stderr = run_measure("levels", tmp_path, "pattern")
    assert code != 0 and not figures
    assert "lane 4 has 2 input edges" in stderr


@pytest.mark.parametrize("mode", ["pattern", "isolation"])
@pytest.mark.parametrize("damage", ["missing vector", "empty", "truncated"])
def test_damaged_input_fails(tmp_path, mode, damage):
    vectors = bank()
    if damage == "missing vector":
        del vectors["out5"]
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    whole = (tmp_path / "waves.raw").read_bytes()
    if damage == "empty":
        (tmp_path / "waves.raw").write_bytes(b"")
    elif damage == "truncated":
        (tmp_path / "waves.raw").write_bytes(whole[: len(whole) // 2])
    code, figures, _, stderr = run_measure("levels", tmp_path, mode)
    assert code != 0 and not figures
    assert "cannot measure" in stderr


def pulse(when, height):
    return pwl(TIME, [(0, 0), (when - 1e-9, 0), (when, height), (when + 1e-9, 0), (TIME[-1], 0)])


@pytest.mark.parametrize("heights, worst_lane", [((0.12, -0.06), 2), ((0.06, -0.12), 5)])
def test_isolation_worst_lane_in_either_order(tmp_path, heights, worst_lane):
    """The largest excursion, of either sign, over the final VDDH (1.2 V, not the 1.0 V at the start)."""
    outputs = {lane: np.zeros_like(TIME) for lane in range(8)}
    outputs[2], outputs[5] = pulse(200e-9, heights[0]), pulse(300e-9, heights[1])
    vddh = pwl(TIME, [(0, 1.0), (100e-9, 1.2), (TIME[-1], 1.2)])
    write_raw(tmp_path / "waves.raw", TIME, bank(outputs, vddh=vddh))
    code, figures, stdout, _ = run_measure("levels", tmp_path, "isolation")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(10.0, abs=1e-6)
    assert f"worst: lane {worst_lane}," in stdout


def test_isolation_start_excludes_early_excursion(tmp_path):
    outputs = {lane: np.zeros_like(TIME) for lane in range(8)}
    outputs[0], outputs[7] = pulse(20e-9, 0.6), pulse(250e-9, 0.03)
    write_raw(tmp_path / "waves.raw", TIME, bank(outputs))
    code, figures, _, _ = run_measure("levels", tmp_path, "isolation")
    assert figures["worst_pct"] == pytest.approx(50.0, abs=1e-6)
    code, figures, _, _ = run_measure("levels", tmp_path, "isolation", "--start", "50n")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(2.5, abs=1e-6)


def test_pattern_window_stop(tmp_path):
    """A lane that fails only after the stop is not seen, and the last sample is taken at the stop."""
    late = np.where(TIME < 305e-9, trace(input_edges(6), DELAY), 0.6)
    write_raw(tmp_path / "waves.raw", TIME, bank({6: late}))
    code, figures, _, _ = run_measure("levels", tmp_path, "pattern")
    assert figures["worst_pct"] == pytest.approx(50.0, abs=0.01)
    code, figures, stdout, _ = run_measure("levels", tmp_path, "pattern", "--start", "20n", "--stop", "300n")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert "lane 0: 14 samples" in stdout


@pytest.mark.parametrize("mode, window", [("pattern", ("0", "500n")), ("isolation", ("300n", "200n")),
                                          ("isolation", ("50n", "500n"))])
def test_window_outside_the_run_fails(tmp_path, mode, window):
    write_raw(tmp_path / "waves.raw", TIME, bank())
    code, figures, _, stderr = run_measure("levels", tmp_path, mode, "--start", window[0], "--stop", window[1])
    assert code != 0 and not figures
    assert "outside the run" in stderr


def steady(high, level):
    return np.full_like(TIME, level if high else 0.0)


def released_bank(release_ns, rises):
    """Inputs held high on even lanes and low on odd ones, ISO falling at release_ns, outputs rising where given."""
    iso = pwl(TIME, [(0, VDDH), (release_ns * 1e-9, VDDH), (release_ns * 1e-9 + 0.2e-9, 0), (TIME[-1], 0)])
    inputs = {lane: steady(lane % 2 == 0, VDDL) for lane in range(8)}
    outputs = {lane: np.zeros_like(TIME) for lane in range(8)}
    for lane, (when_ns, height) in rises.items():
        outputs[lane] = pwl(TIME, [(0, 0), (when_ns * 1e-9, 0), (when_ns * 1e-9 + 1e-9, height), (TIME[-1], height)])
    return bank(outputs, inputs, iso=iso)


def test_isolation_high_input_is_measured_to_the_release(tmp_path):
    """Lane 2's input is high, so its rise 2 ns after release is function; lane 3's is low, so its rise counts."""
    write_raw(tmp_path / "waves.raw", TIME, released_bank(200, {2: (202, VDDH), 3: (300, 0.3)}))
    code, figures, stdout, _ = run_measure("levels", tmp_path, "isolation", "--start", "50n")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(25.0, abs=1e-6)
    assert "worst: lane 3," in stdout


@pytest.mark.parametrize("rise_ns, percent", [(150, 100.0), (250, 0.0)])
def test_isolation_high_input_before_and_after_the_release(tmp_path, rise_ns, percent):
    write_raw(tmp_path / "waves.raw", TIME, released_bank(200, {4: (rise_ns, VDDH)}))
    code, figures, _, _ = run_measure("levels", tmp_path, "isolation", "--start", "50n")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(percent, abs=1e-6)


def live_bank(flipped=()):
    """Outputs high or low in a live phase that ends as ISO rises at 100 ns, opposite to the final inputs unless flipped."""
    iso = pwl(TIME, [(0, 0), (100e-9, 0), (100.2e-9, VDDH), (TIME[-1], VDDH)])
    inputs = {lane: steady(lane % 2 == 0, VDDL) for lane in range(8)}
    outputs = {}
    for lane in range(8):
        live_high = (lane % 2 == 1) != (lane in flipped)
        outputs[lane] = pwl(TIME, [(0, VDDH if live_high else 0), (105e-9, VDDH if live_high else 0), (106e-9, 0), (TIME[-1], 0)])
    return bank(outputs, inputs, iso=iso)


def test_live_phase_reported_and_opposite(tmp_path):
    write_raw(tmp_path / "waves.raw", TIME, live_bank())
    code, figures, stdout, _ = run_measure("levels", tmp_path, "isolation", "--start", "150n", "--live-before", "150n", "--opposite", "0-7")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert "live: lane 1 out1 at 1.2000 V (high), input low" in stdout
    assert "live: lane 4 out4 at 0.0000 V (low), input high" in stdout


def test_live_phase_in_the_final_state_fails(tmp_path):
    write_raw(tmp_path / "waves.raw", TIME, live_bank(flipped=(5,)))
    code, figures, _, stderr = run_measure("levels", tmp_path, "isolation", "--live-before", "150n", "--opposite", "0,1,2,3,4,5")
    assert code != 0 and not figures
    assert "lanes 5 in the state" in stderr
    code, figures, _, _ = run_measure("levels", tmp_path, "isolation", "--live-before", "150n", "--opposite", "0-4")
    assert code == 0


def test_live_phase_without_isolation_fails(tmp_path):
    write_raw(tmp_path / "waves.raw", TIME, live_bank())
    code, figures, _, stderr = run_measure("levels", tmp_path, "isolation", "--live-before", "90n")
    assert code != 0 and not figures
    assert "ISO never rises before 90 ns" in stderr


def test_live_phase_with_vddl_off_reads_inputs_low(tmp_path):
    vectors = live_bank()
    vectors["vddl"] = pwl(TIME, [(0, VDDL), (200e-9, VDDL), (250e-9, 0), (TIME[-1], 0)])
    for lane in range(8):
        vectors[f"in{lane}"] = pwl(TIME, [(0, VDDL), (200e-9, VDDL), (250e-9, 0.02), (TIME[-1], 0.02)])
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    code, _, stdout, stderr = run_measure("levels", tmp_path, "isolation", "--start", "150n", "--live-before", "150n", "--opposite", "1,3,5,7")
    assert code == 0, stderr
    assert "live: lane 1 out1 at 1.2000 V (high), input low" in stdout
    code, _, _, stderr = run_measure("levels", tmp_path, "isolation", "--start", "150n", "--live-before", "150n", "--opposite", "0")
    assert code != 0 and "lanes 0 in the state" in stderr


def test_live_phase_samples_before_the_clamp(tmp_path):
    vectors = live_bank()
    for lane in range(8):
        level = VDDH if lane % 2 == 1 else 0.0
        vectors[f"out{lane}"] = pwl(TIME, [(0, level), (99e-9, level), (100.1e-9, 0), (TIME[-1], 0)])
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    code, _, stdout, stderr = run_measure("levels", tmp_path, "isolation", "--start", "150n", "--live-before", "150n", "--opposite", "0-7")
    assert code == 0, stderr
    assert "live: lane 3 out3 at 1.2000 V (high), input low" in stdout


def test_isolation_window_stop(tmp_path):
    """An excursion after the stop is not seen; one before it is, and the figure takes the given name."""
    outputs = {lane: np.zeros_like(TIME) for lane in range(8)}
    outputs[1], outputs[6] = pulse(150e-9, 0.3), pulse(350e-9, 0.6)
    write_raw(tmp_path / "waves.raw", TIME, bank(outputs))
    code, figures, _, _ = run_measure("levels", tmp_path, "isolation", "--start", "50n")
    assert figures["worst_pct"] == pytest.approx(50.0, abs=1e-6)
    code, figures, stdout, _ = run_measure("levels", tmp_path, "isolation", "--start", "50n", "--stop", "300n",
                                           "--figure", "release_pct")
    assert code == 0
    assert figures == {"release_pct": pytest.approx(25.0, abs=1e-6)}
    assert "worst: lane 1," in stdout


def test_isolation_window_stop_reads_the_inputs_there(tmp_path):
    """Lane 2's input is high at the stop and low at the end, so its rise after the release is function there."""
    vectors = released_bank(200, {2: (202, VDDH)})
    vectors["in2"] = np.where(TIME < 350e-9, VDDL, 0.0)
    write_raw(tmp_path / "waves.raw", TIME, vectors)
    code, figures, _, _ = run_measure("levels", tmp_path, "isolation", "--start", "50n")
    assert figures["worst_pct"] == pytest.approx(100.0, abs=1e-6)
    code, figures, _, _ = run_measure("levels", tmp_path, "isolation", "--start", "50n", "--stop", "300n")
    assert code == 0
    assert figures["worst_pct"] == pytest.approx(0.0, abs=1e-9)


def test_garbled_figure_name_fails(tmp_path):
    write_raw(tmp_path / "waves.raw", TIME, bank())
    code, figures, _, stderr = run_measure("levels", tmp_path, "isolation", "--figure", "release pct")
    assert code != 0 and not figures
    assert "not a figure name" in stderr
