"""Duty-cycle distortion of a lane."""

import argparse

import numpy as np

from measure.common import MeasureError, crossings, figure, main, number, run_folder, say
from measure.raw import load_waves

MINIMUM_PERIODS = 3


def first_after(edges, when, before):
    """The first edge at or after when and before the given limit, or None."""
    k = np.searchsorted(edges, when, side="left")
    if k < len(edges) and edges[k] < before:
        return edges[k]
    return None


def duty(plot, start):
    time, vectors = plot.time, plot.named(["in", "out", "vddl", "vddh"])

    # Find the edges of both signals
    edges_in, rising_in = crossings(time, vectors["in"], vectors["vddl"] / 2)
    edges_out, rising_out = crossings(time, vectors["out"], vectors["vddh"] / 2)
    keep = edges_in >= start
    edges_in, rising_in = edges_in[keep], rising_in[keep]
    rises_in, falls_in = edges_in[rising_in], edges_in[~rising_in]
    rises_out, falls_out = edges_out[rising_out], edges_out[~rising_out]

    # Match each whole input period with its output edges
    periods, high_in, high_out, rise_delays, fall_delays = [], [], [], [], []
    for begin, end in zip(rises_in[:-1], rises_in[1:]):
        falls = falls_in[(falls_in > begin) & (falls_in < end)]
        if len(falls) != 1:
            raise MeasureError(f"the input falls {len(falls)} times in the period from {begin * 1e9:.3f} ns")
        fall = falls[0]
        next_falls = falls_in[falls_in > fall]
        fall_limit = next_falls[0] if len(next_falls) else np.inf
        rise_out = first_after(rises_out, begin, end)
        fall_out = first_after(falls_out, fall, fall_limit)
        if rise_out is None or fall_out is None:
            raise MeasureError(f"the output misses an edge of the input period from {begin * 1e9:.3f} ns")
        if fall_out <= rise_out:
            raise MeasureError(f"the output pulse of the input period from {begin * 1e9:.3f} ns is lost")
        periods.append(end - begin)
        high_in.append(fall - begin)
        high_out.append(fall_out - rise_out)
        rise_delays.append(rise_out - begin)
        fall_delays.append(fall_out - fall)

    # Require enough whole periods
    if len(periods) < MINIMUM_PERIODS:
        raise MeasureError(f"{len(periods)} whole input periods after {start * 1e9:g} ns, and {MINIMUM_PERIODS} are needed")

    # Compare the duty cycles over the whole window
    total = np.sum(periods)
    duty_in, duty_out = np.sum(high_in) / total * 100, np.sum(high_out) / total * 100
    say(f"{len(periods)} whole periods of {np.mean(periods) * 1e9:.4f} ns from {rises_in[0] * 1e9:.3f} ns")
    say(f"input duty {duty_in:.3f} %, output duty {duty_out:.3f} %")
    return duty_out - duty_in, np.mean(rise_delays) * 1e9, np.mean(fall_delays) * 1e9


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.duty", description="Duty-cycle distortion of a Guelift lane.")
    parser.add_argument("--start", type=number, default=0.0, help="time from which to measure, in seconds (default 0)")
    options = parser.parse_args(arguments)

    plot = load_waves(run_folder())
    distortion, rise, fall = duty(plot, options.start)
    figure("distortion_pts", distortion)
    figure("rise_ns", rise)
    figure("fall_ns", fall)


if __name__ == "__main__":
    main(run)
