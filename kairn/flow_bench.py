import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_MODELS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CONVERSIONS = 64


def flow_variable(name):
    """A variable of the flow as its Makefile resolves it with the project's config."""
    environment = dict(os.environ, KAIRN_ROOT=str(ROOT), PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                             f"print-{name}"], env=environment, capture_output=True, text=True, check=True)
    found = re.search(rf"^{name}\s*[:=]\s*(\S+)", result.stdout, re.M)
    if found is None:
        raise RuntimeError(f"the flow printed no {name}: {result.stdout.strip()}")
    return found.group(1)


def openroad(script, log, **variables):
    environment = dict(os.environ, KAIRN_ROOT=str(ROOT), **{key: str(value) for key, value in variables.items()})
    with open(log, "w") as out:
        subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / script)], env=environment,
                       stdout=out, stderr=subprocess.STDOUT, check=True)
    return Path(log).read_text()


def number(pattern, text, what):
    found = re.search(pattern, text, re.M)
    if found is None:
        raise RuntimeError(f"no {what} in the report")
    return float(found.group(1))


def slack(results, library, log):
    text = openroad("timing.tcl", log, RESULTS=results, LIBERTY=library)
    if re.search(r"^\[ERROR", text, re.M):
        raise RuntimeError(f"the timing session stopped, see {log}")
    return (number(r"^worst slack max (\S+)", text, "setup slack"),
            number(r"^worst slack min (\S+)", text, "hold slack"))


def activity(results, directory):
    """Switching of the routed netlist over CONVERSIONS conversions, checked code by code."""
    directory.mkdir(exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-I", str(ROOT / "rtl"),
                    "-o", "activity.vvp",
                    str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
                    str(results / "6_final.v"), str(ROOT / "bench/kairn_sar_activity.sv")],
                   cwd=directory, check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", "activity.vvp"], cwd=directory, check=True, capture_output=True,
                          text=True).stdout
    conversions = number(r"^conversions = (\d+)", text, "conversion count")
    errors = number(r"^code_errors = (\d+)", text, "code error count")
    if conversions < CONVERSIONS or errors:
        raise RuntimeError(f"routed netlist read {errors:.0f} wrong codes in {conversions:.0f} conversions")
    return directory / "activity.vcd", int(conversions)


def main():
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = directory / "orfs"
    subprocess.run([str(ROOT / "flow/run_flow.sh"), str(work)], check=True)
    results = work / "results/sky130hd/kairn_sar/base"
    logs = work / "logs/sky130hd/kairn_sar/base"

    route = json.loads((logs / "5_2_route.json").read_text())
    violations = route["detailedroute__route__drc_errors"]
    antenna = route["detailedroute__antenna__violating__nets"]
    print(f"route_violations = {violations}")
    print(f"antenna_violating_nets = {antenna}")

    for corner in ("slow", "fast"):
        library = flow_variable(f"{corner.upper()}_LIB_FILES")
        setup, hold = slack(results, library, directory / f"timing_{corner}.log")
        print(f"{corner} liberty: {Path(library).name}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")

    vcd, conversions = activity(results, directory / "activity")
    library = flow_variable("LIB_FILES")
    text = openroad("power.tcl", directory / "power.log", RESULTS=results, LIBERTY=library, ACTIVITY=vcd)
    if number(r"^unannotated\s+(\d+)", text, "annotation count"):
        raise RuntimeError("pins without switching activity, see power.log")
    groups = {group: number(rf"^{group.capitalize()}\s+\S+\s+\S+\s+\S+\s+(\S+)", text, f"{group} power")
              for group in ("sequential", "combinational", "clock", "total")}
    total = groups.pop("total")
    print(f"typical liberty: {Path(library).name}, activity of {CONVERSIONS} conversions of the routed "
          f"netlist, {conversions} codes checked")
    print(f"power_uw = {total * 1e6:.3f}")
    for group, value in groups.items():
        print(f"{group}_power_uw = {value * 1e6:.3f}")
    print(f"clock_share_pct = {100 * groups['clock'] / total:.1f}")
    for count in ("clock_buffers", "hold_cells"):
        found = number(rf"^{count} = (\d+)", text, count.replace("_", " "))
        print(f"{count} = {found:.0f}")
    cells = number(r"^Design area (\S+) u", text, "design area")
    die = number(r"^die_area_um2 = (\S+)", text, "die area")
    print(f"cell_area_um2 = {cells:.1f}")
    print(f"die_area_um2 = {die:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
