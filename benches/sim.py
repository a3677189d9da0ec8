# ---------------------------------------------------------------------------
# sim.py -- whole-macro stimulation runs in ngspice
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from benches import measure
from benches.raw import read_raw

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["cells/monitor_core.spice", "cells/monitor.spice", "cells/stimulator.spice",
          "benches/include/stim_macro.spice"]
MACRO = ROOT / "benches" / "include" / "stim_macro.spice"
HD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

MAX_STEP_NS = 250
COMPOUT = "v(xdut.xstim.xmonitor.compout)"

# Bench values of pair.sp, for the benches that compute with them
CLOCK_HZ = 150e3
STORE_F = 100e-9
PUMP_OHM = 200e3
BIAS_A = 50e-9
ELECTRODE_OHM = 100e3
STEP_US_MAX = 130.0         # slowest legal step with margin (23 uA)


class SimulationError(RuntimeError):
    pass


# CPU seconds of every ngspice run of this process, for the bench's record
CPU_SECONDS = []


def cpu_summary():
    return f"ngspice CPU time: {sum(CPU_SECONDS) / 60:.1f} min in {len(CPU_SECONDS)} runs"


@dataclass
class Conditions:
    """Process comes from the header; these may differ from the corner's."""
    vdd: float
    vstore: float
    temp: float


def corner_conditions():
    """The corner's own supply and temperature, from signoff or make."""
    try:
        return Conditions(float(os.environ["SIGNOFF_VDD"]),
                          float(os.environ["SIGNOFF_VSTORE"]),
                          float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise SimulationError(f"corner variable {error} is not set") from None


def work_dir():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "manual"))
    path.mkdir(parents=True, exist_ok=True)
    return path


# ---------------------------------------------------------------------------
# Netlist assembly
# ---------------------------------------------------------------------------

