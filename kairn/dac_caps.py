import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from kairn.netlist import subcircuits

ROOT = Path(__file__).resolve().parent.parent
STRIPS = ROOT / "spice" / "kairn_strips.spice"
DRAWING = ROOT / "bench" / "kairn_strips.toml"
PLATES = ("topp", "topn")
# the script's drawing has no substrate tap, so its extraction keeps the substrate as a node of
# its own; in the macro the taps join it to vss, and the script writes both as vss
SUBSTRATE = "untied_substrate"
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


def extract_drawing(folder):
    """Magic's extraction of the layout script's own drawing, by signoff extract, as couplings."""
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", str(DRAWING), "kairn_strips", "--out", str(folder / "log"),
                           "--to", str(folder)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ValueError(f"signoff extract of the script's drawing exited {done.returncode}: "
                         f"{(done.stdout + done.stderr).strip()[-400:]}")
    return couplings(folder / "kairn_strips.spice", "kairn_strips")


def grounded(caps):
    """The couplings with the substrate node taken as vss."""
    joined = defaultdict(float)
    for pair, value in caps.items():
        first, second = ("vss" if net == SUBSTRATE else net for net in pair)
        if first != second:
            joined[tuple(sorted((first, second)))] += value
    return joined


def strip_agreement(script, drawing, drawn):
    """Every capacitance that the script writes (couplings and ground terms) and each plate's
    whole capacitance against the extraction of the script's own drawing ("drawing"); each
    plate's whole capacitance and each strip-to-plate coupling against the drawn kairn_cdac too
    ("kairn_cdac"), whose strip nets also carry the drivers' wiring. By (what, where): the
    difference as a share of the script's value in %, the extracted value and the script's, in fF."""
    found = {}

    def compare(what, where, extracted, expected):
        if expected <= 0:
            raise ValueError(f"the script's {what} is not positive")
        found[(what, where)] = (100 * (extracted - expected) / expected, extracted, expected)

    for pair, value in script.items():
        compare(f"{pair[0]} to {pair[1]}", "drawing", drawing.get(pair, 0.0), value)
    for plate in PLATES:
        whole = top_plate_ff(script, plate)
        compare(f"{plate} whole", "drawing", top_plate_ff(drawing, plate), whole)
        compare(f"{plate} whole", "kairn_cdac", top_plate_ff(drawn, plate), whole)
        for pair, value in script.items():
            if plate in pair and re.fullmatch(r"db?\d", pair[0] if pair[1] == plate else pair[1]):
                compare(f"{pair[0]} to {pair[1]}", "kairn_cdac", drawn.get(pair, 0.0), value)
    return found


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

    drawing = grounded(extract_drawing(Path(os.environ["SIGNOFF_DIR"]) / "strips"))
    found = strip_agreement(script, drawing, extracted)
    for plate in PLATES:
        print(f"{plate}_whole_script_ff = {top_plate_ff(script, plate):.3f}")
        for where in ("drawing", "kairn_cdac"):
            print(f"{plate}_whole_{where}_ff = {found[(f'{plate} whole', where)][1]:.3f}")
    ground = max((key for key in found if key[0].endswith(" to vss")), key=lambda key: abs(found[key][0]))
    worst = max(found, key=lambda key: abs(found[key][0]))
    for label, (what, where) in (("worst_ground", ground), ("worst_strip_cap", worst)):
        share, value, expected = found[(what, where)]
        print(f"{label} = {what} in {where}: {value:.4f} fF against the script's {expected:.4f} fF, {share:+.2f}%")
    print(f"strip_caps_error_pct = {abs(found[worst][0]):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        print(f"dac_caps failed: {error}", file=sys.stderr)
        sys.exit(1)
