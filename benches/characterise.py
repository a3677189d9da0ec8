# ---------------------------------------------------------------------------
# characterise.py -- in-situ block figures of the macro for the model
# ---------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass

import numpy as np

from benches import sim
from model import Blocks, Noise

CORE = "xdut.xstim.xmonitor.xcore"
KIT_PFET = "sky130_fd_pr__pfet_01v8"


class CharacteriseError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def _subcircuits(text):
    """{name: (ports, [device lines])} with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits = {}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            circuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            circuits[current][1].append([field.lower() for field in fields])
    return circuits


def _instance(fields):
    """Nets and subcircuit name of an X line, parameters dropped."""
    nodes = [field for field in fields[1:] if "=" not in field]
    return nodes[:-1], nodes[-1]


def output_unit_signs(text, net="vm", gate_tag="park"):
    """{probe path: sign of its drain current} of the stage-2 output units.

    Every kit pfet_01v8 with its gate on the mirror's park net and its drain
    or source on the core's monitor node, searched through the hierarchy
    below monitor_core, so the flat extraction and the schematic both serve.
    The reduced extraction orders drain and source by net name, so a unit
    can list the monitor node as its source, and its drain current then
    counts with the sign -1. A dummy with both on the monitor node carries
    no current and is left out.
    """
    circuits = _subcircuits(text)
    if "monitor_core" not in circuits:
        raise CharacteriseError("the netlist has no monitor_core subcircuit")

    found = {}

    def visit(name, path, mapping, depth):
        if depth > 4:
            return
        ports, devices = circuits[name]
        for fields in devices:
            if not fields[0].startswith("x"):
                continue
            nodes, model = _instance(fields)
            local = [mapping.get(node, f"{path}/{node}") for node in nodes]
            if model == KIT_PFET and len(nodes) == 4:
                drain, gate, source = local[0], nodes[1], local[2]
                if gate_tag in gate.split(".")[-1].split("_")[-1] and \
                        (drain == net) != (source == net):
                    found[f"{path}.{fields[0]}"] = 1 if drain == net else -1
            elif model in circuits:
                inner = circuits[model][0]
                if len(inner) != len(nodes):
                    raise CharacteriseError(f"{fields[0]} has {len(nodes)} nets, "
                                            f"{model} {len(inner)} ports")
                visit(model, f"{path}.{fields[0]}", dict(zip(inner, local)), depth + 1)

    ports = circuits["monitor_core"][0]
    visit("monitor_core", CORE, {port: port for port in ports} | {net: net}, 0)
    if not found:
        raise CharacteriseError(f"no pfet_01v8 in monitor_core drives {net} from a park gate")
    return found


def output_units(text, net="vm", gate_tag="park"):
    """Probe paths of the stage-2 output units of the mirror."""
    return list(output_unit_signs(text, net, gate_tag))


def netlist_text():
    if "SIGNOFF_NETLIST" not in os.environ:
        raise sim.SimulationError("SIGNOFF_NETLIST not set; run the bench through signoff sim")
    return open(os.environ["SIGNOFF_NETLIST"]).read()


def unit_probe(path):
    return f"@m.{path}.m{KIT_PFET}[id]"


def unit_probes(text=None):
    return [unit_probe(path) for path in output_units(netlist_text() if text is None else text)]


# ---------------------------------------------------------------------------
# Waveform measures
# ---------------------------------------------------------------------------

RAMP_LOW = 0.05             # V_m window of the ramp fit, clear of the
RAMP_HIGH = 0.30            # release glitch and of the comparator's kick


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise CharacteriseError("waveform has fewer than four points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise CharacteriseError("time axis is not finite and ascending")
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise CharacteriseError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise CharacteriseError("signal holds a NaN or infinity")
        out.append(signal)
    return out


def edges(time, signal, level, rising=True):
    """Interpolated times at which signal crosses level."""
    time, signal = _check(time, signal)
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_edge(time, signal, level, after, before=np.inf, rising=True, what="edge"):
    found = [t for t in edges(time, signal, level, rising) if after <= t <= before]
    if not found:
        raise CharacteriseError(f"no {what} between {after * 1e6:.3f} and "
                                f"{before * 1e6:.3f} us")
    return found[0]


def integral(time, signal, start, end):
    time, signal = _check(time, signal)
    if not time[0] <= start <= end <= time[-1]:
        raise CharacteriseError("integration window lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid))


def ramp_line(time, v_m, start, end, low=RAMP_LOW, high=RAMP_HIGH):
    """Window, slope and offset of the V_m ramp that starts after start.

    The window runs from the rising crossing of low to that of high, and
    the line is fitted on a uniform time grid, because the solver's points
    crowd where V_m bends.
    """
    time, v_m = _check(time, v_m)
    begin = first_edge(time, v_m, low, start, end, what=f"V_m rise through {low} V")
    finish = first_edge(time, v_m, high, begin, end, what=f"V_m rise through {high} V")
    grid = np.linspace(begin, finish, 201)
    slope, offset = np.polyfit(grid, np.interp(grid, time, v_m), 1)
    if slope <= 0:
        raise CharacteriseError(f"V_m falls in the ramp from {start * 1e6:.3f} us")
    return (begin, finish), float(slope), float(offset)


@dataclass
class StepFigures:
    release: float          # RESET falls, V_m starts its ramp (s)
    edge: float             # comparator output rises (s)
    step: float             # STEP rises (s)
    step_width: float       # s
    reset_width: float      # s
    dead: float             # STEP rise to the next release of V_m (s)
    current: float          # mean tail current over the ramp (A)
    ratio: float            # tail charge over output charge in the window
    capacitance: float      # output charge over V_m swing in the window (F)
    ramp: float             # V/s
    v_start: float          # ramp line at the release (V)
    v_trip: float           # ramp line at the comparator edge (V)
    v_edge: float           # V_m itself at the comparator edge (V)
    crossing: float         # V_m crosses V_REF (s)


@dataclass
class PhaseFigures:
    start: float            # EN_MON rises (s)
    stop: float             # end of the phase's charge window (s)
    charge: float           # C
    first_charge: float     # EN_MON rise to the first STEP (C)
    last_charge: float      # last STEP to the end of the window (C)
    store: float            # V_store at EN_MON rise (V)
    drop_points: tuple      # (I, V_store - I R) samples while the bridge conducts
    steps: list


def tail_current(v_e1, v_e2, electrode_ohm):
    return (np.asarray(v_e2, dtype=float) - np.asarray(v_e1, dtype=float)) / electrode_ohm


def phase_figures(time, v_e1, v_e2, v_store, v_en, v_step, v_comp, v_reset, v_m, i_out,
                  vdd, vref, electrode_ohm, phase=0):
    """Step-by-step figures of one phase of a pair run.

    i_out is the summed drain current of the stage-2 output units, of
    either sign. The phase is the given EN_MON window, and its charge runs
    to the next EN_MON rise or the end of the run.
    """
    time, v_e1, v_e2, v_store, v_en, v_step, v_comp, v_reset, v_m, i_out = _check(
        time, v_e1, v_e2, v_store, v_en, v_step, v_comp, v_reset, v_m, i_out)
    current = tail_current(v_e1, v_e2, electrode_ohm)
    if phase % 2:
        current = -current
    i_out = np.abs(i_out)
    half = vdd / 2

    starts = edges(time, v_en, half, rising=True)
    if len(starts) <= phase:
        raise CharacteriseError(f"EN_MON rises {len(starts)} times, phase {phase} asked for")
    start = starts[phase]
    end = first_edge(time, v_en, half, start, rising=False, what="EN_MON fall")
    stop = starts[phase + 1] if len(starts) > phase + 1 else time[-1]

    step_edges = [t for t in edges(time, v_step, half) if start <= t <= end]
    if not step_edges:
        raise CharacteriseError("no STEP in the phase")
    releases = [t for t in edges(time, v_reset, half, rising=False) if start <= t <= end]

    steps = []
    for index, step in enumerate(step_edges):
        before = step_edges[index - 1] if index else start
        release = [t for t in releases if before <= t < step]
        if not release:
            raise CharacteriseError(f"no reset release before STEP {index + 1}")
        release = release[-1]
        edge = first_edge(time, v_comp, half, release, step, what="comparator edge")
        step_fall = first_edge(time, v_step, half, step, rising=False, what="STEP fall")
        reset_rise = max([t for t in edges(time, v_reset, half) if t <= step + 1e-6] or [np.nan])
        reset_fall = first_edge(time, v_reset, half, step, rising=False, what="reset release")
        if not reset_rise >= edge - 1e-6:
            raise CharacteriseError(f"no reset pulse at STEP {index + 1}")

        (low, high), slope, offset = ramp_line(time, v_m, release, edge)
        out_charge = integral(time, i_out, low, high)
        if out_charge <= 0:
            raise CharacteriseError(f"no output current in ramp {index + 1}")
        tail_charge = integral(time, current, low, high)
        crossing = first_edge(time, v_m, vref, release, step, what="V_REF crossing")

        steps.append(StepFigures(
            release=release, edge=edge, step=step,
            step_width=step_fall - step, reset_width=reset_fall - reset_rise,
            dead=reset_fall - step,
            current=integral(time, current, release, edge) / (edge - release),
            ratio=tail_charge / out_charge, capacitance=out_charge / (high - low) / slope,
            ramp=slope,
            v_start=offset + slope * release, v_trip=offset + slope * edge,
            v_edge=float(np.interp(edge, time, v_m)), crossing=crossing))

    # the bridge's own turn-on is left out of the drop
    conducting = (time > steps[0].release) & (time < steps[-1].step)
    drop = (current[conducting], v_store[conducting] - current[conducting] * electrode_ohm)
    return PhaseFigures(
        start=start, stop=stop, charge=integral(time, current, start, stop),
        first_charge=integral(time, current, start, steps[0].step),
        last_charge=integral(time, current, steps[-1].step, stop),
        store=float(np.interp(start, time, v_store)),
        drop_points=drop, steps=steps)


# ---------------------------------------------------------------------------
# In-situ runs
# ---------------------------------------------------------------------------

# The long run is at the low trim, where steps are short. Its second step
# gives the levels of every later step, and the first step of each run the
# trip level against the ramp.
LONG = (2, 10)
SHORT = (1, 22)
UNTIL = "cathodic"
VREF = 0.34
GAP_CYCLES = 12             # last STEP to anodic start: flag, HOLD, interphase


def probes():
    return [sim.core_net("vm"), "v(xdut.xstim.xmonitor.compout)",
            "v(xdut.xstim.xmonitor.reset)", "v(vstore)"] + unit_probes()


def stop_us(code):
    """Bound of a run that ends after its first phase.

    The stop condition ends the run, so the bound only catches a phase
    that never ends. It allows twice the slowest legal step, because a
    step at the top trim code and the slow corner's capacitance is longer.
    """
    return 60.0 + 2 * code * sim.STEP_US_MAX + 40.0


def jobs(conditions, tag, runs=(LONG, SHORT)):
    """run_pairs jobs of one characterisation, keyed (tag, code, trim)."""
    return {(tag, code, trim): dict(code=code, trim=trim, conditions=conditions,
                                    name=f"{tag}_c{code}_t{trim}", until=UNTIL,
                                    probes=probes(), stop_us=stop_us(code))
            for code, trim in runs}


def run_phase(waves, conditions, electrode_ohm=sim.ELECTRODE_OHM):
    units = {sim.raw_name(unit_probe(path)): sign
             for path, sign in output_unit_signs(netlist_text()).items()}
    missing = [name for name in units if name not in waves]
    if missing:
        raise CharacteriseError(f"run lacks the output-unit currents {missing}")
    vm = sim.raw_name(sim.core_net("vm"))
    return phase_figures(waves["time"], waves["v(e1)"], waves["v(e2)"], waves["v(vstore)"],
                         waves["v(xdut.en_mon)"], waves["v(xdut.step)"],
                         waves["v(xdut.xstim.xmonitor.compout)"],
                         waves["v(xdut.xstim.xmonitor.reset)"], waves[vm],
                         sum(sign * waves[name] for name, sign in units.items()),
                         conditions.vdd, VREF,
                         electrode_ohm)


def blocks_from_phases(phases, conditions, electrode_ohm=sim.ELECTRODE_OHM):
    """Model figures from {(code, trim): PhaseFigures} of one operating point.

    Needs two trims, and one run of two steps or more for the later steps.
    """
    trims = sorted({trim for _, trim in phases})
    if len(trims) < 2:
        raise CharacteriseError("the node capacitance needs runs at two trim codes")
    long_runs = [phase for (code, _), phase in phases.items() if len(phase.steps) >= 2]
    if not long_runs:
        raise CharacteriseError("no run has a second step")
    for (code, trim), phase in phases.items():
        if len(phase.steps) != code:
            raise CharacteriseError(f"trim {trim}: {len(phase.steps)} steps, {code} expected")

    firsts = {trim: phase.steps[0] for (_, trim), phase in phases.items()}
    codes = np.array(trims, dtype=float)
    node_unit, node_fixed = np.polyfit(codes, [firsts[t].capacitance for t in trims], 1)
    delay, threshold = np.polyfit([firsts[t].ramp for t in trims],
                                  [firsts[t].v_trip for t in trims], 1)
    ratio = float(np.mean([firsts[t].ratio for t in trims]))
    pulse_delay = float(np.mean([s.step - s.edge for s in firsts.values()]))

    later = [step for phase in long_runs for step in phase.steps[1:]]
    start_level = float(np.mean([step.v_start for step in later]))
    dead = float(np.mean([step.dead for phase in long_runs for step in phase.steps[:-1]]))

    # first step's extra time, against a later step of the same current
    wakes, stops = [], []
    for (_, trim), phase in phases.items():
        first = phase.steps[0]
        capacitance = node_fixed + node_unit * trim
        ramp = first.current / (ratio * capacitance)
        steady = ratio * capacitance * (threshold + delay * ramp - start_level)
        wakes.append((phase.first_charge - steady) / first.current - pulse_delay)
        stops.append(phase.last_charge / phase.steps[-1].current)

    current = np.concatenate([phase.drop_points[0] for phase in phases.values()])
    drop = np.concatenate([phase.drop_points[1] for phase in phases.values()])
    drop_poly = tuple(np.polyfit(current, drop, 1))
    if drop_poly[0] <= 0:
        raise CharacteriseError(f"bridge and tail drop falls with current "
                                f"({drop_poly[0]:.0f} V/A)")

    return Blocks(
        drop_poly=drop_poly, electrode_ohm=electrode_ohm,
        currents=(float(np.mean([s.current for s in firsts.values()])),),
        ratio=(ratio,), threshold=(float(threshold),), delay=(float(delay),),
        start_level=(start_level,), pulse_delay=(pulse_delay,), dead=(dead,),
        wake=(float(np.mean(wakes)),), stop=(float(np.mean(stops)),),
        node_fixed=float(node_fixed), node_unit=float(node_unit),
        store_farad=sim.STORE_F, pump_ohm=sim.PUMP_OHM, pump_volt=conditions.vstore,
        gap=GAP_CYCLES / sim.CLOCK_HZ)


def characterise(conditions, tag="char", runs=(LONG, SHORT)):
    """Blocks at the conditions, from in-situ runs side by side."""
    results = sim.run_pairs(jobs(conditions, tag, runs))
    phases = {(code, trim): run_phase(waves, conditions)
              for (_, code, trim), (_, waves) in results.items()}
    return blocks_from_phases(phases, conditions), phases


# ---------------------------------------------------------------------------
# Block noise
# ---------------------------------------------------------------------------

DECKS = sim.ROOT / "benches" / "model"


def noise_deck(name, values):
    """Run a deck of benches/model with its fields filled in, return the log."""
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise CharacteriseError(f"missing deck {path}")
    values = dict(values, circuit=sim.write_circuit(name))
    return sim.run_deck(name, sim.fill_deck(path.read_text(), values))


def printed(log, names):
    """The 'name = number' lines of a deck's log, every name required."""
    values = {}
    for name in names:
        match = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise CharacteriseError(f"the run printed no {name}")
        try:
            values[name] = float(match[-1])
        except ValueError:
            raise CharacteriseError(f"{name} = {match[-1]} is not a number") from None
        if not np.isfinite(values[name]):
            raise CharacteriseError(f"{name} is {values[name]}")
    return values


def noise_estimate(conditions, trim=16):
    """Reset and comparator noise on V_m from .noise runs of the two blocks."""
    common = dict(temp=f"{conditions.temp:g}", vdd=f"{conditions.vdd:g}")
    bits = {f"t{bit}": trim >> bit & 1 for bit in range(5)}
    reset = printed(noise_deck("reset_noise", common | bits), ["node_uv"])
    comparator = printed(noise_deck("comparator_noise", common),
                         ["trip_mv", "gain_db", "input_uv"])
    return Noise(reset_volt=reset["node_uv"] * 1e-6,
                 comparator_volt=comparator["input_uv"] * 1e-6)