def _text(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing file {path}")
    return path.read_text()


def _without_includes(text):
    return "\n".join(line for line in text.splitlines()
                     if not line.lstrip().lower().startswith(".include"))


def circuit_text():
    """Models, leaf cells and the levels above, as one netlist."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise SimulationError(f"{' and '.join(missing)} not set; run the bench through signoff sim")
    header = _text(os.environ["SIGNOFF_HEADER"])
    cells = _text(os.environ["SIGNOFF_NETLIST"])

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    parts = [header]
    if HD_CELLS not in header:
        parts.append(f".include {pdk}/{HD_CELLS}")
    parts.append(_without_includes(cells))

    # A level that signoff already supplies (a drawn cell's extraction) is
    # left out, so its schematic never shadows the layout.
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", cells, re.MULTILINE | re.IGNORECASE))
    defined = {name.lower() for name in defined}
    for level in LEVELS:
        text = _text(ROOT / level)
        names = {name.lower() for name in
                 re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}
        if names and names <= defined:
            continue
        parts.append(_without_includes(text))
    text = "\n".join(parts)
    return text.replace("$ROOT", str(ROOT))


def mismatch_drawn():
    """True where signoff's header draws a mismatch sample."""
    header = _text(os.environ["SIGNOFF_HEADER"]) if "SIGNOFF_HEADER" in os.environ else ""
    return re.search(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*1\b", header,
                     re.MULTILINE | re.IGNORECASE) is not None


def core_net(path):
    """Probe name of a net inside monitor_core, given as "xmirror.gate".

    The extraction of the drawn core is flat and names an inner net after
    its schematic path with underscores (xmirror_gate), so the name depends
    on which netlist signoff supplied.
    """
    text = _text(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else ""
    match = re.search(r"^\s*\.subckt\s+monitor_core\b(.*?)^\s*\.ends",
                      text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    core = "xdut.xstim.xmonitor.xcore"
    if match:
        flat = path.replace(".", "_").lower()
        body = match.group(1).lower()
        if re.search(rf"\b{re.escape(flat)}\b", body):
            return f"v({core}.{flat})"
        instance = path.split(".")[0].lower()
        if not re.search(rf"^\s*{re.escape(instance)}\s", body, re.MULTILINE):
            raise SimulationError(f"monitor_core has neither net {flat} nor instance {instance}")
    return f"v({core}.{path.lower()})"


# ---------------------------------------------------------------------------
# Co-simulated logic
# ---------------------------------------------------------------------------

def _joined_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def cosim_ports(macro_text):
    """Model path, input count and output count of the d_cosim instance."""
    models = {}
    instance = None
    for line in _joined_lines(macro_text):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".model" and fields[2].lower() == "d_cosim":
            match = re.search(r'sim_args\s*=\s*\[\s*"([^"]+)"', line)
            if not match:
                raise SimulationError(f"d_cosim model {fields[1]} names no sim_args file")
            models[fields[1].lower()] = match.group(1)
        elif line[:1].upper() == "A":
            match = re.fullmatch(r"\s*\S+\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)\s*", line)
            if match and match.group(3).lower() in models:
                instance = (match.group(3).lower(), len(match.group(1).split()),
                            len(match.group(2).split()))
    if instance is None:
        raise SimulationError("the macro has no d_cosim instance")
    model, inputs, outputs = instance
    return models[model].replace("$ROOT", str(ROOT)), inputs, outputs


def vvp_ports(text):
    """Input and output bit counts of the top module of an Icarus vvp file."""
    widths = {"INPUT": 0, "OUTPUT": 0}
    found = False
    for direction, width in re.findall(r"\.port_info\s+\d+\s+/(INPUT|OUTPUT|INOUT)\s+(\d+)", text):
        if direction == "INOUT":
            raise SimulationError("the logic model has an inout port, which d_cosim cannot serve")
        widths[direction] += int(width)
        found = True
    if not found:
        raise SimulationError("the logic model lists no ports")
    return widths["INPUT"], widths["OUTPUT"]


def check_logic_model(macro=MACRO, source=ROOT / "rtl" / "stim_fsm.sv"):
    """Stop before a run whose logic model is missing, stale or mismatched.

    Without this, d_cosim reports the fault, every pair runs to its bound
    with no phase, and the bench goes on for minutes.
    """
    path, inputs, outputs = cosim_ports(_text(macro))
    model = Path(path)
    if not model.is_file():
        raise SimulationError(f"logic model {model} is missing; run make")
    if Path(source).is_file() and Path(source).stat().st_mtime > model.stat().st_mtime:
        raise SimulationError(f"logic model {model} is older than {source}; run make")
    bits = vvp_ports(model.read_text(errors="replace"))
    if bits != (inputs, outputs):
        raise SimulationError(f"logic model has {bits[0]} inputs and {bits[1]} outputs, "
                              f"the macro's d_cosim instance {inputs} and {outputs}")


# ---------------------------------------------------------------------------
# One stimulation pair
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    """RST_N release, START and the supply ramp of a pair run, in us.

    With no ramp the supplies, reference and bias are steady from time zero.
    With one, they rise together from 0 V and reach their values at ramp_us.
    """
    rstn_us: float = 2.0
    start_us: float = 10.0
    ramp_us: float | None = None


EDGE_US = 0.005
START_HIGH_US = 15.0
CHARGER_SIEMENS = 1.0
CHARGER_RELEASE_US = 1.0


def pair_stop_us(code, timing=Timing()):
    """Run length that covers a pair at the slowest legal step."""
    return timing.start_us + 30.0 + 2 * code * STEP_US_MAX + 120.0


def _rise(value, ramp_us):
    return value if ramp_us is None else f"pwl(0 0 {ramp_us:g}u {value})"


def timing_fields(timing):
    """Source values of pair.sp for the supplies, RST_N and START."""
    rstn, start, ramp = timing.rstn_us, timing.start_us, timing.ramp_us
    if ramp is not None and not 0 < ramp < rstn < start:
        raise SimulationError(f"ramp {ramp} us, RST_N {rstn} us and START {start} us "
                              "are out of order")
    if not 0 < rstn < start:
        raise SimulationError(f"RST_N at {rstn} us and START at {start} us are out of order")
    fields = {
        "vdd_wave": _rise("{vdd}", ramp), "pump_wave": _rise("{vstore}", ramp),
        "vref_wave": _rise("0.34", ramp), "bias_wave": _rise("50n", ramp),
        "rstn_wave": f"pwl(0 0 {rstn:g}u 0 {rstn + EDGE_US:g}u {{vdd}})",
        "start_wave": f"pwl(0 0 {start:g}u 0 {start + EDGE_US:g}u {{vdd}} "
                      f"{start + START_HIGH_US:g}u {{vdd}} {start + START_HIGH_US + EDGE_US:g}u 0)",
        "charger": "",
    }
    # The storage cannot follow a fast ramp through 200 kOhm, so a charger
    # of 1 Ohm is let go over 0.5 us once the ramp is over. The last point
    # of the table lies at 1 s, because ngspice carries the slope of the
    # last segment on past the end of a table.
    if ramp is not None:
        release = ramp + CHARGER_RELEASE_US
        fields["charger"] = (f"BCHARGE  pump vstore      i = (v(pump) - v(vstore)) * "
                             f"pwl(time, 0, {CHARGER_SIEMENS:g}, {release * 1e-6:g}, "
                             f"{CHARGER_SIEMENS:g}, {(release + 0.5) * 1e-6:g}, 0, 1, 0)")
    return fields


PAIR_DECK = ROOT / "benches" / "pair.sp"
FIELD = re.compile(r"\{\{\s*(\w+)\s*\}\}")


def fill_deck(template, values):
    """Deck text with every {{field}} replaced; a field left over or unused fails."""
    fields = set(FIELD.findall(template))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise SimulationError(f"deck fields missing {sorted(missing)}, unknown {sorted(unused)}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), template)


def stop_condition(until, vdd, start_us=Timing.start_us):
    """Time, net, sense and level of the breakpoint that ends the run early.

    busy: the pair is over (BUSY low once START has had time to act).
    anodic: the cathodic phase and interphase are over (P1 turns on).
    cathodic: the first phase is over (EN_MON, high from 30 us after START,
    low again).
    end: run to the bound.
    """
    level = f"{vdd / 2:.4f}"
    if until == "busy":
        return start_us + 70, "busy", "<", level
    if until == "anodic":
        return 0, "xdut.p1", ">", level
    if until == "cathodic":
        return start_us + 50, "xdut.en_mon", "<", level
    if until == "end":
        return None, "busy", "<", level
    raise ValueError(f"unknown stop condition {until}")


def pair_deck(code, trim, conditions, stop_us, raw_name, circuit, until="busy", probes=(),
              electrode_ohm=ELECTRODE_OHM, timing=Timing()):
    """benches/pair.sp filled in for one pair."""
    if not 0 <= code <= 7 or not 0 <= trim <= 31:
        raise SimulationError(f"code {code} or trim {trim} out of range")
    after_us, net, sense, level = stop_condition(until, conditions.vdd, timing.start_us)
    values = {
        "code": code, "trim": trim, "circuit": circuit, "raw": raw_name,
        "temp": f"{conditions.temp:g}", "vdd": f"{conditions.vdd:g}",
        "vstore": f"{conditions.vstore:g}", "electrode_ohm": f"{electrode_ohm:g}",
        "stop_us": f"{stop_us:g}", "stop_after_us": f"{stop_us if after_us is None else after_us:g}",
        "stop_net": net, "stop_sense": sense, "stop_level": level,
        "probes": " ".join(probes), "max_step_ns": f"{MAX_STEP_NS:g}",
        **timing_fields(timing),
    }
    for name, bit in zip(("q2", "q1", "q0"), (2, 1, 0)):
        values[name] = (code >> bit) & 1
    for bit in range(5):
        values[f"t{bit}"] = (trim >> bit) & 1
    return fill_deck(_text(PAIR_DECK), values)


def _spice_environment():
    """Environment whose start-up file sets ngbehavior=hsa, as under signoff.

    Without it the decks run in another compatibility mode, which changed
    the count of a pair, so a missing start-up file stops the run.
    """
    environment = dict(os.environ)
    folder = Path(environment.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "spice")))
    init = folder / ".spiceinit"
    if not init.is_file() or "ngbehavior=hsa" not in init.read_text():
        raise SimulationError(f"{init} is missing or does not set ngbehavior=hsa; run make")
    return environment


def run_deck(name, body):
    """Run the deck text body as name/name.sp with ngspice, return the log."""
    folder = work_dir() / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder,
                                   env=_spice_environment(), stdout=handle,
                                   stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time, apart from the pairs beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS.append(usage.ru_utime + usage.ru_stime)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode}; see {log}")
    for pattern in (r"^Error", r"simulation\(s\) aborted", r"Timestep too small",
                    r"can't find model", r"unknown subckt"):
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if match:
            raise SimulationError(f"ngspice: '{match.group(0).strip()}'; see {log}")
    return text


def write_circuit(name):
    """Models, cells and levels as name/circuit.spice, for the deck to include."""
    folder = work_dir() / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "circuit.spice"
    path.write_text(circuit_text() + "\n")
    return path.name


def check_run_end(log, last_time, stop_s, until):
    """Raise unless the transient ended at its stop condition or its bound.

    ngspice keeps the message of the first failed Newton attempt of the
    operating point, which it prints in place of "pause requested" when a
    stop condition ends the run. That message is accepted only where the
    operating point needed gmin or source stepping, and never after the
    transient has begun.
    """
    match = re.search(r"^doAnalyses: (.*)$", log, re.MULTILINE)
    stopped = re.search(r"condition met: stop", log) is not None
    reached_bound = last_time >= stop_s * (1 - 1e-9)
    if match:
        message = match.group(1).strip()
        before_transient = log.split("Initial Transient Solution")[0]
        stale = message == "Too many iterations without convergence" and \
            re.search(r"(gmin|source) stepping", before_transient) is not None
        if not stopped or not (message == "pause requested" or stale):
            raise SimulationError(f"the transient ended on '{message}' at "
                                  f"{last_time * 1e6:.3f} us")
    elif not reached_bound:
        raise SimulationError(f"the transient ended at {last_time * 1e6:.3f} us, "
                              f"before its bound of {stop_s * 1e6:.3f} us")
    if until == "anodic" and not stopped:
        raise SimulationError("the anodic phase never started")
    if until == "cathodic" and not stopped:
        raise SimulationError("the cathodic phase never ended")


def raw_name(probe):
    """Name under which ngspice writes a saved vector to the raw file."""
    probe = probe.lower()
    return f"i({probe})" if probe.startswith("@") else probe


def pair_workers(count):
    """Pairs of one bench run at once: all of them, or at most PAIR_JOBS."""
    limit = os.environ.get("PAIR_JOBS", "").strip()
    if not limit:
        return max(1, count)
    if not limit.isdigit() or int(limit) < 1:
        raise SimulationError(f"PAIR_JOBS={limit} is not a positive whole number")
    return max(1, min(count, int(limit)))


def run_pairs(jobs):
    """Run several pairs side by side, one ngspice process and folder each.

    jobs maps a key to the keyword arguments of run_pair; the result maps the
    same keys to (pair, waves). The first failure is raised after all end.
    """
    with ThreadPoolExecutor(max_workers=pair_workers(len(jobs))) as pool:
        futures = {key: pool.submit(run_pair, **arguments) for key, arguments in jobs.items()}
    return {key: future.result() for key, future in futures.items()}


def run_pair(code, trim, conditions, name=None, until="busy", probes=(),
             electrode_ohm=ELECTRODE_OHM, stop_us=None, timing=Timing()):
    check_logic_model()
    name = name or f"pair_c{code}_t{trim}"
    stop_us = stop_us or pair_stop_us(code, timing)
    probes = list(probes) + ([COMPOUT] if COMPOUT not in probes else [])
    waves = _run_pair_once(code, trim, conditions, name, until, probes, electrode_ohm, stop_us,
                           timing)

    # A STEP that follows no comparator decision is the one-shot latch
    # jumping in one solver step. Its charge is wrong, so the run fails
    # rather than being repeated.
    lonely = measure.steps_without_decision(waves["time"], waves["v(xdut.step)"],
                                            waves[COMPOUT], conditions.vdd)
    if lonely:
        raise SimulationError(f"{name}: STEP with no comparator decision at "
                              f"{', '.join(f'{t * 1e6:.2f}' for t in lonely)} us, a solver "
                              f"jump of the one-shot latch; see {name}.log")
    pair = measure.pair_from_waveforms(code, waves["time"], waves["v(e1)"], waves["v(e2)"],
                                       waves["v(xdut.en_mon)"], waves["v(xdut.step)"],
                                       conditions.vdd)
    return pair, waves


def _run_pair_once(code, trim, conditions, name, until, probes, electrode_ohm, stop_us,
                   timing):
    raw = f"{name}.raw"
    circuit = write_circuit(name)
    deck = pair_deck(code, trim, conditions, stop_us, raw, circuit, until, probes,
                     electrode_ohm, timing)
    text = run_deck(name, deck)
    path = work_dir() / name / raw
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {raw}")
    if f"Doing analysis at TEMP = {conditions.temp:.6f}" not in text:
        raise SimulationError(f"the run did not report {conditions.temp} C; see {name}.log")
    waves = read_raw(path)
    if "time" not in waves or len(waves["time"]) < 2:
        raise SimulationError(f"{raw} holds no transient")
    try:
        check_run_end(text, float(waves["time"][-1]), stop_us * 1e-6, until)
    except SimulationError as error:
        raise SimulationError(f"{error}; see {name}.log") from None
    needed = ["time", "v(e1)", "v(e2)", "v(xdut.en_mon)", "v(xdut.step)"]
    needed += [raw_name(probe) for probe in probes]
    missing = [vector for vector in needed if vector not in waves]
    if missing:
        raise SimulationError(f"{raw} lacks {missing}")
    return waves
