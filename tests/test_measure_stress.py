"""Device stress over every MOS terminal pair of a flattened netlist."""

import os
import shutil
import subprocess

import numpy as np
import pytest

from test_measure_raw import CASES, pwl, run_measure, write_raw

from measure import netlist
from measure.stress import longest_above

STEP = 0.01e-9
TIME = np.arange(0, 100e-9 + STEP / 2, STEP)

RUN = """* stress measurement test bench
.lib /nowhere/cornerMOSlv.lib mos_tt
.param vddl=0.5
.option reltol=1e-4
.title the bank's stress test
.include cells.spice
vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0
+ 2n 1.2)
xtop a b vdd 0 pair params: scale=1
.control
set num_threads=1
tran 10p 100n
write waves.raw
.endc
.end
"""

CELLS = """* The cells of the stress test
.subckt pair in out vdd vss
* inner node mid joins the two halves
x1 in mid vdd vss half
x2 mid out vdd vss half w=2u
xc1 mid vss cap_cmim w=5u l=5u
xr1 out vss vss rhigh w=0.5u l=5u
.ends pair

.subckt half a y vdd vss w=1u
xn y a vss vss sg13_lv_nmos w={w}
+ l=0.13u
xp y a vdd vdd sg13_lv_pmos w={2*w} l=0.13u $ the pull-up
r1 y vss 1meg
c1 y vss 1f ; wire
aprobe y dmodel
.ends

.subckt unused p q
r2 p q 1k
.ends

.lib extra
this section is never read
.endl
"""

DEVICES = ["xtop.x1.xn", "xtop.x1.xp", "xtop.x2.xn", "xtop.x2.xp"]


def bump(start, height, hold, base=0.0, ramp=1e-9):
    """A trapezoid from base to height and back."""
    return [(start, base), (start + ramp, height), (start + ramp + hold, height), (start + 2 * ramp + hold, base)]


def node(base, *bumps):
    points = [(0.0, base)] + [point for shape in bumps for point in shape] + [(TIME[-1], base)]
    return pwl(TIME, points)


def folder_with(tmp_path, vectors, cells=CELLS, run=RUN, bare=False):
    (tmp_path / "run.sp").write_text(run)
    (tmp_path / "cells.spice").write_text(cells)
    write_raw(tmp_path / "waves.raw", TIME, vectors, bare=bare)
    return tmp_path


def quiet(**changes):
    """Steady nodes with no pair above 1.2 V: gate a low, inner node high, output high."""
    vectors = {"a": node(0.0), "xtop.mid": node(1.2), "b": node(1.2), "vdd": node(1.2), "vin#branch": node(0.0)}
    vectors.update(changes)
    return vectors


def test_two_level_hierarchy_with_port_mapping(tmp_path):
    """The output of half x2 is the port out of pair, so it is the top node b: 1.40 V there is ds of xtop.x2.xn."""
    folder = folder_with(tmp_path, quiet(b=node(1.2, bump(12e-9, 1.40, 0.0, base=1.2))), bare=True)
    code, figures, stdout, _ = run_measure("stress", folder)
    assert code == 0
    assert "4 MOS devices on 4 nodes" in stdout
    assert figures["peak_v"] == pytest.approx(1.40, abs=1e-9)
    assert "worst: xtop.x2.xn ds 1.4000 V at 13.000 ns" in stdout
    assert figures["over_1v32_ns"] == pytest.approx(2 * (1.40 - 1.321) / 0.2, abs=1e-6)


@pytest.mark.parametrize("gate, output, worst", [(1.38, 1.42, "xtop.x2.xn ds 1.4200 V at 41.000 ns"),
                                                 (1.42, 1.38, "xtop.x1.xn gs 1.4200 V at 21.000 ns")])
def test_worst_device_in_either_order(tmp_path, gate, output, worst):
    vectors = quiet(a=node(0.0, bump(20e-9, gate, 0.0)), b=node(1.2, bump(40e-9, output, 0.0, base=1.2)))
    code, figures, stdout, _ = run_measure("stress", folder_with(tmp_path, vectors))
    assert code == 0
    assert figures["peak_v"] == pytest.approx(1.42, abs=1e-9)
    assert f"worst: {worst}" in stdout


