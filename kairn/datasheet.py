import argparse
import csv
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/kairn.toml")
TABLE = Path("doc/datasheet_table.rst")
BUDGET = Path("doc/datasheet_budget.rst")
AREA = Path("doc/datasheet_area.rst")
CORE = Path("spice/kairn_core.spice")
HEADER = ["row", "where", "value", "unit", "netlist"]

SOURCES = {
    "model": "model",
    "track": "extracted layout",
    "sampling": "extracted layout",
    "comparator": "extracted layout",
    "dac": "extracted layout",
    "threshold": "extracted layout",
    "offset": "extracted layout",
    "convert": "extracted layout",
    "dac_caps": "extracted layout",
    "schematic": "schematic against extracted layout",
    "logic": "logic simulation",
    "flow": "routed flow",
}
# the model's agreement with the transistors is the model's own figure
MODEL_FIGURES = {"convert.model_difference_lsb"}


def read_config(path):
    """Corners, bench names and spec rows of a configuration and the files it includes; the
    included rows come first, as in signoff's own table."""
    config = tomllib.loads(Path(path).read_text())
    corners, benches, rows = [], set(), []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = read_config(ROOT / name)
        corners += more[0]
        benches |= more[1]
        rows += more[2]
    corners += [corner["name"] for corner in config.get("corner", [])]
    benches |= {bench["name"] for bench in config.get("bench", [])}
    rows += config.get("spec", [])
    return corners, benches, rows


def source(row):
    bench = row["figure"].split(".")[0]
    if row["figure"] in MODEL_FIGURES:
        return "model"
    if bench not in SOURCES:
        raise ValueError(f"row {row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def read_values(path):
    """Lines of a values.csv by row name, each (where, value, unit, netlist), in file order."""
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}:1: expected the header {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER) or not fields[0] or not fields[1]:
            raise ValueError(f"{path}:{number}: unparsed line {','.join(fields)!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed value {','.join(fields)!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: value not finite {','.join(fields)!r}")
        values.setdefault(fields[0], []).append((fields[1], value, fields[3], fields[4]))
    return values


def expected_lines(row, corners):
    if row.get("statistic") == "3sigma":
        return 2
    if "statistic" in row:
        return 1
    named = len(row.get("corners", [])) or None
    if "samples" in row:
        return row["samples"] * (named or 1)
    return named or len(corners)


def margin(row, value):
    """Distance inside the row's limits, negative outside.

    The two 3sigma lines are the mean less and plus three sigma of a figure centred on zero, such as
    the comparator's offset, so a max is held against their magnitude and the line farther from
    zero is the worst. Signoff's own figure for such a row is the greater line."""
    two_sided = row.get("statistic") == "3sigma"
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - (abs(value) if two_sided else value))
    if not margins:
        raise ValueError(f"row {row['name']}: no min or max")
    return min(margins)


def number(value):
    return f"{value:.5g}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    bounds = []
    if "min" in row:
        bounds.append(f"≥ {number(row['min'])}")
    if "max" in row:
        bounds.append(f"≤ {number(row['max'])}")
    either = ", either sign" if row.get("statistic") == "3sigma" and "max" in row else ""
    return ", ".join(bounds) + unit + either + (" (stretch)" if row.get("stretch") else "")


def gather(rows, corners, benches, values):
    """One table entry a row, and the rows that this run left without a figure."""
    values, entries, missing = dict(values), [], []
    for row in rows:
        lines = values.pop(row["name"], [])
        entry = {"name": row["name"], "limit": limit(row), "source": source(row)}
        if not lines:
            bench = row["figure"].split(".")[0]
            entry["status"] = "not measured" if bench in benches else "not in this run"
            entry.update(worst="", where="")
            missing.append(f"{row['name']}: {entry['status']} ({row['figure']})")
            entries.append(entry)
            continue

        for where, _, unit, _ in lines:
            if unit != row.get("unit", ""):
                raise ValueError(f"row {row['name']} at {where}: unit {unit!r}, "
                                 f"the configuration says {row.get('unit', '')!r}")

        # a run on other than the configured netlists, such as the schematic, says so
        netlists = sorted({line[3] for line in lines} - {"configured"})
        if netlists:
            entry["source"] += f" ({', '.join(netlists)} netlist)"

        where, value, unit, _ = min(lines, key=lambda line: margin(row, line[1]))
        entry["worst"] = number(value) + (f" {unit}" if unit else "")
        entry["where"] = where
        expected = expected_lines(row, corners)
        if len(lines) != expected:
            entry["status"] = f"incomplete, {len(lines)} of {expected} lines"
            missing.append(f"{row['name']}: {entry['status']}")
        else:
            entry["status"] = "pass" if margin(row, value) >= 0 else "miss"
            if row.get("stretch"):
                entry["status"] += " (stretch)"
        entries.append(entry)
    if values:
        raise ValueError("values for rows that the configuration does not have: " + ", ".join(values))
    return entries, missing


