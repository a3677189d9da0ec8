# ---------------------------------------------------------------------------
# measure.py -- phase charge, step count, balance and INL
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

ELECTRODE_OHM = 100e3


class MeasureError(ValueError):
    pass


@dataclass
class Phase:
    start: float
    end: float
    steps: int
    charge_nc: float        # positive in the phase's own direction
    cathodic: bool          # current from E2 to E1


@dataclass
class Pair:
    code: int
    phases: list

    @property
    def cathodic(self):
        return self.phases[0] if self.phases else None

    @property
    def anodic(self):
        return self.phases[1] if len(self.phases) > 1 else None


# ---------------------------------------------------------------------------
# Waveform helpers
# ---------------------------------------------------------------------------

def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time axis is not finite and ascending")
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a NaN or infinity")
        out.append(signal)
    return out


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    time, signal = _check(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_windows(time, signal, level):
    """(start, end) of each interval where signal is above level."""
    time, signal = _check(time, signal)
    starts = list(crossings(time, signal, level, rising=True))
    ends = list(crossings(time, signal, level, rising=False))
    if signal[0] > level:
        starts.insert(0, time[0])
    if signal[-1] > level:
        ends.append(time[-1])
    if len(starts) != len(ends):
        raise MeasureError("window edges do not pair up")
    return list(zip(starts, ends))


def steps_without_decision(time, v_step, v_compout, vdd):
    """Times of STEP rising edges with no comparator decision since the last one.

    Every STEP must follow a rising edge of the comparator output after the
    previous STEP. One that does not is the one-shot latch jumping to its
    set state in a solver step with no input asserted.
    """
    time, v_step, v_compout = _check(time, v_step, v_compout)
    steps = crossings(time, v_step, vdd / 2)
    decisions = crossings(time, v_compout, vdd / 2)
    lonely = []
    previous = -np.inf
    for step in steps:
        if not np.any((decisions > previous) & (decisions <= step)):
            lonely.append(float(step))
        previous = step
    return lonely


def integrate(time, signal, start, end):
    """Trapezoidal integral of signal over [start, end]."""
    time, signal = _check(time, signal)
    if end < start:
        raise MeasureError("integration window ends before it starts")
    grid = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    return float(np.trapezoid(np.interp(grid, time, signal), grid))


# ---------------------------------------------------------------------------
# One stimulation pair
# ---------------------------------------------------------------------------

def pair_from_waveforms(code, time, v_e1, v_e2, v_enable, v_step, vdd):
    """Split a run into its monitor-enabled phases and measure each.

    A phase runs from one rising edge of EN_MON to the next (or the end of
    the run), so charge that flows after the flag is still counted. Steps
    are rising STEP edges while EN_MON is high.
    """
    time, v_e1, v_e2, v_enable, v_step = _check(time, v_e1, v_e2, v_enable, v_step)
    current = (v_e2 - v_e1) / ELECTRODE_OHM
    windows = high_windows(time, v_enable, vdd / 2)
    step_edges = crossings(time, v_step, vdd / 2, rising=True)

    phases = []
    for index, (start, end) in enumerate(windows):
        stop = windows[index + 1][0] if index + 1 < len(windows) else time[-1]
        charge = integrate(time, current, start, stop) * 1e9
        steps = int(np.count_nonzero((step_edges >= start) & (step_edges <= end)))
        phases.append(Phase(start, end, steps, abs(charge), charge > 0))
    return Pair(code, phases)


# ---------------------------------------------------------------------------
# Figures over several codes
# ---------------------------------------------------------------------------

def code7_step_nc(pairs, phase):
    """Charge of one step in the given phase (0 cathodic, 1 anodic) from code 7."""
    if 7 not in pairs:
        raise MeasureError("code 7 was not run")
    seven = pairs[7]
    if len(seven.phases) != 2:
        raise MeasureError("code 7 did not give two phases")
    return seven.phases[phase].charge_nc / 7


def failed_codes(pairs):
    """Codes whose steps, phase order or charge are wrong, with the reason."""
    failures = {}
    for code, pair in sorted(pairs.items()):
        reasons = []
        if code == 0:
            if pair.phases:
                reasons.append(f"{len(pair.phases)} phases at code 0")
            if reasons:
                failures[code] = reasons
            continue

        if len(pair.phases) != 2:
            failures[code] = [f"{len(pair.phases)} phases, 2 expected"]
            continue
        cathodic, anodic = pair.phases
        if not cathodic.cathodic or anodic.cathodic:
            reasons.append("phases out of order")
        for name, phase, index in (("cathodic", cathodic, 0), ("anodic", anodic, 1)):
            if phase.steps != code:
                reasons.append(f"{name} counted {phase.steps} steps")
            try:
                step = code7_step_nc(pairs, index)
            except MeasureError as error:
                reasons.append(str(error))
                continue
            expected = code * step
            if abs(phase.charge_nc - expected) > 0.5 * step:
                reasons.append(f"{name} {phase.charge_nc:.3f} nC, {expected:.3f} nC expected")
        if reasons:
            failures[code] = reasons
    return failures


def balance_nc(pairs):
    """|cathodic - anodic| electrode charge at code 7."""
    if 7 not in pairs or len(pairs[7].phases) != 2:
        raise MeasureError("code 7 did not give two phases")
    cathodic, anodic = pairs[7].phases
    return abs(cathodic.charge_nc - anodic.charge_nc)


def inl_steps(pairs, codes=(2, 4), ends=(1, 7)):
    """Worst |INL| in steps at codes against the line through the end codes."""
    low, high = ends
    worst = None
    for phase in (0, 1):
        charges = {}
        for code in set(codes) | set(ends):
            if code not in pairs or len(pairs[code].phases) != 2:
                raise MeasureError(f"code {code} did not give two phases")
            charges[code] = pairs[code].phases[phase].charge_nc
        step = (charges[high] - charges[low]) / (high - low)
        if step <= 0:
            raise MeasureError("charge does not rise from the low to the high end code")
        for code in codes:
            line = charges[low] + (code - low) * step
            error = abs(charges[code] - line) / step
            worst = error if worst is None else max(worst, error)
    return worst
