# ---------------------------------------------------------------------------
# vm_coupling.py -- extracted coupling of V_m to mirror nets and TAIL
# ---------------------------------------------------------------------------

"""Post script of the core_step bench. Reads the extracted netlist that the
run simulated (cells.spice in $SIGNOFF_DIR) and prints the wire capacitance
from V_m to the mirror chain's nets and to the comparator's TAIL in fF."""

import os
import sys
from pathlib import Path

CELL = "monitor_core"
MONITOR = "vm"
MIRROR = "xmirror_"
TAIL = "xcomp_tail"


class CouplingError(RuntimeError):
    pass


def couplings(text, cell=CELL, node=MONITOR):
    """Capacitance in fF from node to each other net inside the cell."""
    inside = False
    seen = False
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen |= inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("c"):
            continue
        if len(fields) != 4:
            raise CouplingError(f"unparsed capacitor '{line}'")
        first, second = fields[1].lower(), fields[2].lower()
        try:
            farads = float(fields[3])
        except ValueError:
            raise CouplingError(f"unparsed value in '{line}'") from None
        if node not in (first, second) or first == second:
            continue
        other = second if first == node else first
        result[other] = result.get(other, 0.0) + farads * 1e15
    if not seen:
        raise CouplingError(f"no subcircuit {cell}")
    if not result:
        raise CouplingError(f"no capacitor on {node} in {cell}")
    return result


def figures(result):
    mirror = {net: value for net, value in result.items() if net.startswith(MIRROR)}
    if not mirror:
        raise CouplingError("no capacitor from V_m to a mirror net")
    lines = [f"vm_mirror_ff = {sum(mirror.values()):.3f}",
             f"vm_tail_ff = {result.get(TAIL, 0.0):.3f}"]
    for net, value in sorted(mirror.items(), key=lambda item: -item[1]):
        lines.append(f"vm_mirror_{net[len(MIRROR):]}_ff = {value:.3f}")
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CouplingError("SIGNOFF_DIR is not set")
    netlist = Path(folder) / "cells.spice"
    if not netlist.is_file():
        raise CouplingError(f"no netlist at {netlist}")
    for line in figures(couplings(netlist.read_text())):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (CouplingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
