"""Voltage stress on every MOS device."""

import argparse

import numpy as np

from measure import netlist
from measure.common import MeasureError, figure, main, number, report, run_folder, say
from measure.levels import pattern
from measure.raw import load_waves

PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2), ("gb", 1, 3), ("db", 0, 3), ("sb", 2, 3))

# The stress limit is 1.32 V, and 1 mV more is the solver's own accuracy.
THRESHOLD = 1.321


def longest_above(time, voltage, threshold):
    """Longest continuous time with |voltage| above threshold, and when it begins, with linear interpolation."""
    best = (0.0, None)
    last = len(time) - 1
    for sign in (1.0, -1.0):
        excess = sign * voltage - threshold
        above = excess > 0
        if not above.any():
            continue

        # Find the first and last sample of each run above
        change = np.diff(above.astype(np.int8))
        begins = np.flatnonzero(change == 1) + 1
        ends = np.flatnonzero(change == -1)
        if above[0]:
            begins = np.r_[0, begins]
        if above[-1]:
            ends = np.r_[ends, last]

        # Interpolate the crossings
        before = np.maximum(begins - 1, 0)
        rise = excess[begins] - excess[before]
        fraction = np.divide(-excess[before], rise, out=np.zeros(len(begins)), where=begins > 0)
        begin_times = time[before] + fraction * (time[begins] - time[before])
        after = np.minimum(ends + 1, last)
        fall = excess[ends] - excess[after]
        fraction = np.divide(excess[ends], fall, out=np.zeros(len(ends)), where=ends < last)
        end_times = time[ends] + fraction * (time[after] - time[ends])

        lengths = end_times - begin_times
        k = int(np.argmax(lengths))
        if lengths[k] > best[0] or best[1] is None:
            best = (float(lengths[k]), float(begin_times[k]))
    return best


def stress(folder, follow=None):
    # List the MOS devices
    devices = netlist.mos_devices(netlist.read(folder / "run.sp"))
    if not devices:
        raise MeasureError("run.sp and its includes hold no MOS device")
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
    say(f"{len(devices)} MOS devices on {len(nodes)} nodes")

    # Gather their terminal voltages
    plot = load_waves(folder)
    following = pattern(plot, *follow) if follow else None
    time = plot.time
    values = plot.named(nodes)
    values["0"] = np.zeros_like(time)

    # Measure each terminal pair once
    measured, peak, longest = {}, None, None
    for device in devices:
        for pair, first, second in PAIRS:
            a, b = device.nodes[first], device.nodes[second]
            if a == b:
                continue
            key = tuple(sorted((a, b)))
            if key not in measured:
                voltage = values[a] - values[b]
                k = int(np.argmax(np.abs(voltage)))
                length, begin = longest_above(time, voltage, THRESHOLD) if abs(voltage[k]) > THRESHOLD else (0.0, None)
                measured[key] = (abs(float(voltage[k])), float(time[k]), length, begin)
            size, when, length, begin = measured[key]
            if peak is None or size > peak[0]:
                peak = (size, device.name, pair, when)
            if begin is not None and (longest is None or length > longest[0]):
                longest = (length, device.name, pair, begin)
    if peak is None:
        raise MeasureError("no MOS device has two distinct terminal nodes")
    say(f"measured {len(measured)} distinct terminal pairs over {plot.points} points")

    # Report the worst device
    size, name, pair, when = peak
    report(f"worst: {name} {pair} {size:.4f} V at {when * 1e9:.3f} ns")
    if longest:
        length, name, pair, begin = longest
        report(f"longest: {name} {pair} above {THRESHOLD} V for {length * 1e9:.4f} ns from {begin * 1e9:.3f} ns")
    else:
        report(f"longest: no device is above {THRESHOLD} V")
    return size, longest[0] * 1e9 if longest else 0.0, following


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress", description="Voltage stress on every MOS device of a run.")
    parser.add_argument("--follow", nargs=2, type=number, metavar=("START", "STOP"),
                        help="also give follow_pct, the pattern error of the outputs from START to STOP, in seconds")
    options = parser.parse_args(arguments)
    peak, over, following = stress(run_folder(), options.follow)
    figure("peak_v", peak)
    figure("over_1v32_ns", over)
    if following is not None:
        figure("follow_pct", following)


if __name__ == "__main__":
    main(run)
