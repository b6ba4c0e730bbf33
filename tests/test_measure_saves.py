"""Save list of the MOS terminals, written into a copy of the deck."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from test_measure_raw import CASES, ROOT, run_measure

from measure import raw


def run_saves(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    done = subprocess.run([sys.executable, "-m", "measure.saves", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    return done


def kit_folder(tmp_path):
    shutil.copy(CASES / "measure_stress_kit.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "measure_stress_kit_cells.spice", tmp_path / "cells.spice")
    return tmp_path


def test_kit_case_saves(tmp_path):
    """Two inverters, one of the kit's: the four terminal nodes and the extra vector, before .end, control kept."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is needed for the kit's standard cells")
    folder = kit_folder(tmp_path)
    done = run_saves(folder, "run.sp", "saved.sp", "--also", "i(vdd)")
    assert done.returncode == 0
    assert "4 MOS devices on 4 nodes" in done.stdout
    text = (folder / "saved.sp").read_text()
    assert ".save v(in) v(out) v(vdd) v(xtop.middle) i(vdd)\n.end" in text
    assert text.index("write waves.raw") < text.index(".save")
    assert text.startswith((CASES / "measure_stress_kit.sp").read_text().splitlines()[0])


def test_saved_copy_runs_and_measures(tmp_path):
    """ngspice writes exactly the saved vectors, and the stress measurement reads them with the original deck."""
    root = os.environ.get("PDK_ROOT")
    if shutil.which("ngspice") is None or not root:
        pytest.fail("ngspice and PDK_ROOT are needed to run the saved copy")
    folder = kit_folder(tmp_path)
    assert run_saves(folder, "run.sp", "saved.sp").returncode == 0
    shutil.copy(f"{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "saved.sp"], cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2"),
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and "binary raw file" in done.stdout, done.stdout + done.stderr
    plot = raw.read(folder / "waves.raw")
    assert sorted(plot.names) == ["time", "v(in)", "v(out)", "v(vdd)", "v(xtop.middle)"]

    # Measure with the original deck
    code, figures, stdout, _ = run_measure("stress", folder)
    assert code == 0
    assert 1.19 < figures["peak_v"] < 1.3


@pytest.mark.parametrize("damage, message", [
    ("no end", "no .end card"),
    ("no mos", "hold no MOS device"),
    ("missing include", "does not exist"),
])
def test_bad_deck_fails(tmp_path, damage, message):
    folder = kit_folder(tmp_path)
    deck = (folder / "run.sp").read_text()
    if damage == "no end":
        deck = re.sub(r"\n\.end\s*$", "\n", deck)
    elif damage == "no mos":
        (folder / "cells.spice").write_text(".subckt pair a y vdd vss\nr1 a y 1k\n.ends\n")
    else:
        deck = deck.replace("cells.spice", "missing.spice")
    (folder / "run.sp").write_text(deck)
    done = run_saves(folder, "run.sp", "saved.sp")
    assert done.returncode != 0
    assert "cannot measure" in done.stderr and message in done.stderr
    assert not (folder / "saved.sp").exists()
