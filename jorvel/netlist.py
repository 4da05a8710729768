"""Reading subcircuits out of a SPICE netlist, for device counts."""

import re


class NetlistError(ValueError):
    pass


def subcircuits(text):
    """Map each subcircuit's name to its instance and device lines, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    bodies, current = {}, None
    for raw in text.split("\n"):
        line = re.sub(r"\s(\$|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed before {words[1]}")
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            if current is None:
                raise NetlistError("an .ends with no .subckt")
            current = None
        elif current is not None and not head.startswith("."):
            bodies[current].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is never closed")
    return bodies


def _model(words):
    """The model or subcircuit name of an instance line: the last word that is not a parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower() if plain else ""


def devices(text, name):
    """Kit devices in a subcircuit, counting through its own subcircuits. Plain R and C (wire loads) are not devices."""
    bodies = subcircuits(text)

    def count(cell, path):
        if cell not in bodies:
            raise NetlistError(f"no subcircuit {cell} in the netlist")
        if cell in path:
            raise NetlistError(f"subcircuit {cell} contains itself")
        total = 0
        for words in bodies[cell]:
            kind = words[0][0].lower()
            model = _model(words)
            if kind == "x" and model.startswith("sky130_fd_pr__"):
                total += 1
            elif kind == "x":
                total += count(model, path + (cell,))
            elif kind == "m":
                total += 1
        return total

    return count(name.lower(), ())

