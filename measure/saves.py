"""Copy of a run's deck that saves only the MOS terminals."""

import argparse
import re
from pathlib import Path

from measure import netlist
from measure.common import MeasureError, main, say

NODES_PER_LINE = 16


def terminal_nodes(path):
    """Every node that a MOS terminal touches, ground left out, in a fixed order."""
    devices = netlist.mos_devices(netlist.read(path))
    if not devices:
        raise MeasureError(f"{path} and its includes hold no MOS device")
    nodes = sorted({node for device in devices for node in device.nodes if node != "0"})
    say(f"{len(devices)} MOS devices on {len(nodes)} nodes in {Path(path).name}")
    return nodes


def save_cards(nodes, extra):
    names = [f"v({node})" for node in nodes] + [name if "(" in name else f"v({name})" for name in extra]
    unique = list(dict.fromkeys(names))
    return [".save " + " ".join(unique[start:start + NODES_PER_LINE]) for start in range(0, len(unique), NODES_PER_LINE)]


def saved_copy(text, cards):
    """The deck with the save cards placed before its .end card."""
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if re.fullmatch(r"\s*\.end\s*", line, re.IGNORECASE)]
    if not ends:
        raise MeasureError("the deck has no .end card")
    at = ends[-1]
    return "\n".join(lines[:at] + ["* MOS terminal saves"] + cards + lines[at:]) + "\n"


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.saves", description="Copy a run's deck, saving only the MOS terminals and the vectors named.")
    parser.add_argument("netlist", type=Path, help="the run's deck, whose includes are followed")
    parser.add_argument("output", type=Path, help="the copy to write beside it")
    parser.add_argument("--also", nargs="*", default=[], help="more vectors to save, such as out0 or i(vh)")
    options = parser.parse_args(arguments)

    # List the nodes and write the copy
    nodes = terminal_nodes(options.netlist)
    cards = save_cards(nodes, options.also)
    options.output.write_text(saved_copy(options.netlist.read_text(errors="replace"), cards))
    say(f"wrote {options.output.name} with {len(cards)} save cards")


if __name__ == "__main__":
    main(run)
