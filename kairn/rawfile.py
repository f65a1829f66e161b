from pathlib import Path

import numpy as np


def read(path):
    """Vectors of an ngspice binary raw file (one real plot), by lower-case name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    names = []
    points = variables = None
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            variables = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1].lower())
    if variables is None or points is None or len(names) != variables:
        raise ValueError(f"{path}: unreadable header")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != points * variables:
        raise ValueError(f"{path}: {values.size} values for {points} points of {variables} vectors")
    table = values.reshape(points, variables)
    return {name: table[:, column] for column, name in enumerate(names)}
