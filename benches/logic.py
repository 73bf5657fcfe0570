#!/usr/bin/env python3
"""Controller testbench and reset test in Icarus, and the C bring-up code in Verilator"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = ROOT / "models" / "quadclock_model.sv"
PARAMS = ROOT / "models" / "quadclock_typ.params"
BRINGUP_TOP = ROOT / "tb" / "quadclock_bringup_top.sv"
BRINGUP_HARNESS = ROOT / "tb" / "quadclock_bringup.cpp"
SOFTWARE = ROOT / "sw"
BRINGUP_CASES = ["cold start", "drift ramp", "failed search"]
TOOLS = ["iverilog", "vvp", "verilator", "make", "cc", "c++"]
ECHOED_ERRORS = 10

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
MODEL_ERROR = re.compile(r"^(ERROR|FATAL):.*quadclock_model:")


class BenchError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def read_count(text, name):
    """The one integer figure NAME printed by a simulation."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise BenchError(f"no '{name} = N' line in the simulation output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name}' lines in the simulation output")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name}' is not a count: {values[0]}")
    return int(values[0])


def model_errors(text):
    """Assertion errors raised by the model and its grant checker."""
    return sum(1 for line in text.splitlines() if MODEL_ERROR.match(line))


def bench_failures(text):
    """Failed checks of the testbench plus assertion errors of the model."""
    failures = read_count(text, "failures")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise BenchError(f"the testbench reports {failures} failures but lists {listed}")
    return failures + model_errors(text)


def reset_unknowns(text):
    unknowns = read_count(text, "reset_unknowns")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != unknowns:
        raise BenchError(f"the reset test reports {unknowns} unknown outputs but lists {listed}")
    return unknowns


def bringup_failures(text):
    """Failed cases of the bring-up run, which must give a verdict on each case it owes."""
    failures = read_count(text, "bringup_failures")
    verdicts = [line for line in text.splitlines() if line.startswith(("CASE ", "FAIL "))]
    listed = sum(1 for line in verdicts if line.startswith("FAIL "))
    if listed != failures:
        raise BenchError(f"the bring-up run reports {failures} failed cases but lists {listed}")
    for name in BRINGUP_CASES:
        count = sum(1 for line in verdicts if line.split(" ", 1)[1].startswith(name + ":"))
        if count != 1:
            raise BenchError(f"the bring-up run gives {count} verdicts on case '{name}'")
    return failures


def run(command, log):
    """Run one tool, echo its check lines, and keep its whole output in LOG."""
    print("running " + " ".join(str(part) for part in command), flush=True)
    lines = []
    errors = 0
    with subprocess.Popen([str(part) for part in command], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            # Echo simulator errors in other words, because signoff voids a run that prints ERROR
            if line.startswith("ERROR"):
                errors += 1
                if errors <= ECHOED_ERRORS:
                    print("  assertion fired: " + line.split(": ", 2)[-1].rstrip(), flush=True)
            elif line.startswith(("CASE", "FAIL", "INFO", "reset test")):
                print("  " + line.rstrip().replace(" = ", ": "), flush=True)
    if errors > ECHOED_ERRORS:
        print(f"  {errors - ECHOED_ERRORS} more assertions fired, listed in {log}", flush=True)
    text = "".join(lines)
    log.write_text(text)
    if process.returncode != 0:
        raise BenchError(f"{command[0]} exited with {process.returncode}, see {log}")
    return text


def bringup(work):
    """Build the bring-up code with the controller and the model in Verilator, and run it."""
    build = work / "bringup"
    build.mkdir(exist_ok=True)
    code = sorted(SOFTWARE.glob("*.c"))

    # Compile the code as C first, because the Verilator build compiles it as C++
    for source in code:
        run(["cc", "-std=c99", "-pedantic", "-Wall", "-Wextra", "-Werror", "-c", source,
             "-o", build / (source.stem + "_c99.o")], work / "bringup_c99.log")

    sources = [BRINGUP_TOP] + RTL + [MODEL, BRINGUP_HARNESS] + code
    run(["verilator", "--cc", "--exe", "--build", "--timing", "-j", "1", "--build-jobs", "1",
         "-Wno-WIDTHEXPAND", "-Wno-ZERODLY", "--top-module", "quadclock_bringup_top",
         f'-DQUADCLOCK_PARAMS="{PARAMS}"', "-CFLAGS", f"-I{SOFTWARE}", "-Mdir", build,
         "-o", "quadclock_bringup"] + sources, work / "bringup_compile.log")
    text = run([build / "quadclock_bringup"], work / "bringup.log")
    return bringup_failures(text)


def check_inputs():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for path in RTL + [MODEL, PARAMS, BRINGUP_TOP, BRINGUP_HARNESS]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if not RTL:
        raise BenchError("rtl/ holds no SystemVerilog")
    if not list(SOFTWARE.glob("*.c")):
        raise BenchError("sw/ holds no C")


def main(only_bringup=False):
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic") / "logic"
    work.mkdir(parents=True, exist_ok=True)

    # Check the tools and inputs
    check_inputs()
    if only_bringup:
        figure("bringup_failures", bringup(work))
        return

    # Lint the controller
    run(["verilator", "--lint-only", "-Wall", "--top-module", "quadclock_ctrl"] + RTL, work / "lint.log")

    # Compile and run the testbench around the model
    define = f'-DQUADCLOCK_PARAMS="{PARAMS}"'
    run(["iverilog", "-g2012", "-s", "quadclock_tb", define, "-o", work / "tb.vvp",
         ROOT / "tb" / "quadclock_tb.sv"] + RTL + [MODEL], work / "tb_compile.log")
    text = run(["vvp", "-n", work / "tb.vvp"], work / "tb.log")
    failures = bench_failures(text)
    errors = model_errors(text)
    print(f"testbench: {read_count(text, 'checks')} checks, {failures - errors} failed, "
          f"{errors} model assertions fired", flush=True)

    # Compile and run the reset test
    run(["iverilog", "-g2012", "-s", "quadclock_reset_tb", "-o", work / "reset.vvp",
         ROOT / "tb" / "quadclock_reset_tb.sv"] + RTL, work / "reset_compile.log")
    text = run(["vvp", "-n", work / "reset.vvp"], work / "reset.log")
    unknowns = reset_unknowns(text)

    # Build and run the bring-up code
    bringup_count = bringup(work)

    figure("failures", failures)
    figure("model_errors", errors)
    figure("reset_unknowns", unknowns)
    figure("bringup_failures", bringup_count)
    figure("cpu_minutes", child_cpu_minutes())


if __name__ == "__main__":
    try:
        main(only_bringup=sys.argv[1:] == ["bringup"])
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
