"""SPICE netlist reader and flattener."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from measure.common import MeasureError

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# The kit's own device subcircuits, defined in its model libraries, are leaves that are not MOS.
KIT_DEVICES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic", "dantenna", "dpantenna", "ddnwpsub", "dpwdnw",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "isolbox", "nmoscl_2", "nmoscl_4",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "ptap1", "pnpmpa",
    "rhigh", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap",
}

# Fewest words (name, nodes and value or model) on a line of each primitive kind
PRIMITIVE_WORDS = {
    "a": 3, "b": 4, "c": 4, "d": 4, "e": 4, "f": 5, "g": 4, "h": 5, "i": 3, "j": 5, "k": 4, "l": 4,
    "o": 5, "p": 4, "q": 5, "r": 4, "s": 6, "t": 5, "u": 5, "v": 3, "w": 5, "y": 4, "z": 5,
}
GROUND = {"0", "gnd"}
MAXIMUM_DEPTH = 64


@dataclass
class Element:
    name: str
    words: list
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple


@dataclass
class Netlist:
    top: list = field(default_factory=list)
    subcircuits: dict = field(default_factory=dict)
    globals: set = field(default_factory=lambda: set(GROUND))


def words_of(line, where):
    """Split a line into words, keeping groups in braces, parentheses and quotes whole, and joining 'a = b'."""
    words, current, closers = [], "", []
    pairs = {"{": "}", "(": ")", "[": "]", "'": "'", '"': '"'}
    for character in line:
        if closers and character == closers[-1]:
            closers.pop()
        elif closers and closers[-1] in "'\"":
            pass
        elif character in pairs:
            closers.append(pairs[character])
        elif character in ")}]":
            raise MeasureError(f"{where}: unbalanced '{character}' in '{line}'")
        if character.isspace() and not closers:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if closers:
        raise MeasureError(f"{where}: unclosed '{closers[-1]}' in '{line}'")
    if current:
        words.append(current)

    # Join the words around a lone or hanging '='
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def positional(words):
    """The words before the first parameter."""
    result = []
    for word in words:
        if "=" in word or word == "params:":
            break
        result.append(word)
    return result


def logical_lines(path, parents=(), top=True):
    """Yield (line, where) for each card of a file and of the files that it includes, joined and without comments."""
    path = Path(path)
    if path in parents:
        raise MeasureError(f"{path} includes itself")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # Drop comments and join continuation lines
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        if top and number == 1:
            continue
        line = re.sub(r"\s(\$(\s|$)|;|//).*", "", line).rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise MeasureError(f"{path.name}:{number}: a continuation line with nothing to continue")
            cards[-1][0] += " " + stripped[1:].strip()
            continue
        cards.append([stripped, f"{path.name}:{number}"])

    # Follow includes and skip libraries and control sections
    skip_until = None
    for line, where in cards:
        first = line.split()[0].lower()
        if skip_until:
            if first == skip_until:
                skip_until = None
            continue
        if first == ".control":
            skip_until = ".endc"
        elif first == ".lib":
            if len(line.split()) == 2:
                skip_until = ".endl"
        elif first in (".include", ".inc", ".incl"):
            name = line.split(None, 1)[1].strip() if len(line.split()) > 1 else ""
            name = os.path.expanduser(os.path.expandvars(name.strip("'\"")))
            if not name:
                raise MeasureError(f"{where}: .include names no file")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            if not included.exists():
                raise MeasureError(f"{where}: included file {name} does not exist")
            yield from logical_lines(included, (*parents, path), top=False)
        elif first == ".end" and top:
            return
        else:
            yield line.lower(), where
    if skip_until:
        raise MeasureError(f"{path.name}: no {skip_until} closes a section")


def read(path):
    netlist, stack = Netlist(), []
    for line, where in logical_lines(path):
        if line.startswith(".") and line.split()[0] not in (".subckt", ".ends", ".global"):
            continue
        words = words_of(line, where)
        first = words[0]

        # Read the dot cards that shape the hierarchy
        if first == ".subckt":
            names = positional(words[1:])
            if not names:
                raise MeasureError(f"{where}: .subckt without a name")
            stack.append(Subcircuit(names[0], names[1:]))
            continue
        if first == ".ends":
            if not stack:
                raise MeasureError(f"{where}: .ends without .subckt")
            done = stack.pop()
            netlist.subcircuits.setdefault(done.name, done)
            continue
        if first == ".global":
            netlist.globals.update(words[1:])
            continue

        # Check the element line
        letter = first[0]
        if letter in "xmn":
            pass
        elif letter not in PRIMITIVE_WORDS:
            raise MeasureError(f"{where}: cannot parse '{line}'")
        elif len(words) < PRIMITIVE_WORDS[letter]:
            raise MeasureError(f"{where}: too few words for a '{letter}' element in '{line}'")
        (stack[-1].elements if stack else netlist.top).append(Element(first, words, where))

    if stack:
        raise MeasureError(f"subcircuit {stack[-1].name} has no .ends")
    return netlist


def mos_devices(netlist):
    """Every MOS leaf instance of the flattened netlist, with its d g s b nodes as the simulator names them."""
    devices = []

    def walk(elements, prefix, ports, depth):
        if depth > MAXIMUM_DEPTH:
            raise MeasureError(f"the hierarchy is deeper than {MAXIMUM_DEPTH} at {prefix}")

        def node(name):
            if name in GROUND:
                return "0"
            if name in netlist.globals:
                return name
            return ports.get(name, prefix + name)

        for element in elements:
            letter, names = element.name[0], positional(element.words)
            if letter == "n":
                raise MeasureError(f"{element.where}: {element.name} is a bare OSDI instance, whose terminals cannot be told from a MOS's")
            if letter == "m":
                if len(names) < 6:
                    raise MeasureError(f"{element.where}: {element.name} needs four nodes and a model")
                devices.append(Device(prefix + element.name, names[5], tuple(node(n) for n in names[1:5])))
                continue
            if letter != "x":
                continue
            if len(names) < 2:
                raise MeasureError(f"{element.where}: {element.name} names no subcircuit")
            model, nodes = names[-1], names[1:-1]

            # Take a MOS leaf or skip another kit device
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise MeasureError(f"{element.where}: {element.name} of {model} has {len(nodes)} nodes, not d g s b")
                devices.append(Device(prefix + element.name, model, tuple(node(n) for n in nodes)))
                continue
            if model in KIT_DEVICES:
                continue

            # Descend into a subcircuit
            if model not in netlist.subcircuits:
                raise MeasureError(f"{element.where}: {element.name} instantiates {model}, which is not defined")
            inner = netlist.subcircuits[model]
            if len(nodes) != len(inner.ports):
                raise MeasureError(f"{element.where}: {element.name} gives {len(nodes)} nodes to {model}, which has {len(inner.ports)} ports")
            mapping = {port: node(n) for port, n in zip(inner.ports, nodes)}
            walk(inner.elements, f"{prefix}{element.name}.", mapping, depth + 1)

    walk(netlist.top, "", {}, 0)
    return devices
