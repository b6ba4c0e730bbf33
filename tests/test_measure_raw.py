"""Raw file reader and the test writer of raw files."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import raw  # noqa: E402
from measure.common import MeasureError  # noqa: E402


def write_raw(path, time, vectors, bare=False, ascii=False):
    """Write one real transient plot as ngspice does, naming voltages v(node) unless bare."""
    names = [name if bare else f"v({name})" for name in vectors]
    header = [
        "Title: * measure test",
        "Date: Sat Dec 19 00:00:00  2026",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
        *(f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names, 1)),
    ]
    data = np.column_stack([time, *vectors.values()]).astype("<f8")
    if ascii:
        rows = []
        for k, row in enumerate(data):
            rows.append(f" {k}\t{row[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in row[1:]) + "\n")
        Path(path).write_text("\n".join(header) + "\nValues:\n" + "".join(rows))
    else:
        Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data.tobytes())


def pwl(time, points):
    """A piecewise-linear signal through (time, value) points."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def run_measure(module, folder, *arguments):
    """Run a measurement as signoff does, and return its exit code, figures and output."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    done = subprocess.run([sys.executable, "-m", f"measure.{module}", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = float(value)
    print(f"{' '.join(['measure.' + module, *arguments])}: exit {done.returncode}, {figures}")
    print(done.stdout + done.stderr)
    return done.returncode, figures, done.stdout, done.stderr


def test_binary_and_ascii_read_the_same(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    vectors = {"in": np.sin(time * 1e9), "xdut.x1.node": np.cos(time * 1e9)}
    write_raw(tmp_path / "binary.raw", time, vectors)
    write_raw(tmp_path / "ascii.raw", time, vectors, bare=True, ascii=True)

    # Read both and compare with what was written
    for name in ("binary.raw", "ascii.raw"):
        plot = raw.read(tmp_path / name)
        assert plot.points == 101
        assert np.allclose(plot.time, time, rtol=1e-14, atol=0)
        assert np.allclose(plot.voltage("in"), vectors["in"], rtol=1e-14, atol=1e-300)
        assert np.allclose(plot.voltage("XDUT.X1.NODE"), vectors["xdut.x1.node"], rtol=1e-14, atol=1e-300)
        assert np.allclose(plot.voltages(["in", "v(xdut.x1.node)"])[1], vectors["xdut.x1.node"], rtol=1e-14, atol=1e-300)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "waves.raw", time, {"in": time})
    with pytest.raises(MeasureError, match="no vector out"):
        raw.read(tmp_path / "waves.raw").voltage("out")


@pytest.mark.parametrize("damage", ["empty", "truncated", "header", "absent", "ascii_truncated"])
def test_damaged_file_fails(tmp_path, damage):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "waves.raw"
    write_raw(path, time, {"in": time, "out": time}, ascii=damage == "ascii_truncated")
    whole = path.read_bytes()

    # Damage the file
    if damage == "empty":
        path.write_bytes(b"")
    elif damage in ("truncated", "ascii_truncated"):
        path.write_bytes(whole[: len(whole) - 40])
    elif damage == "header":
        path.write_bytes(b"garbage\n" + whole)
    else:
        path.unlink()

    with pytest.raises(MeasureError):
        raw.read(path)


def test_two_transient_plots_fail(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "one.raw", time, {"in": time})
    one = (tmp_path / "one.raw").read_bytes()
    (tmp_path / "two.raw").write_bytes(one + one)
    with pytest.raises(MeasureError, match="exactly one transient plot"):
        raw.read(tmp_path / "two.raw")


def test_real_ngspice_files(tmp_path):
    """A resistor-capacitor step run by ngspice, in binary and ASCII, against its exact answer."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the reader cannot be checked against it")
    shutil.copy(CASES / "measure_rc.sp", tmp_path / "rc.sp")
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    # Check the step response in both formats
    for name in ("waves.raw", "ascii.raw"):
        plot = raw.read(tmp_path / name)
        assert plot.names[1].lower() in ("v(in)", "in")
        expected = np.where(plot.time > 1e-9, 1 - np.exp(-(plot.time - 1e-9) / 1e-9), 0.0)
        error = np.max(np.abs(plot.voltage("out") - expected)[plot.time > 1.1e-9])
        print(f"{name}: {plot.points} points, largest error {error * 1e3:.3f} mV")
        assert error < 5e-3
        assert plot.voltage("x1.mid")[-1] == pytest.approx(plot.voltage("out")[-1], abs=1e-3)