def test_negative_difference_counts(tmp_path):
    """A gate 0.25 V below ground under a drain at 1.2 V is 1.45 V between gate and drain."""
    code, figures, stdout, _ = run_measure("stress", folder_with(tmp_path, quiet(a=node(0.0, bump(30e-9, -0.25, 0.0)))))
    assert code == 0
    assert figures["peak_v"] == pytest.approx(1.45, abs=1e-9)
    assert "worst: xtop.x1.xn gd 1.4500 V at 31.000 ns" in stdout


@pytest.mark.parametrize("holds", [(0.5e-9, 2.0e-9), (2.0e-9, 0.5e-9)])
def test_longest_of_two_intervals(tmp_path, holds):
    """Two excursions to 1.4 V with 1 ns ramps stay above 1.321 V for hold + 0.79 ns each: 1.29 and 2.79 ns."""
    output = node(1.2, bump(20e-9, 1.4, holds[0], base=1.2), bump(50e-9, 1.4, holds[1], base=1.2))
    code, figures, stdout, _ = run_measure("stress", folder_with(tmp_path, quiet(b=output)))
    assert code == 0
    assert figures["over_1v32_ns"] == pytest.approx(2.79, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.4, abs=1e-9)
    assert "longest: xtop.x2.xn ds" in stdout


def test_nothing_above_the_limit(tmp_path):
    code, figures, stdout, _ = run_measure("stress", folder_with(tmp_path, quiet()))
    assert code == 0
    assert figures["over_1v32_ns"] == 0.0
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-9)


def test_missing_terminal_fails(tmp_path):
    vectors = quiet()
    del vectors["xtop.mid"]
    code, figures, _, stderr = run_measure("stress", folder_with(tmp_path, vectors))
    assert code != 0 and not figures
    assert "xtop.mid" in stderr


@pytest.mark.parametrize("line, message", [
    ("r9 y", "too few words"),
    ("#9 y vss", "cannot parse"),
    ("x9 y vss nosuch", "not defined"),
    ("x9 y half", "has 4 ports"),
    ("x9 y vss vss sg13_lv_nmos", "not d g s b"),
    ("r9 y vss {1k", "unclosed"),
])
def test_unparsed_line_fails(tmp_path, line, message):
    cells = CELLS.replace("aprobe y dmodel", f"aprobe y dmodel\n{line}")
    code, figures, _, stderr = run_measure("stress", folder_with(tmp_path, quiet(), cells=cells))
    assert code != 0 and not figures
    assert message in stderr


def test_netlist_without_mos_fails(tmp_path):
    cells = ".subckt pair in out vdd vss\nr1 in out 1k\nxc1 out vss cap_cmim w=5u l=5u\n.ends\n"
    code, figures, _, stderr = run_measure("stress", folder_with(tmp_path, quiet(), cells=cells))
    assert code != 0 and not figures
    assert "no MOS device" in stderr


@pytest.mark.parametrize("damage", ["no cells.spice", "no run.sp", "empty raw", "truncated raw"])
def test_missing_input_fails(tmp_path, damage):
    folder = folder_with(tmp_path, quiet())
    raw = folder / "waves.raw"
    if damage == "no cells.spice":
        (folder / "cells.spice").unlink()
    elif damage == "no run.sp":
        (folder / "run.sp").unlink()
    elif damage == "empty raw":
        raw.write_bytes(b"")
    else:
        raw.write_bytes(raw.read_bytes()[:-1000])
    code, figures, _, stderr = run_measure("stress", folder)
    assert code != 0 and not figures
    assert "cannot measure" in stderr


