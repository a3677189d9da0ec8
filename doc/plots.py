#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py -- datasheet figures from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import json
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import measure, wakeup                    # noqa: E402
from benches.raw import RawError, read_raw             # noqa: E402

CORNERS       = ("tt", "ss_cold", "ff_hot")
PLOT_CODES    = (1, 2, 4, 7)
TARGET_NC     = 16.0
STEP_NC       = 2.29
ELECTRODE_OHM = 100e3
VREF          = 0.34
CORE          = "xdut.xstim.xmonitor.xcore"
VM_PROBE      = f"v({CORE}.vm)"

WIDTH_IN  = 7.0
DPI       = 100
COLOURS   = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotInputError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Run identity
# ---------------------------------------------------------------------------

def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotInputError(f"{path}: missing")
    return path.read_text(errors="replace")


def run_identity(run):
    """Configuration, start time, verdict and core netlist of a sign-off run."""
    run = Path(run)
    report_path = run / "report.json"
    try:
        report = json.loads(_read_text(report_path))
    except json.JSONDecodeError as error:
        raise PlotInputError(f"{report_path}: not JSON ({error})") from None
    for key in ("name", "verdict"):
        if key not in report:
            raise PlotInputError(f"{report_path}: no '{key}'")

    # signoff writes its marker as the run starts and empties the folder first
    marker = run / ".signoff"
    stamp = (marker if marker.is_file() else report_path).stat().st_mtime
    started = datetime.fromtimestamp(stamp, tz=timezone.utc).strftime("%Y-%m-%d %H:%M")

    netlists = run / "netlists"
    if (netlists / "monitor_core.schematic.spice").is_file():
        core = "schematic"
    elif (netlists / "monitor_core.spice").is_file():
        core = "extracted"
    else:
        raise PlotInputError(f"{netlists}: holds no netlist of monitor_core")

    return {"config": f"signoff/{report['name']}.toml", "started": started,
            "verdict": report["verdict"], "version": report.get("version", ""), "core": core}


# ---------------------------------------------------------------------------
# Bench logs
# ---------------------------------------------------------------------------

def read_code_charges(path):
    """{code: (cathodic nC, anodic nC)} from a codes or codes_all command log.

    Code 0 may report no phase, and is then 0 nC in both. Any other code
    without both phases, or a log without its failed_codes line, is an error.
    """
    text = _read_text(path)
    if not re.search(rf"^failed_codes = {NUMBER}\s*$", text, re.MULTILINE):
        raise PlotInputError(f"{path}: no 'failed_codes' line, so the run did not finish")

    phases = {}
    for code, name, value in re.findall(
            rf"^code (\d+) (cathodic|anodic): \d+ steps, ({NUMBER}) nC", text, re.MULTILINE):
        key = (int(code), name)
        if key in phases:
            raise PlotInputError(f"{path}: code {code} {name} given twice")
        phases[key] = float(value)
    empty = {int(code) for code in re.findall(r"^code (\d+): no phase\s*$", text, re.MULTILINE)}

    charges = {}
    for code in sorted({code for code, _ in phases} | empty):
        if code in empty:
            if code != 0 or any(key[0] == code for key in phases):
                raise PlotInputError(f"{path}: code {code} delivered no phase")
            charges[code] = (0.0, 0.0)
            continue
        if (code, "cathodic") not in phases or (code, "anodic") not in phases:
            raise PlotInputError(f"{path}: code {code} lacks a phase")
        pair = (phases[code, "cathodic"], phases[code, "anodic"])
        if not all(np.isfinite(value) and value > 0 for value in pair):
            raise PlotInputError(f"{path}: code {code} gives {pair} nC")
        charges[code] = pair
    if not charges:
        raise PlotInputError(f"{path}: no code charge found")
    return charges


def read_trim_points(path):
    """(sorted [(trim code, nC)], chosen code or None) from a trim search log."""
    text = _read_text(path)
    points = {}
    for code, value in re.findall(rf"^search: trim\s+(\d+) gives ({NUMBER}) nC",
                                  text, re.MULTILINE):
        code, value = int(code), float(value)
        if not np.isfinite(value) or value <= 0:
            raise PlotInputError(f"{path}: trim {code} gives {value} nC")
        if code in points and points[code] != value:
            raise PlotInputError(f"{path}: trim {code} given twice with different charges")
        points[code] = value
    if not points:
        raise PlotInputError(f"{path}: no search point found")
    chosen = re.search(r"^trim_code = (\d+)\s*$", text, re.MULTILINE)
    return sorted(points.items()), int(chosen.group(1)) if chosen else None


