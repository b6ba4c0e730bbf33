"""Datasheet plot of the lane delay against VDDL.

Reads the model bench's run folders of one signoff run (spec/model/CORNER_vddl_0.6/), takes the lane's delays at
the fit points from command.log and the fitted laws from gl_bank_model_fit.svh, and draws both for each corner.
It needs matplotlib, which the project's tests and benches do not use:

    python3 doc/plot_delay.py build/signoff/guelift/spec/model doc/delay_vddl.png
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:cyan", "fs_hot": "tab:orange"}
POINT = re.compile(r"lane, BOOST (high|low), VDDL ([0-9.]+) V: rise ([0-9.]+) ns, fall ([0-9.]+) ns")
LAW = re.compile(r"localparam real (RISE|FALL)_BOOST_(HIGH|LOW)_(T0|K|VT) = (\S+);")
SPANS = {"high": (0.45, 0.75), "low": (0.65, 1.2)}


def read_corner(folder):
    """The lane's delays at the fit points and the fitted laws of one corner."""
    points = [(state, float(vddl), float(rise), float(fall))
              for state, vddl, rise, fall in POINT.findall((folder / "command.log").read_text())]
    laws = {}
    for edge, state, name, value in LAW.findall((folder / "gl_bank_model_fit.svh").read_text()):
        laws.setdefault((edge.lower(), state.lower()), {})[name] = float(value)
    if len(points) < 8 or len(laws) != 4 or any(len(law) != 3 for law in laws.values()):
        raise SystemExit(f"plot_delay: {folder} lacks its fit points or laws")
    return points, laws


def main(runs, png):
    runs, png = Path(runs), Path(png)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, sharey=True)

    # Draw each corner's points and laws
    for corner in CORNERS:
        folders = sorted(runs.glob(f"{corner}_vddl_*"))
        if len(folders) != 1:
            raise SystemExit(f"plot_delay: expected one model run of {corner} in {runs}, found {len(folders)}")
        points, laws = read_corner(folders[0])
        print(f"plot_delay: {corner}, {len(points)} points from {folders[0]}")
        for axis, edge, column in ((axes[0], "rise", 2), (axes[1], "fall", 3)):
            for state, style in (("high", "-"), ("low", "--")):
                law = laws[(edge, state)]
                vddl = np.linspace(max(SPANS[state][0], law["VT"] + 0.05), SPANS[state][1], 100)
                axis.plot(vddl, law["T0"] + law["K"] / (vddl - law["VT"]) ** 2, style, color=COLOURS[corner],
                          label=corner if state == "high" else None)
                measured = [(point[1], point[column]) for point in points if point[0] == state]
                axis.plot(*zip(*measured), "o", color=COLOURS[corner], markersize=3)

    # Label the panels
    for axis, edge in zip(axes, ("Rising", "Falling")):
        axis.set_title(f"{edge} delay, periodic edges", fontsize=10)
        axis.set_xlabel("VDDL (V)")
        axis.set_yscale("log")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("delay (ns)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_delay: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/plot_delay.py MODEL_RUNS_FOLDER PNG")
    main(*sys.argv[1:])
