"""Shared parts of the bench measurements."""

import os
import re
import sys
from pathlib import Path

import numpy as np

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MeasureError(Exception):
    pass


def number(text):
    """A number as SPICE writes it (5e-9, 5n, 100ns), for command-line options."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*\s*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def run_folder():
    text = os.environ.get("SIGNOFF_DIR", "")
    if not text:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def crossings(time, signal, threshold):
    """Times where signal crosses threshold, by linear interpolation, and whether each is rising."""
    difference = signal - threshold
    high = difference > 0
    index = np.flatnonzero(high[1:] != high[:-1]) + 1
    before, after = difference[index - 1], difference[index]
    fraction = before / (before - after)
    times = time[index - 1] + fraction * (time[index] - time[index - 1])
    return times, high[index]


def say(message):
    print(f"measure.{Path(sys.argv[0]).stem}: {message}", flush=True)


def report(line):
    print(line, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a measurement, and turn any failure to measure into a message on stderr and exit code 1."""
    try:
        body(sys.argv[1:])
    except MeasureError as error:
        print(f"measure.{Path(sys.argv[0]).stem}: cannot measure: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
