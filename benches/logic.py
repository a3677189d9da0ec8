# ---------------------------------------------------------------------------
# logic.py -- RTL bench and reset test of stim_fsm in Icarus
# ---------------------------------------------------------------------------

"""Compile the FSM from this tree's rtl/ and run its Icarus benches."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

RTL = Path("rtl/stim_fsm.sv")
BENCH = Path("benches/logic/stim_fsm_tb.sv")
RESET_BENCH = Path("benches/logic/reset_tb.sv")
DEFAULT_WORK = Path("build/logic/bench")
SHOWN_MISSES = 10

CASES = (
    "code_0", "code_1", "code_2", "code_3", "code_4", "code_5", "code_6", "code_7",
    "no_step", "anodic_dead", "slow_step",
    "timeout_edge", "timeout_late", "anodic_timeout_edge", "anodic_timeout_late",
    "trim_change", "start_busy", "reset_mid_phase", "fault_hold", "clock_gate",
)

FIGURE = re.compile(r"^(\w+)\s*=\s*(-?\d+)\s*$")


class LogicError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def figures(text):
    """Integer figures printed as 'name = N'; a name printed twice is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.group(1), int(match.group(2))
            if name in found:
                raise LogicError(f"{name} printed twice")
            found[name] = value
    return found


def parse_case(text, name):
    """Failed checks of one case, from its verdict line and its count."""
    verdicts = re.findall(rf"^case {re.escape(name)} (pass|MISS)\s*$", text, re.MULTILINE)
    if len(verdicts) != 1:
        raise LogicError(f"case {name}: {len(verdicts)} verdict lines")
    failed = figures(text).get("checks_failed")
    if failed is None:
        raise LogicError(f"case {name}: no checks_failed line")
    if failed < 0 or (verdicts[0] == "pass") != (failed == 0):
        raise LogicError(f"case {name}: verdict {verdicts[0]} with {failed} failed checks")
    return failed


def parse_reset(text):
    """Unknown output and register counts, checked against the names listed."""
    found = figures(text)
    counts = []
    for figure, prefix in (("unknown_outputs", "unknown output "),
                           ("unknown_registers", "unknown register ")):
        if figure not in found:
            raise LogicError(f"no {figure} line")
        names = [line[len(prefix):].strip() for line in text.splitlines()
                 if line.startswith(prefix)]
        if found[figure] != len(names):
            raise LogicError(f"{figure} = {found[figure]} with {len(names)} names listed")
        counts.append((found[figure], names))
    return counts[0], counts[1]


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_WORK)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(bench, image):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(RTL)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {bench}:\n{result.stderr}")


def simulate(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image.resolve()), *plusargs],
                            capture_output=True, text=True, cwd=image.parent)
    if result.returncode != 0:
        raise LogicError(f"vvp {' '.join(plusargs)} exited {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def run_bench(work):
    image = work / "stim_fsm_tb.vvp"
    compile_bench(BENCH, image)
    failures = 0
    for name in CASES:
        text = simulate(image, f"+case={name}")
        failed = parse_case(text, name)
        failures += failed
        print(f"{name:22s} {'pass' if failed == 0 else f'MISS ({failed} checks)'}")
        misses = [line for line in text.splitlines() if line.startswith("check failed")]
        for line in misses[:SHOWN_MISSES]:
            print(f"    {line}")
        if len(misses) > SHOWN_MISSES:
            print(f"    and {len(misses) - SHOWN_MISSES} more")
    print(f"failures = {failures}")


def run_reset(work):
    image = work / "reset_tb.vvp"
    compile_bench(RESET_BENCH, image)
    (outputs, output_names), (registers, register_names) = parse_reset(simulate(image))
    for name in output_names:
        print(f"unknown output {name}")
    for name in register_names:
        print(f"register unknown one clock after release: {name}")
    print(f"unknown_outputs = {outputs}")
    print(f"unknown_registers = {registers}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("bench", "reset"))
    arguments = parser.parse_args(argv)

    wall = time.monotonic()
    try:
        work = work_folder()
        if arguments.bench == "bench":
            run_bench(work)
        else:
            run_reset(work)
    except (LogicError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"CPU {children.ru_utime + children.ru_stime:.1f} s, "
              f"wall {time.monotonic() - wall:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
