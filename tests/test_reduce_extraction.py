# ---------------------------------------------------------------------------
# test_reduce_extraction.py -- merging parallel units of an extraction
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import reduce_extraction as reduction  # noqa: E402

PFET = "sky130_fd_pr__pfet_01v8"

EXTRACTED = f"""\
* core, extracted by Magic
.subckt core A B G VDD VSS
X0 A G B VDD {PFET} ad=0.41 pd=2.41 as=0.82 ps=4.82 w=2 l=5
X1 B G A VDD {PFET} ad=0.82 pd=4.82 as=0.41 ps=2.41 w=2 l=5
X2 A G B VDD {PFET} ad=0.41 pd=2.41 as=0.82 ps=4.82 w=2 l=5
X3 A G B VDD {PFET} ad=0.41 pd=2.41 as=0.41 ps=2.41 w=2 l=5
X4 VDD VDD VDD VDD {PFET} ad=0.41 pd=2.41 as=0.41 ps=2.41 w=2 l=5
X5 A VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X6 A VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X7 VSS G sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025
X8 VSS G sky130_fd_pr__diode_pw2nd_05v5 perim=1.8 area=0.2025
Cw0 A B 1.5e-15
.ends core
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("XR")]


def test_parallel_units_merge_in_either_orientation():
    text, (count_in, count_out, dropped) = reduction.reduce(EXTRACTED)
    assert (count_in, count_out, dropped) == (9, 4, 1)
    merged = [fields for fields in instances(text) if PFET in fields and "as=0.82" in fields]
    assert len(merged) == 1 and merged[0][1:5] == ["A", "G", "B", "VDD"]
    assert merged[0][-2:] == ["m=3", "mult=3"]
    unequal = [fields for fields in instances(text) if PFET in fields and "as=0.41" in fields
               and "ad=0.41" in fields]
    assert len(unequal) == 1 and unequal[0][-1] == "m=1"


def test_capacitors_merge_and_wires_stay():
    text, _ = reduction.reduce(EXTRACTED)
    caps = [fields for fields in instances(text) if "sky130_fd_pr__cap_mim_m3_1" in fields]
    assert len(caps) == 1 and caps[0][-2:] == ["m=2", "mult=2"]
    assert "Cw0 A B 1.5e-15" in text


def test_antenna_diodes_merge():
    text, _ = reduction.reduce(EXTRACTED)
    diodes = [fields for fields in instances(text) if "sky130_fd_pr__diode_pw2nd_05v5" in fields]
    assert len(diodes) == 1 and diodes[0][1:3] == ["VSS", "G"]
    assert diodes[0][-2:] == ["m=2", "mult=2"]


def test_unknown_model_fails():
    with pytest.raises(reduction.ReduceError):
        reduction.reduce(EXTRACTED.replace("cap_mim_m3_1", "res_high_po"))


def test_garbled_device_fails():
    with pytest.raises(reduction.ReduceError):
        reduction.reduce(EXTRACTED.replace("X6 A VSS", "X6 A"))
    with pytest.raises(reduction.ReduceError):
        reduction.reduce(EXTRACTED.replace(".ends core\n", ""))
