# ==============================================================================
# netlist.py    kit device count of a SPICE hierarchy
# ==============================================================================
import re

from .waves import MeasureError

KIT_PREFIX = "sky130_fd_pr__"


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def read_subcircuits(text):
    """Each subcircuit's name and the cell names of its X instances, from SPICE text."""
    cells, current = {}, None
    for line in joined_lines(text):
        # quoted and braced expressions hold spaces; "name = value" is one word
        plain = re.sub(r"'[^']*'|\{[^}]*\}", "0", line)
        words = re.sub(r"\s*=\s*", "=", plain).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"a .subckt line is nested or unnamed: {line.strip()}")
            current = words[1].lower()
            cells[current] = []
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise MeasureError(f"an instance names no cell: {line.strip()}")
            cells[current].append(nodes[-1].lower())
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return cells


def device_count(text, top):
    """Kit devices (transistors, resistors, capacitors) under one subcircuit, counted through the hierarchy."""
    cells = read_subcircuits(text)
    counted = {}

    def count(name, path):
        if name.startswith(KIT_PREFIX):
            return 1
        if name in path:
            raise MeasureError(f"subcircuit {name} holds itself")
        if name not in cells:
            raise MeasureError(f"subcircuit {name} is not defined")
        if name not in counted:
            counted[name] = sum(count(child, path | {name}) for child in cells[name])
        return counted[name]

    return count(top.lower(), frozenset())