def test_real_kit_run(tmp_path):
    """Kit devices and a kit standard cell run by ngspice: names as ngspice writes them, and no pair above the 1.2 V supply."""
    root = os.environ.get("PDK_ROOT")
    if shutil.which("ngspice") is None or not root:
        pytest.fail("ngspice and PDK_ROOT are needed to check the stress measurement against a real run")
    shutil.copy(CASES / "measure_stress_kit.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "measure_stress_kit_cells.spice", tmp_path / "cells.spice")
    shutil.copy(f"{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and "binary raw file" in done.stdout, done.stdout + done.stderr

    # Measure the run
    code, figures, stdout, _ = run_measure("stress", tmp_path)
    assert code == 0
    assert "4 MOS devices" in stdout
    assert 1.19 < figures["peak_v"] < 1.3
    assert figures["over_1v32_ns"] == 0.0


def test_intervals_open_at_either_end_of_the_run():
    """An excursion already present at the start, and a negative one still present at the end, end at the run's ends."""
    time = np.linspace(0, 10e-9, 1001)
    voltage = pwl(time, [(0, 1.4), (1e-9, 1.4), (2e-9, 1.2), (7e-9, 1.2), (8e-9, -1.5), (10e-9, -1.5)])
    length, begin = longest_above(time, voltage, 1.321)
    assert begin == pytest.approx(8e-9 - (1.5 - 1.321) / 2.7 * 1e-9, abs=1e-15)
    assert length == pytest.approx(10e-9 - begin, abs=1e-15)
    length, begin = longest_above(time[:300], voltage[:300], 1.321)
    assert (length, begin) == (pytest.approx(1e-9 + (1.4 - 1.321) / 0.2 * 1e-9, abs=1e-15), 0.0)

    # Keep a longer positive excursion over a later, shorter negative one
    voltage = pwl(time, [(0, 1.5), (3e-9, 1.5), (3.5e-9, 1.2), (8e-9, 1.2), (8.5e-9, -1.5), (9e-9, -1.5), (9.5e-9, 0), (10e-9, 0)])
    length, begin = longest_above(time, voltage, 1.321)
    assert (length, begin) == (pytest.approx(3e-9 + (1.5 - 1.321) / 0.3 * 0.5e-9, abs=1e-15), 0.0)


def test_globals_elements_and_nested_includes(tmp_path):
    """A global node keeps its name inside a subcircuit, an M element is a MOS, and includes resolve beside their file."""
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "inner.spice").write_text(".subckt leaf a\nmx a vbias vss! sub nfet w=1u\n.ends\n")
    (tmp_path / "cells.spice").write_text(".global vbias\n.include lib/inner.spice\n.params size=80u\n")
    (tmp_path / "run.sp").write_text("Title line that is not a comment\n.include cells.spice\nxa top leaf\n.end\nx9 junk\n")
    devices = netlist.mos_devices(netlist.read(tmp_path / "run.sp"))
    assert [(device.name, device.nodes) for device in devices] == [("xa.mx", ("top", "vbias", "xa.vss!", "xa.sub"))]


def bank_vectors(lag_lane=None):
    """Eight inputs toggling every 10 ns from 20 ns at VDDL 0.5 V, outputs following 2 ns later, one lane stuck low if asked."""
    edges = [20e-9 + 10e-9 * k for k in range(6)]
    vectors = {"vddl": node(0.5), "vddh": node(1.2)}
    for lane in range(8):
        level_in, level_out, points_in, points_out = 0.0, 0.0, [(0.0, 0.0)], [(0.0, 0.0)]
        for edge in edges:
            points_in += [(edge, level_in), (edge + 0.1e-9, 0.5 - level_in)]
            points_out += [(edge + 2e-9, level_out), (edge + 2.1e-9, 1.2 - level_out)]
            level_in, level_out = 0.5 - level_in, 1.2 - level_out
        vectors[f"in{lane}"] = pwl(TIME, points_in + [(TIME[-1], level_in)])
        vectors[f"out{lane}"] = np.zeros_like(TIME) if lane == lag_lane else pwl(TIME, points_out + [(TIME[-1], level_out)])
    return vectors


@pytest.mark.parametrize("lag_lane, percent", [(None, 0.0), (6, 100.0)])
def test_follow_window(tmp_path, lag_lane, percent):
    """Outputs that follow give 0, and a lane stuck low misses by all of VDDH."""
    code, figures, stdout, _ = run_measure("stress", folder_with(tmp_path, quiet(**bank_vectors(lag_lane))), "--follow", "15n", "85n")
    assert code == 0
    assert figures["follow_pct"] == pytest.approx(percent, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-9)


def test_follow_without_bank_vectors_fails(tmp_path):
    code, figures, _, stderr = run_measure("stress", folder_with(tmp_path, quiet()), "--follow", "15n", "85n")
    assert code != 0 and not figures
    assert "lacks" in stderr
