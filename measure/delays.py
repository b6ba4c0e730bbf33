"""Edge delays of the bank, and the output levels of the same pattern."""

import argparse

import numpy as np

from measure.common import MeasureError, crossings, figure, main, number, report, run_folder, say
from measure.levels import BANK, LANES, pattern
from measure.raw import load_waves


def lane_delays(time, signal_in, signal_out, vddl, vddh, start):
    """Delay of each input edge after the start to the output's next crossing in the same direction."""
    edges, rising = crossings(time, signal_in, vddl / 2)
    keep = edges >= start
    edges, rising = edges[keep], rising[keep]
    outputs, output_rising = crossings(time, signal_out, vddh / 2)
    delays = []
    for edge, up in zip(edges, rising):
        later = outputs[(outputs > edge) & (output_rising == up)]
        if not len(later):
            raise MeasureError(f"the output never {'rises' if up else 'falls'} through VDDH/2 after the input edge at {edge * 1e9:.3f} ns")
        delays.append(later[0] - edge)
    return edges, rising, np.array(delays)


def delays(plot, start):
    """Worst rising, worst falling and worst first falling delay over the lanes, in seconds."""
    time, vectors = plot.time, plot.named(BANK)
    vddl, vddh = vectors["vddl"], vectors["vddh"]
    if start > time[-1]:
        raise MeasureError(f"the run ends at {time[-1] * 1e9:g} ns, before the start at {start * 1e9:g} ns")
    worst = {"rise": None, "fall": None, "first fall": None}

    for lane in range(LANES):
        # Time every edge after the start
        edges, rising, lane_delay = lane_delays(time, vectors[f"in{lane}"], vectors[f"out{lane}"], vddl, vddh, start)
        if not rising.any() or rising.all():
            raise MeasureError(f"lane {lane} needs rising and falling input edges after {start * 1e9:g} ns, and has {int(rising.sum())} and {int((~rising).sum())}")

        # Keep the worst of each kind
        falls = np.flatnonzero(~rising)
        for kind, picks in (("rise", np.flatnonzero(rising)), ("fall", falls), ("first fall", falls[:1])):
            k = picks[int(np.argmax(lane_delay[picks]))]
            if worst[kind] is None or lane_delay[k] > worst[kind][0]:
                worst[kind] = (lane_delay[k], lane, edges[k])
        say(f"lane {lane}: {len(edges)} edges, worst rise {lane_delay[rising].max() * 1e9:.3f} ns, worst fall {lane_delay[~rising].max() * 1e9:.3f} ns")

    for kind, (value, lane, edge) in worst.items():
        report(f"worst {kind}: lane {lane}, {value * 1e9:.3f} ns from the input edge at {edge * 1e9:.3f} ns")
    return worst["rise"][0], worst["fall"][0], worst["first fall"][0]


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.delays", description="Edge delays and output levels of the Guelift bank.")
    parser.add_argument("--start", type=number, required=True, help="time from which to measure, before the first input edge, in seconds")
    options = parser.parse_args(arguments)

    plot = load_waves(run_folder())
    rise, fall, first_fall = delays(plot, options.start)
    figure("rise_ns", rise * 1e9)
    figure("fall_ns", fall * 1e9)
    figure("first_fall_ns", first_fall * 1e9)
    figure("worst_pct", pattern(plot, options.start))


if __name__ == "__main__":
    main(run)
