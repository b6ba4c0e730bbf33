"""Output levels of the bank."""

import argparse

import numpy as np

from measure.common import MeasureError, crossings, figure, main, number, report, run_folder, say
from measure.raw import load_waves

LANES = 8
MINIMUM_SAMPLES = 3
BANK = [f"in{lane}" for lane in range(LANES)] + [f"out{lane}" for lane in range(LANES)] + ["vddl", "vddh"]


def pattern(plot, start):
    """Worst distance of a settled output from the rail that its input asks for, in % of VDDH."""
    time, vectors = plot.time, plot.named(BANK)
    vddl, vddh = vectors["vddl"], vectors["vddh"]
    worst = None

    for lane in range(LANES):
        signal_in, signal_out = vectors[f"in{lane}"], vectors[f"out{lane}"]

        # Find the input edges after the start
        edges, rising = crossings(time, signal_in, vddl / 2)
        keep = edges >= start
        edges, rising = edges[keep], rising[keep]

        # Sample just before each next edge and at the end
        if len(edges) < MINIMUM_SAMPLES:
            raise MeasureError(f"lane {lane} has {len(edges)} input edges after {start * 1e9:g} ns, and needs {MINIMUM_SAMPLES}")
        ends = np.searchsorted(time, edges[1:], side="left") - 1
        samples = np.append(ends, len(time) - 1)
        if np.min(vddh[samples]) < 0.1:
            raise MeasureError(f"VDDH is below 0.1 V at a sample of lane {lane}, so no percentage of it can be given")

        # Compare with the rail
        rail = np.where(rising, vddh[samples], 0.0)
        error = np.abs(signal_out[samples] - rail) / vddh[samples] * 100
        k = int(np.argmax(error))
        say(f"lane {lane}: {len(samples)} samples, worst {error[k]:.3f} % at {time[samples[k]] * 1e9:.3f} ns")
        if worst is None or error[k] > worst[0]:
            level = "high" if rising[k] else "low"
            worst = (error[k], lane, time[samples[k]], signal_out[samples[k]], rail[k], level)

    error, lane, when, value, rail, level = worst
    report(f"worst: lane {lane} at {when * 1e9:.3f} ns, out{lane} at {value:.4f} V against {rail:.4f} V (input {level})")
    return error


def isolation(plot, start):
    """Largest |v(out)| after the start, in % of the final VDDH."""
    time, vectors = plot.time, plot.named([f"out{lane}" for lane in range(LANES)] + ["vddh"])
    vddh = vectors["vddh"][-1]
    if vddh < 0.1:
        raise MeasureError(f"VDDH ends at {vddh:.4f} V, so no percentage of it can be given")
    if start > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:g} ns, before the start at {start * 1e9:g} ns")
    keep = time >= start
    worst = None

    for lane in range(LANES):
        signal_out = vectors[f"out{lane}"]

        # Take the window from the start, with the value at the start itself
        window, times = np.abs(signal_out[keep]), time[keep]
        at_start = abs(float(np.interp(start, time, signal_out)))
        k = int(np.argmax(window))
        peak, when = (window[k], times[k]) if window[k] >= at_start else (at_start, start)
        say(f"lane {lane}: largest |out{lane}| {peak:.4f} V at {when * 1e9:.3f} ns")
        if worst is None or peak > worst[0]:
            worst = (peak, lane, when)

    peak, lane, when = worst
    report(f"worst: lane {lane}, |out{lane}| {peak:.4f} V at {when * 1e9:.3f} ns, VDDH {vddh:.4f} V")
    return peak / vddh * 100


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.levels", description="Output levels of the Guelift bank.")
    parser.add_argument("mode", choices=["pattern", "isolation"])
    parser.add_argument("--start", type=number, default=0.0, help="time from which to measure, in seconds (default 0)")
    options = parser.parse_args(arguments)

    plot = load_waves(run_folder())
    measurement = pattern if options.mode == "pattern" else isolation
    figure("worst_pct", measurement(plot, options.start))


if __name__ == "__main__":
    main(run)
