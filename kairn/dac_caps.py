import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from kairn.netlist import subcircuits

ROOT = Path(__file__).resolve().parent.parent
STRIPS = ROOT / "spice" / "kairn_strips.spice"
BITS = range(10)
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}


def farads_to_ff(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:([afpnu])f?)?", text.lower())
    if not found:
        raise ValueError(f"unparsed capacitance {text!r}")
    value = float(found.group(1))
    return value * SCALE[found.group(2)] if found.group(2) else value * 1e15


def couplings(path, cell):
    """Capacitance between each pair of nets of one subcircuit, in fF, both orders summed."""
    found = subcircuits(Path(path).read_text()).get(cell)
    if found is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    caps = defaultdict(float)
    for fields in found[1]:
        if not fields[0].startswith("c"):
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}: capacitor line {' '.join(fields)!r}")
        value = next((field for field in fields[3:] if "=" not in field), None)
        if value is None:
            raise ValueError(f"{path}: capacitor with no value {' '.join(fields)!r}")
        first, second = fields[1], fields[2]
        if first != second:
            caps[tuple(sorted((first, second)))] += farads_to_ff(value)
    if not caps:
        raise ValueError(f"{path}: {cell} holds no capacitance")
    return caps


def weights(caps):
    """Each DAC cell's switched capacitance on each top plate: d to topp less db to topp, and the
    mirror on topn."""
    def cap(first, second):
        return caps.get(tuple(sorted((first, second))), 0.0)

    table = {}
    for bit in BITS:
        table[("topp", bit)] = cap(f"d{bit}", "topp") - cap(f"db{bit}", "topp")
        table[("topn", bit)] = cap(f"db{bit}", "topn") - cap(f"d{bit}", "topn")
    return table


def top_plate_ff(caps, top):
    return sum(value for pair, value in caps.items() if top in pair)


def script_error_pct(extracted, script):
    """Largest difference of a weight from the script's, as a share of the script's weight."""
    errors = {}
    for key, expected in script.items():
        if expected <= 0:
            raise ValueError(f"the script's weight {key} is not positive")
        errors[key] = 100 * (extracted[key] - expected) / expected
    worst = max(errors, key=lambda key: abs(errors[key]))
    return errors[worst], worst


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    extracted = couplings(netlist, "kairn_cdac")
    script = couplings(STRIPS, "kairn_strips")
    drawn, planned = weights(extracted), weights(script)
    error, (top, bit) = script_error_pct(drawn, planned)
    for side in ("topp", "topn"):
        switched = sum(drawn[(side, bit)] for bit in BITS)
        total = top_plate_ff(extracted, side)
        print(f"{side}_switched_ff = {switched:.3f}")
        print(f"{side}_wiring_ff = {total:.3f}")
        print(f"{side}_alpha_wiring = {switched / total:.4f}")
    print("weights_ff = " + " ".join(f"{drawn[('topp', bit)]:.4f}" for bit in BITS))
    print(f"worst_weight = {top} bit {bit}: {drawn[(top, bit)]:.4f} fF against {planned[(top, bit)]:.4f} fF")
    print(f"script_error_pct = {abs(error):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"dac_caps failed: {error}", file=sys.stderr)
        sys.exit(1)
