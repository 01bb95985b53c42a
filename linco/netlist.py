# ------------------------------------------------------------------
# netlist.py  MOSFET count of a flattened SPICE hierarchy
# ------------------------------------------------------------------

import re
from pathlib import Path

from .errors import MeasurementError

MOSFET = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$", re.IGNORECASE)


def cards(text):
    """Logical lines, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(texts):
    """Instance cards of every subcircuit, by lower-case name."""
    found, current = {}, None
    for text in texts:
        for card in cards(text):
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise MeasurementError(f".subckt {words[1]} inside .subckt {current}")
                current = words[1].lower()
                found[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(".ends without .subckt")
                current = None
            elif current is not None and keyword[0] in "xm":
                found[current].append(words)
    if current is not None:
        raise MeasurementError(f".subckt {current} has no .ends")
    return found


def instance_model(words):
    """Model or subcircuit name of an instance card: the last word before parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasurementError(f"instance {words[0]} names no model")
    multiplier = 1
    for word in words[1:]:
        if word.lower().startswith("m="):
            multiplier = int(float(word[2:]))
    return plain[-1].lower(), multiplier


def mosfet_count(texts, top):
    """MOSFETs under subcircuit top, flattened, as ngspice would simulate it."""
    found = subcircuits(texts)
    memo = {}

    def count(name, path):
        if name in path:
            raise MeasurementError(f"subcircuit {name} instantiates itself")
        if name not in memo:
            total = 0
            for words in found[name]:
                model, multiplier = instance_model(words)
                if MOSFET.match(model):
                    total += multiplier
                elif model in found:
                    total += multiplier * count(model, path + (name,))
                elif words[0][0].lower() == "x" and not model.startswith(("cap_", "r", "dantenna")):
                    raise MeasurementError(f"{name}: {words[0]} instantiates unknown {model}")
            memo[name] = total
        return memo[name]

    if top.lower() not in found:
        raise MeasurementError(f"no subcircuit {top} in the netlist")
    return count(top.lower(), ())


def block_counts(paths, top, blocks):
    """MOSFETs of the whole top cell and of each named block."""
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
    counts = {block: mosfet_count(texts, block) for block in blocks}
    counts[top] = mosfet_count(texts, top)
    return counts
