"""Subcircuits of a SPICE netlist, as the project's post steps and reductions read them."""


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """name -> (ports, body lines) of every subcircuit in a netlist."""
    found, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            found[name] = (ports, [])
        elif fields[0] == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(fields)
    return found