def read_wakeup_log(path):
    """Settling tolerance in mV and the wake-up time in us of one corner."""
    text = _read_text(path)
    tolerance = re.search(rf"^tolerance ({NUMBER}) mV", text, re.MULTILINE)
    figure = re.search(rf"^wakeup_us = ({NUMBER})\s*$", text, re.MULTILINE)
    if not tolerance or not figure:
        raise PlotInputError(f"{path}: no tolerance or wakeup_us line")
    return float(tolerance.group(1)), float(figure.group(1))


def read_mc_samples(folder):
    """{corner: [(sample, untrimmed nC, error %)]} from model_mc sample logs.

    A folder that does not exist, or holds no sample, gives {}. A sample
    whose log is missing or lacks either figure is an error.
    """
    folder = Path(folder)
    samples = {}
    if not folder.is_dir():
        return samples
    for entry in sorted(folder.iterdir()):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", entry.name)
        if not match or not entry.is_dir():
            continue
        log = entry / "command.log"
        text = _read_text(log)
        figures = {}
        for name in ("untrimmed_nc", "error_pct"):
            found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise PlotInputError(f"{log}: {len(found)} '{name}' lines, 1 expected")
            figures[name] = float(found[0])
        if not figures["untrimmed_nc"] > 0 or not np.isfinite(figures["error_pct"]):
            raise PlotInputError(f"{log}: figures {figures}")
        samples.setdefault(match.group(1), []).append(
            (int(match.group(2)), figures["untrimmed_nc"], figures["error_pct"]))
    for corner in samples:
        samples[corner].sort()
    return samples


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def _waves(path):
    try:
        waves = read_raw(path)
    except (RawError, ValueError, IndexError) as error:
        raise PlotInputError(f"{path}: {error}") from None
    except OSError as error:
        raise PlotInputError(f"{path}: {error.strerror or error}") from None
    return waves


def _vector(waves, path, *names):
    for name in names:
        if name in waves:
            return waves[name]
    raise PlotInputError(f"{path}: no vector {' or '.join(names)}")


def _phase_starts(time, enable, path):
    try:
        windows = measure.high_windows(time, enable, float(np.max(enable)) / 2)
    except measure.MeasureError as error:
        raise PlotInputError(f"{path}: {error}") from None
    if not windows or np.max(enable) <= 0:
        raise PlotInputError(f"{path}: EN_MON never rises")
    return [start for start, _ in windows]


def read_pair(path):
    """Time (us), electrode current (uA), V_m or None, STEP edges (us), EN_MON windows (us)."""
    waves = _waves(path)
    time = _vector(waves, path, "time")
    e1 = _vector(waves, path, "v(e1)")
    e2 = _vector(waves, path, "v(e2)")
    enable = _vector(waves, path, "v(xdut.en_mon)")
    step = _vector(waves, path, "v(xdut.step)")
    vm = waves.get(VM_PROBE)
    try:
        signals = measure._check(time, e1, e2, enable, step, *([vm] if vm is not None else []))
        level = float(np.max(enable)) / 2
        windows = measure.high_windows(time, enable, level)
        edges = measure.crossings(time, step, level, rising=True)
    except measure.MeasureError as error:
        raise PlotInputError(f"{path}: {error}") from None
    if not windows:
        raise PlotInputError(f"{path}: EN_MON never rises")
    return {"time_us": time * 1e6,
            "current_ua": (e1 - e2) / ELECTRODE_OHM * 1e6,
            "vm": signals[5] if vm is not None else None,
            "steps_us": edges * 1e6,
            "windows_us": [(start * 1e6, end * 1e6) for start, end in windows]}


def read_wakeup(path):
    """Deviation of each wake-up net from its final value, per phase.

    Returns [{"time_us", "gate_mv", "bias_mv"}], one entry a phase, from its
    EN_MON rise to the start of the bench's final-value window.
    """
    waves = _waves(path)
    time = _vector(waves, path, "time")
    enable = _vector(waves, path, "v(xdut.en_mon)")
    nets = {}
    for key, label in (("gate_mv", "mirror stage-2 gate"), ("bias_mv", "comparator bias")):
        inner = wakeup.NETS[label]
        nets[key] = _vector(waves, path, f"v({CORE}.{inner.replace('.', '_')})",
                            f"v({CORE}.{inner})")

    final_from = wakeup.FINAL_FROM_US * 1e-6
    final_to = wakeup.FINAL_TO_US * 1e-6
    phases = []
    for start in _phase_starts(time, enable, path):
        if start + final_to > time[-1]:
            raise PlotInputError(f"{path}: the run ends before the final-value window")
        inside = (time >= start) & (time <= start + final_from)
        phase = {"time_us": (time[inside] - start) * 1e6}
        for key, signal in nets.items():
            try:
                final = measure.integrate(time, signal, start + final_from, start + final_to) \
                    / (final_to - final_from)
            except measure.MeasureError as error:
                raise PlotInputError(f"{path}: {error}") from None
            phase[key] = (signal[inside] - final) * 1e3
        phases.append(phase)
    return phases


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                            "legend.fontsize": 8, "legend.frameon": False})
    return pyplot


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    figure.clf()
    return path


