# ---------------------------------------------------------------------------
# charge.py -- step and phase charge from block figures
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

def _at(currents, values, current):
    """Value of a figure at a tail current, linear between operating points."""
    currents = np.atleast_1d(np.asarray(currents, dtype=float))
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if currents.size == 1:
        return float(values[0])
    order = np.argsort(currents)
    return float(np.interp(current, currents[order], values[order]))


@dataclass
class Blocks:
    """Figures of the blocks at one temperature and core supply.

    Each figure is given at one or more operating points (tail currents),
    and is linear between them and constant beyond.
    """

    # bridge and tail: V_store - I R_electrode = polynomial in I
    drop_poly: tuple        # coefficients, highest power first (V)
    electrode_ohm: float

    # mirror and monitor node, per operating point
    currents: tuple         # A
    ratio: tuple            # tail over monitor-node current
    threshold: tuple        # V_REF plus offset: trip level at zero ramp (V)
    delay: tuple            # comparator delay, trip level grows by ramp times delay (s)
    start_level: tuple      # V_m at its release after a reset (V)
    pulse_delay: tuple      # comparator edge to STEP (s)
    dead: tuple             # STEP to the release of V_m (s)
    wake: tuple             # first step's extra time against a later step (s)
    stop: tuple             # last STEP until the bridge current has gone (s)

    # trim array, affine in the code
    node_fixed: float       # F at code 0
    node_unit: float        # F per code

    # storage
    store_farad: float
    pump_ohm: float
    pump_volt: float
    gap: float              # last STEP of the first phase to the start of the second (s)

    def current(self, v_store):
        """Tail current at a storage voltage, I = (V_store - V_drop(I)) / R."""
        low, high = 0.0, v_store / self.electrode_ohm
        for _ in range(60):
            middle = 0.5 * (low + high)
            if v_store - np.polyval(self.drop_poly, middle) > middle * self.electrode_ohm:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def capacitance(self, trim):
        return self.node_fixed + self.node_unit * trim

    def figure(self, name, current):
        return _at(self.currents, getattr(self, name), current)

    def trip(self, current, ramp):
        """Ramp line of V_m at the comparator's output edge."""
        return self.figure("threshold", current) + ramp * self.figure("delay", current)


@dataclass
class Noise:
    """Random voltage on V_m per step, estimates from block .noise runs."""
    reset_volt: float       # kT/C left on the node by the reset switch (V rms)
    comparator_volt: float  # comparator input noise in its own bandwidth (V rms)

    def step_volt(self):
        return float(np.hypot(self.reset_volt, self.comparator_volt))


@dataclass
class Phase:
    charges: list = field(default_factory=list)     # each step's charge (C)
    currents: list = field(default_factory=list)    # each step's tail current (A)
    stop_charge: float = 0.0
    v_store_end: float = 0.0
    duration: float = 0.0

    @property
    def charge(self):
        return float(sum(self.charges) + self.stop_charge)


def phase_charge(blocks, code, trim, v_store):
    """Charge of one phase of `code` steps starting at a storage voltage.

    Each step k delivers
        Q_k = N(I_k) C (V_trip(r_k) - V_start) + I_k (t_s + t_p),  r_k = I_k / (N C),
    where the first step takes its wake-up time in place of t_p, and the
    storage loses Q_k / C_store, less its recharge, before the next.
    """
    capacitance = blocks.capacitance(trim)
    if capacitance <= 0:
        raise ValueError(f"node capacitance {capacitance:g} F at trim {trim}")
    phase = Phase()
    v = v_store
    for index in range(code):
        # current at mid-step, from the drop the step itself causes
        current = blocks.current(v)
        for _ in range(2):
            ratio = blocks.figure("ratio", current)
            ramp = current / (ratio * capacitance)
            swing = blocks.trip(current, ramp) - blocks.figure("start_level", current)
            lead = blocks.figure("wake" if index == 0 else "dead", current)
            charge = ratio * capacitance * swing + \
                current * (blocks.figure("pulse_delay", current) + lead)
            current = blocks.current(v - 0.5 * charge / blocks.store_farad)
        duration = charge / current
        v += (-charge + (blocks.pump_volt - v) * duration / blocks.pump_ohm) / blocks.store_farad
        phase.charges.append(charge)
        phase.currents.append(current)
        phase.duration += duration

    if code:
        phase.stop_charge = phase.currents[-1] * blocks.figure("stop", phase.currents[-1])
        v -= phase.stop_charge / blocks.store_farad
    phase.v_store_end = v
    return phase


def pair_charges(blocks, code, trim, v_store):
    """Both phases of one pair; the second starts from the storage the first left."""
    first = phase_charge(blocks, code, trim, v_store)
    v = first.v_store_end
    v += (blocks.pump_volt - v) * (1 - np.exp(-blocks.gap / (blocks.pump_ohm * blocks.store_farad)))
    second = phase_charge(blocks, code, trim, v)
    return first, second


def charge_sigma(blocks, noise, code, trim, current):
    """Random charge of one phase of `code` steps, in C rms."""
    step = blocks.figure("ratio", current) * blocks.capacitance(trim) * noise.step_volt()
    return float(np.sqrt(code) * step)


FIGURES = ("ratio", "threshold", "delay", "start_level", "pulse_delay", "dead", "wake", "stop")


def merge(blocks_list):
    """Blocks of several operating points of one temperature and supply.

    The drop of bridge and tail becomes a polynomial through the operating
    points, of degree 2 at most, and the node capacitance is averaged.
    """
    if not blocks_list:
        raise ValueError("no operating points to merge")
    first = blocks_list[0]
    currents = [b.currents[0] for b in blocks_list]
    if len(set(np.round(currents, 12))) != len(currents):
        raise ValueError("two operating points share one current")
    drops = [float(np.polyval(b.drop_poly, b.currents[0])) for b in blocks_list]
    degree = min(2, len(blocks_list) - 1)
    drop_poly = tuple(np.polyfit(currents, drops, degree)) if degree else first.drop_poly
    figures = {name: tuple(getattr(b, name)[0] for b in blocks_list) for name in FIGURES}
    return Blocks(
        drop_poly=drop_poly, electrode_ohm=first.electrode_ohm, currents=tuple(currents),
        node_fixed=float(np.mean([b.node_fixed for b in blocks_list])),
        node_unit=float(np.mean([b.node_unit for b in blocks_list])),
        store_farad=first.store_farad, pump_ohm=first.pump_ohm, pump_volt=first.pump_volt,
        gap=first.gap, **figures)
