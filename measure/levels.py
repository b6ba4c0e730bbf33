"""Output levels of the bank."""

import argparse

import numpy as np

from measure.common import MeasureError, crossings, figure, main, number, report, run_folder, say
from measure.raw import load_waves

LANES = 8
MINIMUM_SAMPLES = 3
LIVE_MARGIN = 5e-9
VDDL_ON = 0.1
BANK = [f"in{lane}" for lane in range(LANES)] + [f"out{lane}" for lane in range(LANES)] + ["vddl", "vddh"]


def pattern(plot, start, stop=None):
    """Worst distance of a settled output from the rail that its input asks for, in % of VDDH, up to stop or the end."""
    time, vectors = plot.time, plot.named(BANK)
    vddl, vddh = vectors["vddl"], vectors["vddh"]
    if stop is not None and not time[0] < stop <= time[-1]:
        raise MeasureError(f"the window ends at {stop * 1e9:g} ns, outside the run from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    if stop is not None and stop <= start:
        raise MeasureError(f"the window ends at {stop * 1e9:g} ns, before it starts at {start * 1e9:g} ns")
    last = len(time) - 1 if stop is None else int(np.searchsorted(time, stop, side="right")) - 1
    worst = None

    for lane in range(LANES):
        signal_in, signal_out = vectors[f"in{lane}"], vectors[f"out{lane}"]

        # Find the input edges after the start
        edges, rising = crossings(time, signal_in, vddl / 2)
        keep = (edges >= start) & (edges < time[last])
        edges, rising = edges[keep], rising[keep]

        # Sample just before each next edge and at the end of the window
        if len(edges) < MINIMUM_SAMPLES:
            raise MeasureError(f"lane {lane} has {len(edges)} input edges from {start * 1e9:g} to {time[last] * 1e9:g} ns, and needs {MINIMUM_SAMPLES}")
        ends = np.searchsorted(time, edges[1:], side="left") - 1
        samples = np.append(ends, last)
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


def live_phase(plot, before, opposite):
    """Each output at the end of the live phase (the last rise of ISO before the given time), checked against the final inputs."""
    time, vectors = plot.time, plot.named(BANK + ["iso"])
    edges, rising = crossings(time, vectors["iso"], vectors["vddh"] / 2)
    ends = edges[rising & (edges < before)]
    if not len(ends):
        raise MeasureError(f"ISO never rises before {before * 1e9:g} ns, so there is no live phase")
    end = ends[-1]
    vddh_end = float(np.interp(end, time, vectors["vddh"]))
    say(f"the live phase ends as ISO rises at {end * 1e9:.3f} ns")

    # Read an input as low where VDDL ends off, because then its level means nothing
    vddl_end = float(vectors["vddl"][-1])

    # Sample the outputs just before ISO rises, because the clamp pulls them low within a gate delay of it
    sample = end - LIVE_MARGIN
    wrong = []
    for lane in range(LANES):
        level = float(np.interp(sample, time, vectors[f"out{lane}"]))
        latch_high = level > vddh_end / 2
        input_high = vddl_end > VDDL_ON and vectors[f"in{lane}"][-1] > vddl_end / 2
        report(f"live: lane {lane} out{lane} at {level:.4f} V ({'high' if latch_high else 'low'}), input {'high' if input_high else 'low'} at the end of the run")
        if lane in opposite and latch_high == input_high:
            wrong.append(lane)
    if wrong:
        raise MeasureError(f"the live phase left lanes {', '.join(map(str, wrong))} in the state of their final input, not the opposite one")


def isolation(plot, start, end=None):
    """Largest |v(out)| from the start to the end, in % of the final VDDH, up to the fall of ISO for lanes whose input
    is high at the end. The end is the end of the run unless given, and the inputs' levels are read there."""
    time, vectors = plot.time, plot.named(BANK + ["iso"])
    vddh = vectors["vddh"][-1]
    if vddh < 0.1:
        raise MeasureError(f"VDDH ends at {vddh:.4f} V, so no percentage of it can be given")
    if start > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:g} ns, before the start at {start * 1e9:g} ns")
    if end is None:
        end = time[-1]
    elif not start < end <= time[-1]:
        raise MeasureError(f"the window {start * 1e9:g} to {end * 1e9:g} ns is empty or outside the run, "
                           f"which ends at {time[-1] * 1e9:g} ns")

    # Find the release of isolation in the window
    edges, rising = crossings(time, vectors["iso"], vectors["vddh"] / 2)
    falls = edges[~rising & (edges > start) & (edges <= end)]
    release = falls[0] if len(falls) else end
    say(f"isolation is released at {release * 1e9:.3f} ns" if len(falls) else "isolation is not released in the window")
    vddl_end = float(np.interp(end, time, vectors["vddl"]))
    worst = None

    for lane in range(LANES):
        signal_out = vectors[f"out{lane}"]

        # Take the window from the start, to the release for a high input
        input_high = vddl_end > VDDL_ON and float(np.interp(end, time, vectors[f"in{lane}"])) > vddl_end / 2
        stop = release if input_high else end
        keep = (time >= start) & (time <= stop)
        window, times = np.abs(signal_out[keep]), time[keep]
        at_start = abs(float(np.interp(start, time, signal_out)))
        k = int(np.argmax(window)) if len(window) else None
        peak, when = (window[k], times[k]) if k is not None and window[k] >= at_start else (at_start, start)
        say(f"lane {lane}: input {'high' if input_high else 'low'}, largest |out{lane}| {peak:.4f} V at {when * 1e9:.3f} ns "
            f"in the window to {stop * 1e9:.3f} ns")
        if worst is None or peak > worst[0]:
            worst = (peak, lane, when)

    peak, lane, when = worst
    report(f"worst: lane {lane}, |out{lane}| {peak:.4f} V at {when * 1e9:.3f} ns, VDDH {vddh:.4f} V")
    return peak / vddh * 100


def lanes(text):
    """A list of lanes such as 0,1,2 or 0-7."""
    result = set()
    for part in text.split(","):
        first, dash, last = part.strip().partition("-")
        if not first.isdigit() or (dash and not last.isdigit()):
            raise argparse.ArgumentTypeError(f"not a list of lanes: {text}")
        result.update(range(int(first), int(last if dash else first) + 1))
    if not result <= set(range(LANES)):
        raise argparse.ArgumentTypeError(f"lanes are 0 to {LANES - 1}: {text}")
    return result


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.levels", description="Output levels of the Guelift bank.")
    parser.add_argument("mode", choices=["pattern", "isolation"])
    parser.add_argument("--start", type=number, default=0.0, help="time from which to measure, in seconds (default 0)")
    parser.add_argument("--stop", type=number, help="end of the window, in seconds (default the end of the run)")
    parser.add_argument("--figure", default="worst_pct", help="name of the printed figure (default worst_pct)")
    parser.add_argument("--live-before", type=number, help="report the outputs at the last rise of ISO before this time")
    parser.add_argument("--opposite", type=lanes, default=set(), help="lanes whose live phase must end opposite to their final input")
    options = parser.parse_args(arguments)

    plot = load_waves(run_folder())
    if options.live_before is not None:
        live_phase(plot, options.live_before, options.opposite)
    elif options.opposite:
        raise MeasureError("--opposite needs --live-before")
    if not options.figure.isidentifier():
        raise MeasureError(f"not a figure name: {options.figure!r}")
    if options.mode == "pattern":
        figure(options.figure, pattern(plot, options.start, options.stop))
    else:
        figure(options.figure, isolation(plot, options.start, options.stop))


if __name__ == "__main__":
    main(run)
