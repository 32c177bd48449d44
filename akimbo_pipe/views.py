"""Which view of a cell the netlist that signoff hands a command bench holds."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWN_WIRING = ROOT / "spice/stage1_drawn_wiring.sp"


def definitions(text):
    """Each subcircuit's lines by lower-case name, the first definition only, as ngspice keeps it."""
    found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            name = words[1].lower()
            if name in found:
                name = None
            else:
                found[name] = []
        elif first == ".ends":
            name = None
        elif name:
            found[name].append(line)
    return found


def hierarchical(text, cell):
    """A schematic holds the cell's parts as subcircuits; signoff's extraction is flat."""
    subcircuits = definitions(text)
    if cell.lower() not in subcircuits:
        raise ValueError(f"the netlist does not define {cell}")
    for line in subcircuits[cell.lower()]:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and words[-1].lower() in subcircuits:
            return True
    return False


def inner(text, cell, instance, path):
    """A net below an instance of the cell, by its schematic path: x1.n there, x1_n once extracted."""
    return f"{instance}.{path if hierarchical(text, cell) else path.replace('.', '_')}"


def drawn_wiring(text):
    """The include that empties stage 1's estimated wiring, ahead of it, where stage 1 is extracted."""
    return "" if hierarchical(text, "stage1") else f".include {DRAWN_WIRING}"
