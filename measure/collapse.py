"""Output response to a VDDL collapse."""

import argparse

import numpy as np

from measure.common import MeasureError, crossings, figure, main, number, report, run_folder, say
from measure.raw import load_waves

LANES = 8
BANK = [f"out{lane}" for lane in range(LANES)] + ["vddl", "vddh"]


def collapse(plot, start_level, low_fraction, live_at):
    time, vectors = plot.time, plot.named(BANK)
    vddl, vddh = vectors["vddl"], vectors["vddh"]
    if not time[0] <= live_at < time[-1]:
        raise MeasureError(f"the live check at {live_at * 1e9:g} ns is outside the run")

    # Check that every output is high while the bank is live
    vddh_live = float(np.interp(live_at, time, vddh))
    low = [lane for lane in range(LANES) if np.interp(live_at, time, vectors[f"out{lane}"]) < (1 - low_fraction) * vddh_live]
    if low:
        raise MeasureError(f"lanes {', '.join(map(str, low))} are not high at {live_at * 1e9:g} ns, so there is no collapse to measure")

    # Find VDDL falling through the start level after the live check
    edges, rising = crossings(time, vddl, start_level)
    falls = edges[~rising & (edges > live_at)]
    if not len(falls):
        raise MeasureError(f"VDDL never falls through {start_level:g} V after {live_at * 1e9:g} ns")
    start = falls[0]
    say(f"VDDL falls through {start_level:g} V at {start * 1e9:.3f} ns")

    # Find the last instant each output is above the low band
    worst, stuck = None, []
    for lane in range(LANES):
        signal_out = vectors[f"out{lane}"]
        excess = signal_out - low_fraction * vddh
        if excess[-1] > 0:
            stuck.append(lane)
            continue
        above = np.flatnonzero(excess > 0)
        if not len(above):
            raise MeasureError(f"out{lane} is never above {low_fraction * 100:g} % of VDDH")
        k = above[-1]
        fraction = excess[k] / (excess[k] - excess[k + 1])
        last = time[k] + fraction * (time[k + 1] - time[k])
        say(f"lane {lane}: out{lane} last above {low_fraction * 100:g} % of VDDH at {last * 1e9:.3f} ns")
        if worst is None or last > worst[0]:
            worst = (last, lane)
    if stuck:
        raise MeasureError(f"lanes {', '.join(map(str, stuck))} are still above {low_fraction * 100:g} % of VDDH at the end of the run")

    # Floor at the crossing, since an output already low took no time
    last, lane = worst
    report(f"worst: lane {lane} low from {last * 1e9:.3f} ns, {(last - start) * 1e9:.3f} ns after the crossing")
    return max(last - start, 0.0) * 1e9


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.collapse", description="Time from a VDDL collapse to every output low.")
    parser.add_argument("--live-at", type=number, required=True, help="time at which every output must still be high, in seconds")
    parser.add_argument("--start-level", type=number, default=0.3, help="falling VDDL level that starts the count, in volts (default 0.3)")
    parser.add_argument("--low", type=float, default=0.1, help="low band as a fraction of VDDH (default 0.1)")
    options = parser.parse_args(arguments)

    plot = load_waves(run_folder())
    figure("collapse_ns", collapse(plot, options.start_level, options.low, options.live_at))


if __name__ == "__main__":
    main(run)
