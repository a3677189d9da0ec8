# ---------------------------------------------------------------------------
# test_plots.py -- readers of the datasheet plot script
# ---------------------------------------------------------------------------

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
PlotInputError = plots.PlotInputError


def write_raw(path, columns):
    """Binary ngspice raw file of the given {name: array}, time first."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([columns[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())
    return path


# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

def test_code_charges_known_log():
    charges = plots.read_code_charges(CASES / "codes_known.log")
    assert charges == {0: (0.0, 0.0), 1: (2.3, 2.31), 7: (16.1, 16.05)}


def test_unfinished_codes_log_fails():
    with pytest.raises(PlotInputError, match="codes_unfinished.log"):
        plots.read_code_charges(CASES / "codes_unfinished.log")


def test_code_without_phase_fails():
    with pytest.raises(PlotInputError, match="code 2 lacks a phase|code 4 delivered no phase"):
        plots.read_code_charges(CASES / "codes_missing_phase.log")


def test_missing_log_names_the_file(tmp_path):
    with pytest.raises(PlotInputError, match="none.log"):
        plots.read_code_charges(tmp_path / "none.log")


def test_trim_points_sorted_with_the_chosen_code():
    points, chosen = plots.read_trim_points(CASES / "trim_known.log")
    assert points == [(11, 15.8958), (12, 16.543), (16, 19.058)]
    assert chosen == 11


def test_garbled_trim_log_fails():
    with pytest.raises(PlotInputError, match="trim_garbled.log"):
        plots.read_trim_points(CASES / "trim_garbled.log")


def test_wakeup_log():
    assert plots.read_wakeup_log(CASES / "wakeup_known.log") == (0.512, 5.49)


def test_mc_samples_in_sample_order():
    samples = plots.read_mc_samples(CASES / "model_mc")
    assert samples == {"tt": [(1, 16.8, -1.25), (2, 15.2, 2.5), (10, 16.0, 0.125)]}


def test_mc_sample_without_error_fails():
    with pytest.raises(PlotInputError, match="tt_sample_1"):
        plots.read_mc_samples(CASES / "model_mc_garbled")


def test_no_mc_folder_gives_no_samples(tmp_path):
    assert plots.read_mc_samples(tmp_path / "model_mc") == {}


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def pair_columns(with_vm):
    time = np.linspace(0, 100e-6, 1001)
    enable = np.where((time > 20e-6) & (time < 60e-6), 1.55, 0.0)
    e1 = np.where(enable > 0, 1.0, 4.0)
    e2 = np.full_like(time, 2.0)
    step = np.where((time > 40e-6) & (time < 41e-6), 1.55, 0.0)
    columns = {"time": time, "v(e1)": e1, "v(e2)": e2, "v(xdut.en_mon)": enable,
               "v(xdut.step)": step}
    if with_vm:
        columns[plots.VM_PROBE] = np.full_like(time, 0.2)
    return columns


def test_pair_current_sign_and_scale(tmp_path):
    pair = plots.read_pair(write_raw(tmp_path / "p.raw", pair_columns(True)))
    time = pair["time_us"]
    # (V(E1) - V(E2)) / 100 kOhm: -10 uA while enabled, +20 uA outside
    assert pair["current_ua"][np.argmin(abs(time - 30))] == pytest.approx(-10.0)
    assert pair["current_ua"][np.argmin(abs(time - 80))] == pytest.approx(20.0)
    assert pair["steps_us"] == pytest.approx([40.0], abs=0.11)
    assert pair["windows_us"][0][0] == pytest.approx(20.0, abs=0.11)
    assert pair["vm"] == pytest.approx(0.2)


def test_pair_without_vm_reads_the_current_alone(tmp_path):
    pair = plots.read_pair(write_raw(tmp_path / "p.raw", pair_columns(False)))
    assert pair["vm"] is None


def test_pair_without_electrode_fails(tmp_path):
    columns = pair_columns(False)
    del columns["v(e2)"]
    with pytest.raises(PlotInputError, match="v\\(e2\\)"):
        plots.read_pair(write_raw(tmp_path / "p.raw", columns))


def test_cut_raw_names_the_file(tmp_path):
    path = write_raw(tmp_path / "cut.raw", pair_columns(False))
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(PlotInputError, match="cut.raw"):
        plots.read_pair(path)


def wakeup_columns(gate_name):
    time = np.linspace(0, 80e-6, 8001)
    enable = np.where(time > 10e-6, 1.55, 0.0)
    decay = np.exp(-np.clip(time - 10e-6, 0, None) / 1e-6)
    return {"time": time, "v(xdut.en_mon)": enable,
            gate_name: 0.8 - 0.05 * decay,
            f"v({plots.CORE}.xcomp_pb)": 0.6 + 0.3 * decay}


def test_wakeup_deviation_from_final(tmp_path):
    columns = wakeup_columns(f"v({plots.CORE}.xmirror_gate)")
    phases = plots.read_wakeup(write_raw(tmp_path / "w.raw", columns))
    assert len(phases) == 1
    phase = phases[0]
    at = np.argmin(abs(phase["time_us"] - 2.0))
    assert phase["gate_mv"][at] == pytest.approx(-50 * np.exp(-2), rel=1e-3)
    assert phase["bias_mv"][at] == pytest.approx(300 * np.exp(-2), rel=1e-3)
    assert phase["time_us"][0] == pytest.approx(0.0, abs=0.011)


def test_wakeup_reads_the_schematic_net_name(tmp_path):
    columns = wakeup_columns(f"v({plots.CORE}.xmirror.gate)")
    assert plots.read_wakeup(write_raw(tmp_path / "w.raw", columns))


def test_wakeup_without_gate_fails(tmp_path):
    columns = wakeup_columns("v(other)")
    with pytest.raises(PlotInputError, match="xmirror"):
        plots.read_wakeup(write_raw(tmp_path / "w.raw", columns))


def test_wakeup_run_too_short_fails(tmp_path):
    columns = {name: values[:3001] for name, values in
               wakeup_columns(f"v({plots.CORE}.xmirror_gate)").items()}
    with pytest.raises(PlotInputError, match="final-value window"):
        plots.read_wakeup(write_raw(tmp_path / "w.raw", columns))


# ---------------------------------------------------------------------------
# Run identity and imports
# ---------------------------------------------------------------------------

def test_run_identity(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "stimulator", "verdict": "OPEN"}))
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "monitor_core.spice").write_text("* extracted\n")
    identity = plots.run_identity(tmp_path)
    assert identity["config"] == "signoff/stimulator.toml"
    assert identity["core"] == "extracted"


def test_run_without_report_fails(tmp_path):
    with pytest.raises(PlotInputError, match="report.json"):
        plots.run_identity(tmp_path)


def test_readers_do_not_import_matplotlib():
    code = (f"import importlib.util, sys; "
            f"spec = importlib.util.spec_from_file_location('plots', r'{ROOT / 'doc' / 'plots.py'}'); "
            f"module = importlib.util.module_from_spec(spec); spec.loader.exec_module(module); "
            f"sys.exit('matplotlib' in sys.modules)")
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0


def _pair_folder(root, name):
    folder = root / name
    folder.mkdir()
    (folder / f"{name}.raw").write_bytes(b"")
    return folder


def test_pair_raw_takes_the_pair_of_its_code(tmp_path):
    for name in ("pair_c2_t16", "pair_c1_t16", "pair_c7_t16"):
        _pair_folder(tmp_path, name)
    assert plots.pair_raw(tmp_path, 2).name == "pair_c2_t16.raw"
    assert plots.pair_raw(tmp_path, 1).name == "pair_c1_t16.raw"


def test_pair_raw_with_a_repeated_run_fails(tmp_path):
    for name in ("pair_c2_t16", "pair_c2_t16_step125n"):
        _pair_folder(tmp_path, name)
    with pytest.raises(plots.PlotInputError, match="repeated"):
        plots.pair_raw(tmp_path, 2)


def test_pair_raw_at_two_trim_codes_fails(tmp_path):
    _pair_folder(tmp_path, "pair_c2_t16")
    _pair_folder(tmp_path, "pair_c2_t15")
    with pytest.raises(plots.PlotInputError):
        plots.pair_raw(tmp_path, 2)


def test_missing_pair_raw_fails(tmp_path):
    with pytest.raises(plots.PlotInputError):
        plots.pair_raw(tmp_path, 2)
