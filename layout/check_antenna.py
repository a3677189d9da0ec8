# ---------------------------------------------------------------------------
# check_antenna.py -- Magic antenna check of drawn GDS files
# ---------------------------------------------------------------------------

"""Runs Magic's antennacheck on each GDS (top cell named as the file) with the
kit's magicrc and reads its log. Exits 1 on any gate over the kit's ratio and
2 when the check cannot run or its log cannot be read."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SCRIPT = """\
crashbackups stop
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
puts "UNIT [cif scale out]"
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
"""

# Without "debug" Magic prints nothing per gate and only leaves feedback
# entries, so a clean log and a silent one look alike. The log must
# therefore show the cell read, extracted and checked to the end.
START = "Running antenna checks."
END = "antennacheck finished."
VIOLATION = [
    re.compile(r"Cell: (?P<cell>\S+)$"),
    re.compile(r"Antenna violation detected at plane (?P<plane>\S+)( contact)?$"),
    re.compile(r"Effective antenna ratio (?P<ratio>[0-9.eE+-]+) > limit (?P<limit>[0-9.eE+-]+)$"),
    re.compile(r"Gate rect \((?P<x1>-?\d+) (?P<y1>-?\d+)\) to \((?P<x2>-?\d+) (?P<y2>-?\d+)\)$"),
    re.compile(r"Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"),
]
MENTION = re.compile(r"violation|ratio|Gate rect|Antenna rect|^Cell:", re.IGNORECASE)


class CheckError(RuntimeError):
    pass


def parse(text, cell):
    """Violations in a Magic log as dicts (cell, plane, ratio, limit, gate
    corner in um); CheckError where the log is not a finished check."""
    lines = [line.strip() for line in text.splitlines()]
    if f'Reading "{cell}".' not in lines:
        raise CheckError(f"cell {cell} was not read from the GDS")
    if not any(line.startswith(f"Extracting {cell} into") for line in lines):
        raise CheckError(f"cell {cell} was not extracted")
    units = [line for line in lines if line.startswith("UNIT ")]
    if len(units) != 1:
        raise CheckError("no unit line")
    try:
        unit = float(units[0].split()[1])
    except (IndexError, ValueError):
        raise CheckError(f"unreadable unit line '{units[0]}'") from None
    if lines.count(START) != 1 or lines.count(END) != 1:
        raise CheckError("the antenna check did not run exactly once to its end")

    # Magic writes each violation to stderr, so the blocks keep their own
    # order but may come before or after the end line in a merged log.
    violations = []
    index = 0
    while index < len(lines):
        block = lines[index:index + len(VIOLATION)]
        if not VIOLATION[0].match(lines[index]):
            if MENTION.search(lines[index]):
                raise CheckError(f"unparsed line '{lines[index]}'")
            index += 1
            continue
        fields = {}
        for pattern, line in zip(VIOLATION, block + [""] * len(VIOLATION)):
            match = pattern.match(line)
            if not match:
                raise CheckError(f"unparsed violation at '{line}'")
            fields.update(match.groupdict())
        violations.append({
            "cell": fields["cell"],
            "plane": fields["plane"],
            "ratio": float(fields["ratio"]),
            "limit": float(fields["limit"]),
            "gate_um": (int(fields["x1"]) * unit, int(fields["y1"]) * unit),
        })
        index += len(VIOLATION)
    return violations


def run(gds, work):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise CheckError(f"no such file: {gds}")
    magic = shutil.which("magic")
    if magic is None:
        raise CheckError("magic is not on the PATH")
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise CheckError(f"no kit magicrc at {rcfile}")
    cell = gds.stem
    folder = Path(work).resolve() / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "antenna.tcl").write_text(SCRIPT.format(gds=gds, cell=cell))
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "antenna.tcl"],
                            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log = result.stdout
    (folder / "antenna.log").write_text(log)
    if result.returncode:
        raise CheckError(f"magic exited {result.returncode} on {gds.name}")
    return cell, parse(log, cell)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--work", default="build/antenna", help="folder for Magic's files")
    arguments = parser.parse_args(argv)
    failed = False
    for gds in arguments.gds:
        try:
            cell, violations = run(gds, arguments.work)
        except CheckError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(f"{cell}: antenna violations = {len(violations)}")
        for item in violations:
            x, y = item["gate_um"]
            print(f"  antenna ratio {item['ratio']:.1f} > {item['limit']:.0f} on {item['plane']}, "
                  f"gate at ({x:.3f}, {y:.3f}) um in {item['cell']}")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
