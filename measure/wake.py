"""Wake-up time of the bank."""

import argparse

import numpy as np

from measure.common import MeasureError, crossings, figure, main, number, report, run_folder, say
from measure.levels import lanes, live_phase
from measure.raw import load_waves

LANES = 8
BANK = [f"in{lane}" for lane in range(LANES)] + [f"out{lane}" for lane in range(LANES)] + ["vddl", "vddh"]


def disagreements(time, signal_in, threshold_in, signal_out, threshold_out):
    """Intervals where the output's level differs from the input's, as (begin, end or None, cause)."""
    edges_in, _ = crossings(time, signal_in, threshold_in)
    edges_out, _ = crossings(time, signal_out, threshold_out)
    events = sorted([(t, "input") for t in edges_in] + [(t, "output") for t in edges_out])

    # Walk the edges of both levels
    differ = bool(signal_in[0] > threshold_in[0]) != bool(signal_out[0] > threshold_out[0])
    intervals, begin, cause = [], time[0], "start"
    for when, source in events:
        differ = not differ
        if differ:
            begin, cause = when, source
        elif when > begin:
            intervals.append((begin, when, cause))
    if differ:
        intervals.append((begin, None, cause))
    return intervals


def wake(plot, start_level, allowance, after=0.0):
    time, vectors = plot.time, plot.named(BANK)
    vddl, vddh = vectors["vddl"], vectors["vddh"]

    # Find VDDL rising through the start level
    edges, rising = crossings(time, vddl, start_level)
    rises = edges[rising & (edges >= after)]
    if not len(rises):
        raise MeasureError(f"VDDL never rises through {start_level:g} V after {after * 1e9:g} ns")
    start = rises[0]
    say(f"VDDL rises through {start_level:g} V at {start * 1e9:.3f} ns")

    last, last_lane, never = None, None, []
    for lane in range(LANES):
        keep = time >= after
        intervals = disagreements(time[keep], vectors[f"in{lane}"][keep], vddl[keep] / 2, vectors[f"out{lane}"][keep], vddh[keep] / 2)

        # Drop ordinary propagation after an input edge
        counted = []
        for begin, end, cause in intervals:
            length = (time[-1] if end is None else end) - begin
            if cause == "input" and length <= allowance:
                continue
            counted.append((begin, end, cause))

        # Keep the end of the last counted interval
        if counted and counted[-1][1] is None:
            never.append(f"lane {lane} differs from {counted[-1][0] * 1e9:.3f} ns to the end of the run")
            continue
        if counted:
            end = counted[-1][1]
            say(f"lane {lane}: the last of {len(counted)} counted disagreements ends at {end * 1e9:.3f} ns")
            if last is None or end > last:
                last, last_lane = end, lane
        else:
            say(f"lane {lane}: follows its input throughout")

    if never:
        for line in never:
            say(f"never follows: {line}")
        raise MeasureError(f"the outputs never followed their inputs: {'; '.join(never)}")

    # Floor at the crossing, since outputs that already follow take no time
    if last is None or last <= start:
        say("every output already follows its input at the crossing")
        return 0.0
    report(f"worst: lane {last_lane} follows from {last * 1e9:.3f} ns")
    return (last - start) * 1e9


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wake", description="Wake-up time of the Guelift bank.")
    parser.add_argument("--start-level", type=number, default=0.5, help="VDDL level that starts the wake-up, in volts (default 0.5)")
    parser.add_argument("--allowance", type=number, default=5e-9, help="longest ordinary propagation delay, in seconds (default 5e-9)")
    parser.add_argument("--after", type=number, default=0.0, help="ignore the run before this time, in seconds (default 0)")
    parser.add_argument("--live-before", type=number, help="report the outputs at the last rise of ISO before this time")
    parser.add_argument("--opposite", type=lanes, default=set(), help="lanes whose live phase must end opposite to their final input")
    options = parser.parse_args(arguments)

    plot = load_waves(run_folder())
    if options.live_before is not None:
        live_phase(plot, options.live_before, options.opposite)
    elif options.opposite:
        raise MeasureError("--opposite needs --live-before")
    figure("wake_ns", wake(plot, options.start_level, options.allowance, options.after))


if __name__ == "__main__":
    main(run)
