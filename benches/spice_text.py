#!/usr/bin/env python3
# ============================================================================
# spice_text.py -- netlist lines, subcircuits and printed figures
# ============================================================================
import math
import re


class SpiceTextError(Exception):
    pass


def strip_comment(line):
    line = line.split(";", 1)[0]
    return re.split(r"\s\$", line, maxsplit=1)[0].rstrip()


def logical_lines(text):
    """Lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("*"):
            continue
        line = strip_comment(raw).strip()
        if line.startswith("+"):
            if not lines:
                raise SpiceTextError("continuation line without a line to continue")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def extract_subcircuit(text, name):
    """Logical lines of one subcircuit, from .subckt to .ends."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                body = [line]
            continue
        if keyword == ".subckt":
            raise SpiceTextError(f"subcircuit {name} holds a nested .subckt")
        body.append(line)
        if keyword == ".ends":
            return body
    if body is None:
        raise SpiceTextError(f"no subcircuit {name} in the netlist")
    raise SpiceTextError(f"subcircuit {name} has no .ends")


def parse_figures(log, names, error=SpiceTextError):
    """Values of 'name = number' lines, each printed exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise error(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise error(f"{name} is not a number: '{found[0]}'") from None
        if not math.isfinite(value):
            raise error(f"{name} is not finite: {found[0]}")
        values[name] = value
    return values