def draw_charge_against_code(run, out):
    pyplot = _pyplot()
    spec = Path(run) / "spec"
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, 4.0))

    every = read_code_charges(spec / "codes_all" / "tt" / "command.log")
    codes = sorted(every)
    axes.plot(codes, [every[code][0] for code in codes], "-", color=COLOURS["tt"],
              lw=0.8, label="tt, codes 0 to 7")
    for corner in CORNERS:
        charges = read_code_charges(spec / "codes" / corner / "command.log")
        missing = [code for code in PLOT_CODES if code not in charges]
        if missing:
            raise PlotInputError(f"{spec / 'codes' / corner / 'command.log'}: "
                                 f"no codes {missing}")
        colour = COLOURS[corner]
        axes.plot(PLOT_CODES, [charges[code][0] for code in PLOT_CODES], "o",
                  color=colour, label=f"{corner} cathodic")
        axes.plot(PLOT_CODES, [charges[code][1] for code in PLOT_CODES], "o",
                  color=colour, mfc="none", ms=9, label=f"{corner} anodic")
    axes.plot([0, 7], [0, 7 * STEP_NC], ":", color="grey", label="2.29 nC a step")

    axes.set_xlabel("Code Q_STIM")
    axes.set_ylabel("Phase charge (nC)")
    axes.set_xlim(-0.3, 7.3)
    axes.set_ylim(0, None)
    axes.legend(ncol=2, loc="upper left")
    return _save(figure, Path(out) / "charge_code.png")


def pair_raw(folder, code):
    """Raw file of the pair of the given code in a codes bench's corner folder.

    A run from before the benches stopped repeating pairs may hold a first
    run and its repeat (NAME_step125n), and is refused rather than guessed.
    """
    folder = Path(folder)
    pattern = re.compile(rf"pair_c{code}_t\d+$")
    runs = [path for path in sorted(folder.glob(f"pair_c{code}_t*"))
            if (path / f"{path.name}.raw").is_file()]
    repeated = [path.name for path in runs if not pattern.match(path.name)]
    if repeated:
        raise PlotInputError(f"{folder}: repeated pair runs {repeated}")
    if len(runs) != 1:
        raise PlotInputError(f"{folder}: {len(runs)} code-{code} pairs, 1 expected")
    return runs[0] / f"{runs[0].name}.raw"


def draw_pair(run, out):
    pyplot = _pyplot()
    pair = read_pair(pair_raw(Path(run) / "spec" / "codes" / "tt", 2))
    has_vm = pair["vm"] is not None
    rows = 2 if has_vm else 1
    figure, panels = pyplot.subplots(rows, 1, sharex=True, squeeze=False,
                                     figsize=(WIDTH_IN, 4.6 if has_vm else 3.2))
    panels = panels[:, 0]
    time = pair["time_us"]
    first = pair["windows_us"][0][0]
    span = (first - 15, time[-1])

    if has_vm:
        axes = panels[0]
        axes.plot(time, pair["vm"], color="black", lw=0.8)
        axes.axhline(VREF, color="grey", ls=":", label="V_REF")
        axes.set_ylabel("V_m (V)")
        axes.legend(loc="upper right")

    axes = panels[-1]
    axes.plot(time, pair["current_ua"], color="black", lw=0.8)
    axes.set_ylabel("Electrode current (uA)")
    axes.set_xlabel("Time (us)")
    for panel in panels:
        for start, end in pair["windows_us"]:
            panel.axvspan(start, end, color="tab:blue", alpha=0.08, lw=0)
        for edge in pair["steps_us"]:
            panel.axvline(edge, color="tab:red", lw=0.6, ls="--")
        panel.set_xlim(*span)
    return _save(figure, Path(out) / "pair_code2.png"), has_vm


