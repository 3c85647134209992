# ----------------------------------------------------------------------------
# run_logic.py
# Calibration logic testbenches on the RTL and netlist
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VERIF = ROOT / "verif"
RTL = ROOT / "rtl" / "bias_calibration.sv"
NETLIST = ROOT / "build" / "synth" / "bias_calibration.v"

TESTBENCHES = {
    "bench": (VERIF / "bias_calibration_tb.sv", "mismatches", "bias_calibration_tb done"),
    "reset": (VERIF / "bias_calibration_reset.sv", "unknowns", "bias_calibration_reset done"),
}


class LogicError(Exception):
    pass


def cell_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise LogicError("PDK_ROOT is not set")
    verilog = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"{model} not found")
    return models


def design_sources(view):
    if view == "rtl":
        return [], [RTL]
    if not NETLIST.is_file():
        raise LogicError(f"{NETLIST} not found, run make synth")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], [NETLIST, *cell_models()]


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def simulate(work, view, testbench):
    source, count_name, end_line = TESTBENCHES[testbench]
    defines, design = design_sources(view)
    name = f"{testbench}_{view}"
    image = work / f"{name}.vvp"

    # Compile and run
    run(["iverilog", "-g2012", *defines, "-o", str(image), str(source), *map(str, design)],
        work / f"{name}_compile.log")
    output = run(["vvp", "-n", str(image)], work / f"{name}.log")

    # Counts
    if end_line not in output.splitlines():
        raise LogicError(f"{name} did not reach its end, see {work / (name + '.log')}")
    counts = {}
    for key in ("checks", count_name):
        match = re.search(rf"^{key} = (\d+)$", output, re.MULTILINE)
        if match is None:
            raise LogicError(f"{name} printed no {key} line")
        counts[key] = int(match.group(1))
    if counts["checks"] == 0:
        raise LogicError(f"{name} made no check")
    print(f"{name}: {counts['checks']} checks, {counts[count_name]} {count_name}", file=sys.stderr)
    return counts[count_name]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        failures = sum(simulate(work, view, "bench") for view in ("rtl", "netlist"))
        unknowns = sum(simulate(work, view, "reset") for view in ("rtl", "netlist"))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
