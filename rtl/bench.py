#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py  Icarus benches of the code register, failures counted
# ----------------------------------------------------------------------------
"""Run the register's two testbenches in Icarus and print their failures.

A compile error, a simulator crash or a testbench that ends without its
result line exits non-zero, so no such run can read as zero failures.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/code_reg.sv", "rtl/tb/capbank_model.sv"]
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCHES = ["code_reg_tb", "code_reg_reset_tb"]
RESULT = re.compile(r"^RESULT failures=(\d+) checks=(\d+)$", re.MULTILINE)


def die(message):
    print(f"rtl bench: {message}", file=sys.stderr)
    sys.exit(1)


def reset_code(path):
    text = Path(path).read_text()
    bits = {}
    for name, value in re.findall(r"\b(code[0-3])\s*=\s*(\S+)", text):
        if value not in ("0", "1"):
            die(f"{path}: {name} = {value} is not a logic level")
        bits[name] = int(value)
    if len(bits) != 4:
        die(f"{path}: found {sorted(bits)}, expected code3 to code0")
    return sum(bits[f"code{k}"] << k for k in range(4))


def node_totals(path):
    text = Path(path).read_text()
    totals = {}
    for node in ("c1", "cl", "c3"):
        found = re.search(rf"\.param\s+{node}_total\s*=\s*([0-9.eE+-]+)p\b", text)
        if not found:
            die(f"{path}: no {node}_total in pF")
        totals[node] = float(found.group(1)) * 1e3
    return totals


def netlist_sources(netlist):
    if not Path(netlist).is_file():
        die(f"{netlist} is missing")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_MODELS
    for model in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (models / model).is_file():
            die(f"{models / model} is missing")
    return (["-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
            [netlist, "rtl/tb/capbank_model.sv",
             str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")])


def run_bench(name, work, code, totals, defines, sources):
    binary = work / f"{name}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", name]
    compile_command += defines
    if name == "code_reg_tb":
        compile_command += [f"-P{name}.C1_TOTAL_FF={totals['c1']}",
                            f"-P{name}.CL_TOTAL_FF={totals['cl']}",
                            f"-P{name}.C3_TOTAL_FF={totals['c3']}"]
    # The testbench goes first, so its timescale covers the sources too.
    compile_command += [f"rtl/tb/{name}.sv"] + sources
    built = subprocess.run(compile_command, capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        sys.stderr.write(built.stdout + built.stderr)
        die(f"{name} did not compile")

    ran = subprocess.run(["vvp", "-n", str(binary), f"+reset_code={code}"],
                         capture_output=True, text=True)
    (work / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.stderr.write(ran.stdout + ran.stderr)
        die(f"{name} exited with {ran.returncode}")
    results = RESULT.findall(ran.stdout)
    if len(results) != 1:
        sys.stderr.write(ran.stdout + ran.stderr)
        die(f"{name} printed {len(results)} result lines, expected one")
    failures, checks = (int(value) for value in results[0])
    if checks == 0:
        die(f"{name} made no checks")
    for line in ran.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}", file=sys.stderr)
    return failures, checks


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", help="gate-level netlist of code_reg in place of the RTL")
    parser.add_argument("--work", help="folder for binaries and logs")
    args = parser.parse_args()

    work = Path(args.work or os.environ.get("SIGNOFF_DIR", "build/rtl"))
    work.mkdir(parents=True, exist_ok=True)
    defines, sources = [], SOURCES
    if args.netlist:
        defines, sources = netlist_sources(args.netlist)
    code = reset_code("benches/code.sp")
    totals = node_totals("cells/yamgmc.spice")

    total_failures = 0
    for name in BENCHES:
        failures, checks = run_bench(name, work, code, totals, defines, sources)
        short = name.removeprefix("code_reg_").removesuffix("tb").rstrip("_") or "main"
        print(f"{short}_failures = {failures}")
        print(f"{short}_checks = {checks}")
        total_failures += failures
    print(f"reset_code = {code}")
    print(f"failures = {total_failures}")


if __name__ == "__main__":
    main()
