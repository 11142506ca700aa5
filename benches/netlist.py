"""Reading of SPICE netlists: logical lines and the subcircuits that they define."""

import re


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def split_instance(line):
    """Name, nodes, model and parameter words of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise ValueError(f"instance without a model: {line}")
    return words[0], positional[:-1], positional[-1], [word for word in words[1:] if "=" in word]


def subcircuit_bodies(text):
    """Map each subcircuit name (lower case) to its ports and its element lines."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "lines": []}
            found[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            current["lines"].append(line)
    return found
