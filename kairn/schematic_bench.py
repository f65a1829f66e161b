"""The schematic core against the extracted core: the same short dac run (bench/schematic_core.sp)
on the blocks' schematic views, the netlists that a user simulates, and on their extraction, side
by side. It compares the sampling gain of the top plates' difference and the step of one unary
cell, the two that the strip capacitors set."""
import os
import re
import sys
from pathlib import Path

from kairn import convert, model_bench, ngspice

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ("sky130_fd_sc_hd__buf_2",)
SCHEMATICS = [ROOT / "spice" / f"{cell}.spice" for cell in ("kairn_bootstrap", "kairn_cdac", "kairn_comparator")]
# the deck's inputs: 0.45 V either side of vcm, a differential +0.9 V in frame a and -0.9 V in b
DIFFERENTIAL_V = 0.9
READINGS = ("mid_a", "low_a", "mid_b", "low_b")


def read(folder):
    """Sampling gain, and the plates' step when ctl7 falls from mid-scale, in volts, of one run."""
    text = (folder / "run.log").read_text()
    values = {}
    for name in READINGS:
        found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if found is None:
            raise ValueError(f"{folder / 'run.log'}: no {name}")
        values[name] = float(found.group(1))
    gain = (values["mid_a"] - values["mid_b"]) / (2 * DIFFERENTIAL_V)
    step = (values["low_a"] - values["mid_a"] + values["low_b"] - values["mid_b"]) / 2
    return gain, step


def difference_pct(value, reference):
    if reference == 0:
        raise ValueError("the extracted core's reading is zero")
    return 100 * (value - reference) / reference


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    convert.kit_subcircuits(KIT_CELLS, directory / "kit_cells.spice")
    extracted = model_bench.compose("schematic_core", directory, folder_name="extracted")
    schematic = model_bench.compose("schematic_core", directory, folder_name="schematic", cells=SCHEMATICS)
    ngspice.run_side_by_side([extracted, schematic], "run.sp", "run.log")
    gain, step = read(extracted)
    schematic_gain, schematic_step = read(schematic)
    differences = (difference_pct(schematic_gain, gain), difference_pct(schematic_step, step))
    print(f"gain_extracted = {gain:.4f}")
    print(f"gain_schematic = {schematic_gain:.4f}")
    print(f"step_extracted_mv = {1e3 * step:.2f}")
    print(f"step_schematic_mv = {1e3 * schematic_step:.2f}")
    print(f"gain_difference_pct = {differences[0]:.2f}")
    print(f"step_difference_pct = {differences[1]:.2f}")
    print(f"difference_pct = {max(abs(value) for value in differences):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, RuntimeError) as error:
        print(f"schematic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