def table(entries, run):
    columns = [("Row", "name"), ("Limit", "limit"), ("Worst", "worst"), ("Where", "where"),
               ("Source", "source"), ("Status", "status")]
    lines = [f".. generated by kairn/datasheet.py from the signoff run in {run}", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for heading in [dict((key, title) for title, key in columns)] + entries:
        for index, (_, key) in enumerate(columns):
            lines.append(f"   {'*' if index == 0 else ' '} - {heading[key]}".rstrip())
    return "\n".join(lines) + "\n"


# error terms of the model bench's breakdown, in the order of the budget
TERMS = (("ktc", "kT/C of both top plates"),
         ("comparator_noise_estimate", "comparator noise, estimate from .noise"),
         ("weight", "capacitor weight error, extracted"),
         ("distortion", "sampling distortion, fitted"),
         ("quantization", "quantization"))


def log_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
    return figures


def budget(run, rows, values):
    """The error budget at the corner of the lowest model ENOB, from that corner's model log, with
    the dac settling error of the same run; each term against the noise that the ENOB row allows."""
    enob = next(row for row in rows if row["name"] == "enob")
    corner = min(values["enob"], key=lambda line: line[1])[0]
    log = run / "spec" / "model" / corner / "command.log"
    figures = log_figures(log)
    needed = [f"error_{name}_mv" for name, _ in TERMS] + ["sine_rms_mv", "alpha", "budget_enob_bits"]
    absent = [name for name in needed if name not in figures]
    if absent:
        raise ValueError(f"{log}: no {', '.join(absent)}")
    settling = max((line for line in values.get("dac_settling", []) if line[0] == corner),
                   key=lambda line: line[1], default=None)
    if settling is None:
        raise ValueError(f"no dac_settling figure at {corner}")

    sinad = 6.02 * enob["min"] + 1.76
    allowed = figures["sine_rms_mv"] / 10 ** (sinad / 20)
    entries = [(title, figures[f"error_{name}_mv"]) for name, title in TERMS]
    # the settling error is a bound at the comparator's edge, counted here as if it were rms
    entries.insert(4, ("incomplete dac settling, bound", settling[1] * 1.8 / 256 * 1e3))
    total = math.sqrt(sum(value ** 2 for _, value in entries))
    lines = [f".. generated by kairn/datasheet.py from the signoff run in {run}, model at {corner}", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Term", "     - mV rms", "     - Share of the allowed noise power"]
    for title, value in entries + [("total", total), ("allowed by the ENOB row", allowed)]:
        lines += [f"   * - {title}", f"     - {value:.3f}", f"     - {100 * (value / allowed) ** 2:.1f} %"]
    lines += ["", f"The budget is taken at {corner}, where the model's ENOB is lowest, with the extracted "
              f"α of {figures['alpha']:.4f}. The {enob['min']}-bit row allows {sinad:.1f} dB SINAD, "
              f"which is {allowed:.3f} mV rms beside the sine's {figures['sine_rms_mv']:.1f} mV rms. "
              f"The model's own terms add up to {figures['budget_enob_bits']:.2f} bits."]
    return "\n".join(lines) + "\n"


# drawn blocks of the core, in the order of the area table
BLOCKS = (("kairn_cdac", "the DAC with its drivers and top-plate switches"),
          ("kairn_bootstrap", "the bootstrapped sampling switch"),
          ("kairn_comparator", "the comparator with its SR latch"))
LOGIC = ("die_area_um2", "cell_area_um2")


def placements(core, names):
    """How many instances of each named block the core's netlist holds."""
    text = re.sub(r"\n\+", " ", Path(core).read_text())
    counts = dict.fromkeys(names, 0)
    for line in text.splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) > 1 and fields[0][0] in "xX" and fields[-1] in counts:
            counts[fields[-1]] += 1
    absent = [name for name, count in counts.items() if not count]
    if absent:
        raise ValueError(f"{core}: no instance of {', '.join(absent)}")
    return counts


def block_area(folder, name):
    """A block's CELL.area_um2 from the report.json of its own configuration's run."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ValueError(f"{path}: no report, so no area for {name}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: unparsed report, {error}") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise ValueError(f"{path}: not a report of {name}")
    figure = f"{name}.area_um2"
    figures = report.get("figures")
    value = figures.get(figure) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{path}: no figure {figure}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{path}: {figure} = {value} is not an area")
    return float(value)


def logic_areas(run):
    """Die and cell area of the routed logic, from the flow bench's log in the run."""
    logs = sorted((Path(run) / "spec" / "flow").glob("*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"{run}: {len(logs)} flow bench logs, where one is needed")
    text = logs[0].read_text()
    areas = {}
    for name in LOGIC:
        printed = set(re.findall(rf"^{name} = (.*?)\s*$", text, re.M))
        if len(printed) != 1:
            raise ValueError(f"{logs[0]}: {name} printed {len(printed)} different ways, where one is needed")
        try:
            value = float(printed.pop())
        except ValueError:
            raise ValueError(f"{logs[0]}: unparsed {name}") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{logs[0]}: {name} = {value} is not an area")
        areas[name] = value
    if areas["cell_area_um2"] > areas["die_area_um2"]:
        raise ValueError(f"{logs[0]}: cell area {areas['cell_area_um2']} is above the die area "
                         f"{areas['die_area_um2']}")
    return areas, logs[0]


def area(run, blocks, core):
    """The area table: each drawn block as often as the core places it, the routed logic's die,
    and the macro as the sum of them."""
    counts = placements(core, [name for name, _ in BLOCKS])
    drawn = [(name, title, counts[name], block_area(Path(blocks) / name, name)) for name, title in BLOCKS]
    logic, log = logic_areas(run)
    total = sum(count * value for _, _, count, value in drawn) + logic["die_area_um2"]

    folders = ", ".join(str(Path(blocks) / name) for name, _ in BLOCKS)
    lines = [f".. generated by kairn/datasheet.py from the signoff runs in {folders} and the flow bench "
             f"log {log}", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Part", "     - Area (µm²)", "     - Source"]
    for name, title, count, value in drawn:
        placed = "" if count == 1 else " (placed twice)" if count == 2 else f" (placed {count} times)"
        shown = number(value) if count == 1 else f"{count} × {number(value)}"
        lines += [f"   * - {name}, {title}{placed}", f"     - {shown}", "     - drawn, bounding box"]
    lines += ["   * - kairn_sar, the routed logic",
              f"     - {number(logic['die_area_um2'])} (cells {number(logic['cell_area_um2'])})",
              "     - routed flow, die area",
              "   * - macro", f"     - {number(total)}", "     - sum of the parts, estimate"]
    lines += [""] + textwrap.wrap(
        "The drawn areas are the bounding boxes that each block's own sign-off configuration reports, "
        "and the routed logic's are the die and cell areas of the flow bench. The core's top level is "
        "not drawn yet, so the macro's area is the sum of the parts. It leaves out the comparator clock "
        "buffer and the wiring between the blocks, and it will stay an estimate until the macro is "
        "drawn.", 100)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from a signoff run")
    parser.add_argument("run", type=Path, help="signoff output folder, such as build/signoff/kairn")
    parser.add_argument("--config", type=Path, default=ROOT / CONFIG)
    parser.add_argument("--out", type=Path, default=ROOT / TABLE)
    parser.add_argument("--budget", type=Path, default=ROOT / BUDGET)
    parser.add_argument("--area", type=Path, default=ROOT / AREA)
    parser.add_argument("--blocks", type=Path, help="folder of the blocks' own runs, by default the run's parent")
    parser.add_argument("--core", type=Path, default=ROOT / CORE)
    arguments = parser.parse_args(argv)
    blocks = arguments.blocks or arguments.run.parent
    try:
        areas = area(arguments.run, blocks, arguments.core)
        corners, benches, rows = read_config(arguments.config)
        values = read_values(arguments.run / "spec" / "values.csv")
        entries, missing = gather(rows, corners, benches, values)
        errors = budget(arguments.run, rows, values)
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    arguments.area.write_text(areas)
    for line in missing:
        print(f"datasheet: {line}", file=sys.stderr)
    arguments.out.write_text(table(entries, arguments.run))
    arguments.budget.write_text(errors)
    return 0


if __name__ == "__main__":
    sys.exit(main())
