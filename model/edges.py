"""Edge delays and their comparison.

The lane runs are ngspice raw files, the model run the edge lines of its Icarus bench."""

import re

import numpy as np

from measure.common import MeasureError, crossings

# Both benches drive four input edges: rise, fall, rise, fall. The second rise and fall are timed.
EDGES = 4
TIMED = 2
LANES = 8


def edge_delays(edges_in, rising_in, edges_out, rising_out, what):
    """Delay of each input edge to the output's first edge in the same direction before the next input edge."""
    if len(edges_in) != EDGES:
        raise MeasureError(f"{what}: the input has {len(edges_in)} edges, and the bench drives {EDGES}")
    expected = np.arange(EDGES) % 2 == 0
    if not np.array_equal(np.asarray(rising_in, dtype=bool), expected):
        raise MeasureError(f"{what}: the input edges do not alternate from a rising one")
    delays = []
    for k, (edge, up) in enumerate(zip(edges_in, rising_in)):
        limit = edges_in[k + 1] if k + 1 < len(edges_in) else np.inf
        match = edges_out[(edges_out > edge) & (edges_out < limit) & (rising_out == up)]
        if not len(match):
            raise MeasureError(f"{what}: the output does not {'rise' if up else 'fall'} after the input edge at "
                               f"{edge:.3f} ns before the next one")
        delays.append(match[0] - edge)
    return np.array(delays)


def timed(delays, rising):
    """The rise and fall delays of the timed edges."""
    rises = delays[np.asarray(rising, dtype=bool)]
    falls = delays[~np.asarray(rising, dtype=bool)]
    return float(rises[TIMED - 1]), float(falls[TIMED - 1])


def lane_delays(plot, what):
    """Rise and fall delays in ns of the lane run in an ngspice plot, IN at half VDDL to OUT at half VDDH."""
    vectors = plot.named(["in", "out", "vddl", "vddh"])
    time = plot.time * 1e9
    vddl, vddh = float(np.median(vectors["vddl"])), float(np.median(vectors["vddh"]))
    if vddl <= 0.0 or vddh <= 0.0:
        raise MeasureError(f"{what}: VDDL {vddl:g} V and VDDH {vddh:g} V must both be up")
    edges_in, rising_in = crossings(time, vectors["in"], vddl / 2)
    edges_out, rising_out = crossings(time, vectors["out"], vddh / 2)
    delays = edge_delays(edges_in, rising_in, edges_out, rising_out, what)
    return timed(delays, rising_in)


EDGE_LINE = re.compile(r"edge (in|out) (\d+) ([01xz]) (-?\d+(?:\.\d+)?)")


def model_delays(text):
    """Rise and fall delays in ns of the model run, the worst over the lanes, from the bench's edge lines."""
    events = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("edge"):
            continue
        match = EDGE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"line {number} of the model run is not an edge line: '{line.strip()}'")
        name, lane, level, when = match[1], int(match[2]), match[3], float(match[4])
        if lane >= LANES:
            raise MeasureError(f"line {number} of the model run names lane {lane}, and the bank has {LANES}")
        if level not in "01":
            raise MeasureError(f"line {number} of the model run: {name} of lane {lane} goes to {level} at {when} ns")
        events.setdefault((name, lane), []).append((when, level == "1"))

    # Time every lane, and keep the worst of each edge
    worst = None
    for lane in range(LANES):
        if (("in", lane) not in events) or (("out", lane) not in events):
            raise MeasureError(f"the model run has no edges of lane {lane}")
        edges_in, rising_in = (np.array(values) for values in zip(*events[("in", lane)]))
        edges_out, rising_out = (np.array(values) for values in zip(*events[("out", lane)]))
        delays = edge_delays(edges_in, rising_in.astype(bool), edges_out, rising_out.astype(bool), f"model lane {lane}")
        rise, fall = timed(delays, rising_in.astype(bool))
        worst = (rise, fall) if worst is None else (max(worst[0], rise), max(worst[1], fall))
    return worst


def error_pct(model, lane):
    """Signed error of the model against the lane, in percent of the lane's delay."""
    if lane <= 0.0:
        raise MeasureError(f"the lane's delay of {lane:g} ns cannot be compared")
    return (model - lane) / lane * 100.0


def worst_error(model, lane):
    """The signed error of whichever edge, rise or fall, is further off, with that edge's name."""
    errors = {"rise": error_pct(model[0], lane[0]), "fall": error_pct(model[1], lane[1])}
    edge = max(errors, key=lambda name: abs(errors[name]))
    return edge, errors[edge], errors