def draw_trim(run, out):
    pyplot = _pyplot()
    spec = Path(run) / "spec"
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, 3.6))
    for corner in CORNERS:
        points, chosen = read_trim_points(spec / "trim" / corner / "command.log")
        codes = [code for code, _ in points]
        charges = [charge for _, charge in points]
        axes.plot(codes, charges, "o-", color=COLOURS[corner], lw=0.8, label=corner)
        if chosen is not None and chosen in codes:
            axes.plot([chosen], [charges[codes.index(chosen)]], "s", mfc="none", ms=11,
                      color=COLOURS[corner])
    axes.axhspan(0.95 * TARGET_NC, 1.05 * TARGET_NC, color="grey", alpha=0.12, lw=0,
                 label="16 nC within 5%")
    axes.plot([], [], "s", mfc="none", ms=11, color="grey", label="code chosen")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Code-7 charge (nC)")
    axes.set_xlim(-0.5, 31.5)
    axes.legend(loc="upper right")
    return _save(figure, Path(out) / "trim_search.png")


def draw_wakeup(run, out):
    pyplot = _pyplot()
    spec = Path(run) / "spec" / "wakeup"
    figure, panels = pyplot.subplots(1, 2, sharey=True, figsize=(WIDTH_IN, 3.4))
    titles = {"gate_mv": "Mirror stage-2 gate", "bias_mv": "Comparator bias"}
    for corner in CORNERS:
        tolerance, _ = read_wakeup_log(spec / corner / "command.log")
        phases = read_wakeup(spec / corner / "wakeup_pair" / "wakeup_pair.raw")
        for axes, key in zip(panels, titles):
            for phase, style, state in zip(phases, ("-", "--"), ("rest", "interphase")):
                axes.plot(phase["time_us"], np.abs(phase[key]), style, lw=0.8,
                          color=COLOURS[corner], label=f"{corner}, from {state}")
            axes.axhline(tolerance, color=COLOURS[corner], ls=":", lw=0.8)
    for axes, title in zip(panels, titles.values()):
        axes.set_title(title, fontsize=9)
        axes.set_yscale("log")
        axes.set_xlim(0, 15)
        axes.set_ylim(0.01, 2000)
        axes.set_xlabel("Time from EN_MON (us)")
    panels[0].set_ylabel("|V - V_final| (mV)")
    panels[1].legend(loc="upper right")
    return _save(figure, Path(out) / "wakeup.png")


def draw_mismatch(samples, out):
    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, 2, sharey=True, figsize=(WIDTH_IN, 3.2))
    for corner, rows in samples.items():
        untrimmed = [100 * (nc - TARGET_NC) / TARGET_NC for _, nc, _ in rows]
        trimmed = [error for _, _, error in rows]
        colour = COLOURS.get(corner, "black")
        panels[0].hist(untrimmed, bins=12, histtype="step", color=colour,
                       label=f"{corner}, {len(rows)} samples")
        panels[1].hist(trimmed, bins=12, histtype="step", color=colour)
    for axes, title in zip(panels, ("Before trim (code 16)", "After production trim")):
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("Code-7 charge against 16 nC (%)")
    for limit in (-5, 5):
        panels[1].axvline(limit, color="grey", ls=":")
    panels[0].set_ylabel("Samples")
    panels[0].legend(loc="upper right")
    return _save(figure, Path(out) / "mismatch.png")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet figures of a sign-off run.")
    parser.add_argument("--run", default="build/signoff/stimulator", type=Path)
    parser.add_argument("--out", default="doc", type=Path)
    args = parser.parse_args(argv)

    try:
        identity = run_identity(args.run)
        print(f"run {identity['config']}, started {identity['started']} UTC, "
              f"SIGNOFF {identity['verdict']}, {identity['core']} core")
        args.out.mkdir(parents=True, exist_ok=True)
        made = [draw_charge_against_code(args.run, args.out)]
        pair_path, has_vm = draw_pair(args.run, args.out)
        made.append(pair_path)
        if not has_vm:
            print(f"note: the code-2 pair holds no {VM_PROBE}, so its plot shows the "
                  f"electrode current alone")
        made += [draw_trim(args.run, args.out), draw_wakeup(args.run, args.out)]
        samples = read_mc_samples(args.run / "spec" / "model_mc")
        if samples:
            made.append(draw_mismatch(samples, args.out))
        else:
            print(f"note: no model_mc sample under {args.run / 'spec' / 'model_mc'}, "
                  f"so the mismatch histogram is not drawn")
    except PlotInputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for path in made:
        print(f"{path}: {path.stat().st_size / 1024:.1f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
