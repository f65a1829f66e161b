import re
from pathlib import Path

import numpy as np


def _block(text, start):
    # text[start] is an opening brace; return the index after its closing brace
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ValueError("unbalanced braces in Liberty text")


def _group(text, kind, name):
    match = re.search(r'\b%s\s*\(\s*"?%s"?\s*\)\s*\{' % (kind, name), text)
    if match is None:
        raise KeyError(f"{kind} {name} not found")
    return text[match.end() - 1:_block(text, match.end() - 1)]


def _numbers(text):
    return np.array([float(value) for value in re.findall(r"[-+0-9.eE]+", text)])


def _table(text, kind):
    body = _group(text, kind, r'[^"]*')
    index_1 = _numbers(re.search(r'index_1\s*\(\s*"([^"]*)"', body).group(1))
    index_2 = _numbers(re.search(r'index_2\s*\(\s*"([^"]*)"', body).group(1))
    values = _numbers(re.search(r"values\s*\((.*?)\)\s*;", body, re.S).group(1))
    if values.size != index_1.size * index_2.size:
        raise ValueError(f"{kind} table has {values.size} values for a "
                         f"{index_1.size} by {index_2.size} grid")
    return index_1, index_2, values.reshape(index_1.size, index_2.size)


def _interpolate(table, slew, load):
    index_1, index_2, values = table
    along_load = np.array([np.interp(load, index_2, row) for row in values])
    return float(np.interp(slew, index_1, along_load))


def arc_delay_ns(library, cell, pin, related, slew_ns, load_pf):
    """Worse of rise and fall delay of one timing arc, in ns."""
    text = Path(library).read_text()
    cell_text = _group(text, "cell", re.escape(cell))
    pin_text = _group(cell_text, "pin", re.escape(pin))
    for match in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_text):
        body = pin_text[match.end() - 1:_block(pin_text, match.end() - 1)]
        found = re.search(r'related_pin\s*:\s*"([^"]+)"', body)
        if found and found.group(1) == related and "cell_rise" in body and "cell_fall" in body:
            return max(_interpolate(_table(body, "cell_rise"), slew_ns, load_pf),
                       _interpolate(_table(body, "cell_fall"), slew_ns, load_pf))
    raise KeyError(f"no {related} to {pin} arc in {cell}")
